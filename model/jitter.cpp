#include "jitter.hpp"

#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "loop_gain.hpp"

namespace domainclock {

namespace {

bool is_dbc(Injection injection) {
    return injection == Injection::reference || injection == Injection::oscillator || injection == Injection::output;
}

// Source PSD at f: dBc/Hz interpolated linearly in log f, others in log-log
double source_psd(const Contributor& c, double f) {
    const auto& points = c.profile;
    size_t i = 1;
    while (i + 1 < points.size() && points[i].frequency_hz < f) ++i;
    const auto& a = points[i - 1];
    const auto& b = points[i];
    const double x = (std::log(f) - std::log(a.frequency_hz)) / (std::log(b.frequency_hz) - std::log(a.frequency_hz));
    if (is_dbc(c.injection)) {
        // L(f) is half the one-sided phase PSD
        const double dbc = a.value + x * (b.value - a.value);
        return 2 * std::pow(10.0, dbc / 10);
    }
    return std::exp(std::log(a.value) + x * (std::log(b.value) - std::log(a.value)));
}

}  // namespace

Injection parse_injection(const std::string& name) {
    if (name == "reference") return Injection::reference;
    if (name == "pump_current") return Injection::pump_current;
    if (name == "r1_voltage") return Injection::r1_voltage;
    if (name == "vctrl_voltage") return Injection::vctrl_voltage;
    if (name == "oscillator") return Injection::oscillator;
    if (name == "output") return Injection::output;
    throw std::invalid_argument("unknown injection point '" + name + "'");
}

double output_transfer(const Params& p, Injection injection, double f, double output_division) {
    const Complex s(0, 2 * M_PI * f);
    const Complex error = error_transfer(p, f);
    const Complex vco = 2 * M_PI * p.kvco_hz_v / s;
    const Complex wells = wells_transfer(p, f);
    Complex core;  // to the oscillator's phase
    switch (injection) {
    case Injection::reference:
        core = p.n_div * closed_loop_gain(p, f);
        break;
    case Injection::pump_current:
        core = filter_impedance(p, f) * wells * vco * error;
        break;
    case Injection::r1_voltage:
        core = s * p.c1_f / (1.0 + s * p.r1_ohm * p.c1_f) * filter_impedance(p, f) * wells * vco * error;
        break;
    case Injection::vctrl_voltage:
        core = wells * vco * error;
        break;
    case Injection::oscillator:
        core = error;
        break;
    case Injection::output:
        return 1;
    }
    return std::norm(core) / (output_division * output_division);
}

std::vector<ProfilePoint> read_profile(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot be read");
    std::vector<ProfilePoint> points;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        const auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        std::istringstream fields(line);
        ProfilePoint point;
        std::string extra;
        if (!(fields >> point.frequency_hz >> point.value) || (fields >> extra) || !std::isfinite(point.value))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": expected 'freq_hz value'");
        if (!(point.frequency_hz > 0) || (!points.empty() && !(point.frequency_hz > points.back().frequency_hz)))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": frequencies must rise from above 0");
        points.push_back(point);
    }
    if (points.size() < 2) throw std::runtime_error(path + ": a profile needs two points at least");
    return points;
}

JitterResult integrate_jitter(const Params& p, const std::vector<Contributor>& contributors, double f_low,
                              double f_high, double output_division) {
    if (!(f_low > 0 && f_high > f_low)) throw std::invalid_argument("integration band out of order");
    const double f_out = p.fref_hz * p.n_div / output_division;

    JitterResult result{{}, 0};
    double total = 0;
    for (const auto& c : contributors) {
        if (c.profile.size() < 2) throw std::invalid_argument(c.name + ": profile needs two points at least");
        if (c.profile.front().frequency_hz > f_low || c.profile.back().frequency_hz < f_high)
            throw std::invalid_argument(c.name + ": profile does not cover the integration band");
        if (!is_dbc(c.injection))
            for (const auto& point : c.profile)
                if (!(point.value > 0)) throw std::invalid_argument(c.name + ": PSD must be positive");

        // Trapezoids on a log grid, 1000 points a decade
        const int count = static_cast<int>(std::ceil(1000 * std::log10(f_high / f_low)));
        double variance = 0, last_f = f_low;
        double last = source_psd(c, f_low) * output_transfer(p, c.injection, f_low, output_division);
        for (int i = 1; i <= count; ++i) {
            const double f = f_low * std::pow(f_high / f_low, static_cast<double>(i) / count);
            const double value = source_psd(c, f) * output_transfer(p, c.injection, f, output_division);
            variance += 0.5 * (value + last) * (f - last_f);
            last = value;
            last_f = f;
        }
        const double rms = std::sqrt(variance) / (2 * M_PI * f_out);
        result.rms_s.push_back({c.name, rms});
        total += rms * rms;
    }
    result.total_rms_s = std::sqrt(total);
    return result;
}

}  // namespace domainclock
