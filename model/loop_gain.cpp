#include "loop_gain.hpp"

#include <cmath>
#include <stdexcept>

namespace domainclock {

namespace {

constexpr double pi = 3.14159265358979323846;

double pump_current(const Params& p) { return 0.5 * (p.icp_up_a + p.icp_dn_a); }

double magnitude(const Params& p, double f) { return std::abs(open_loop_gain(p, f)); }

// Unwrapped phase of G in degrees. s Z(s) W(s) stays within 90 degrees of zero, so its own
// argument needs no unwrapping.
double phase_deg(const Params& p, double f) {
    const Complex s(0, 2 * pi * f);
    const Complex shape = s * filter_impedance(p, f) * wells_transfer(p, f);
    const double radians = -pi + std::arg(shape) - 2 * pi * f * p.div_delay_s;
    return radians * 180 / pi;
}

double closed_db(const Params& p, double f) { return 20 * std::log10(std::abs(closed_loop_gain(p, f))); }

}  // namespace

Complex filter_impedance(const Params& p, double f_hz) {
    const Complex s(0, 2 * pi * f_hz);
    const Complex zero_branch = s * p.c1_f / (1.0 + s * p.r1_ohm * p.c1_f);
    const Complex wells_branch = s * p.wells_c_f / (1.0 + s * p.wells_r_ohm * p.wells_c_f);
    return 1.0 / (s * p.c2_f + zero_branch + wells_branch);
}

Complex wells_transfer(const Params& p, double f_hz) {
    const Complex s(0, 2 * pi * f_hz);
    return 1.0 / (1.0 + s * p.wells_r_ohm * p.wells_c_f);
}

Complex open_loop_gain(const Params& p, double f_hz) {
    const Complex s(0, 2 * pi * f_hz);
    const Complex vco = 2 * pi * p.kvco_hz_v / s;
    return pump_current(p) / (2 * pi) * filter_impedance(p, f_hz) * wells_transfer(p, f_hz) * vco / p.n_div *
           std::exp(-s * p.div_delay_s);
}

Complex closed_loop_gain(const Params& p, double f_hz) {
    const Complex g = open_loop_gain(p, f_hz);
    return g / (1.0 + g);
}

Complex error_transfer(const Params& p, double f_hz) { return 1.0 / (1.0 + open_loop_gain(p, f_hz)); }

LoopFigures loop_figures(const Params& p) {
    LoopFigures figures{};
    const double f_low = 1.0, f_high = 1e11;

    // Crossover, |G| falls monotonically with frequency
    if (!(magnitude(p, f_low) > 1 && magnitude(p, f_high) < 1))
        throw std::runtime_error("open-loop gain has no unity crossing between 1 Hz and 100 GHz");
    double lo = std::log(f_low), hi = std::log(f_high);
    for (int i = 0; i < 200; ++i) {
        const double mid = 0.5 * (lo + hi);
        (magnitude(p, std::exp(mid)) > 1 ? lo : hi) = mid;
    }
    figures.crossover_hz = std::exp(0.5 * (lo + hi));
    figures.phase_margin_deg = 180 + phase_deg(p, figures.crossover_hz);

    // Closed-loop scan, 400 points a decade from 1 kHz
    const double start = 1e3, ratio = std::pow(10.0, 1.0 / 400);
    const double limit = -10 * std::log10(2.0);
    double peak_f = start, peak = closed_db(p, start);
    double f = start, last = peak;
    bool found = false;
    while (f < f_high) {
        const double next = f * ratio;
        const double value = closed_db(p, next);
        if (value > peak) {
            peak = value;
            peak_f = next;
        }
        if (last >= limit && value < limit) {
            double a = std::log(f), b = std::log(next);
            for (int i = 0; i < 100; ++i) {
                const double mid = 0.5 * (a + b);
                (closed_db(p, std::exp(mid)) >= limit ? a : b) = mid;
            }
            figures.bandwidth_hz = std::exp(0.5 * (a + b));
            found = true;
            break;
        }
        f = next;
        last = value;
    }
    if (!found) throw std::runtime_error("closed-loop gain never falls below -3 dB");

    // Refine the peak by golden section around the best grid point
    double a = std::log(peak_f / ratio), b = std::log(peak_f * ratio);
    const double golden = 0.5 * (std::sqrt(5.0) - 1);
    for (int i = 0; i < 100; ++i) {
        const double x1 = b - golden * (b - a), x2 = a + golden * (b - a);
        if (closed_db(p, std::exp(x1)) > closed_db(p, std::exp(x2)))
            b = x2;
        else
            a = x1;
    }
    peak = std::max(peak, closed_db(p, std::exp(0.5 * (a + b))));
    figures.peaking_db = std::max(0.0, peak);
    return figures;
}

}  // namespace domainclock
