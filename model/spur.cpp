#include "spur.hpp"

#include <cmath>
#include <stdexcept>

namespace domainclock {

double tone_amplitude(const std::vector<double>& time_s, const std::vector<double>& value, double frequency_hz) {
    if (time_s.size() != value.size()) throw std::invalid_argument("time and value differ in length");
    if (time_s.size() < 8) throw std::invalid_argument("too few samples");
    if (!(frequency_hz > 0)) throw std::invalid_argument("tone frequency must be positive");
    for (size_t i = 0; i < time_s.size(); ++i) {
        if (!std::isfinite(time_s[i]) || !std::isfinite(value[i])) throw std::invalid_argument("sample is not finite");
        if (i && !(time_s[i] > time_s[i - 1])) throw std::invalid_argument("time does not increase");
    }

    // Whole periods from the last sample backwards
    const double period = 1 / frequency_hz;
    const double span = time_s.back() - time_s.front();
    const int periods = static_cast<int>(std::floor(span / period + 1e-9));
    if (periods < 1) throw std::invalid_argument("samples span less than one period of the tone");
    const double start = time_s.back() - periods * period;

    // Trapezoids on the linear interpolant, clipped at start
    const double w = 2 * M_PI * frequency_hz;
    double in_phase = 0, quadrature = 0;
    for (size_t i = 1; i < time_s.size(); ++i) {
        double t0 = time_s[i - 1], t1 = time_s[i];
        if (t1 <= start) continue;
        double v0 = value[i - 1], v1 = value[i];
        if (t0 < start) {
            v0 += (v1 - v0) * (start - t0) / (t1 - t0);
            t0 = start;
        }
        in_phase += 0.5 * (t1 - t0) * (v0 * std::cos(w * t0) + v1 * std::cos(w * t1));
        quadrature += 0.5 * (t1 - t0) * (v0 * std::sin(w * t0) + v1 * std::sin(w * t1));
    }
    const double length = periods * period;
    return 2 / length * std::hypot(in_phase, quadrature);
}

double reference_spur_dbc(double kvco_hz_v, double ripple_peak_v, double fm_hz, double output_division) {
    if (!(kvco_hz_v > 0) || !(ripple_peak_v >= 0) || !(fm_hz > 0) || !(output_division >= 1))
        throw std::invalid_argument("spur inputs out of range");
    return 20 * std::log10(kvco_hz_v * ripple_peak_v / (2 * fm_hz)) - 20 * std::log10(output_division);
}

}  // namespace domainclock
