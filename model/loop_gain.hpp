// Small-signal loop of the type-II PLL
#pragma once

#include <complex>

#include "params.hpp"

namespace domainclock {

using Complex = std::complex<double>;

struct LoopFigures {
    double crossover_hz;
    double phase_margin_deg;
    double bandwidth_hz;  // closed-loop -3 dB
    double peaking_db;
};

// Z(s) at vctrl: C2, R1 in series with C1, and Rw in series with Cw
Complex filter_impedance(const Params& p, double f_hz);

// W(s) = 1 / (1 + s Rw Cw), the wells' voltage over vctrl's
Complex wells_transfer(const Params& p, double f_hz);

// Icp/(2 pi) Z(s) W(s) 2 pi Kvco / s / N exp(-s div_delay)
Complex open_loop_gain(const Params& p, double f_hz);

// G / (1 + G), fb_clk phase over ref_clk phase
Complex closed_loop_gain(const Params& p, double f_hz);

// 1 / (1 + G), the oscillator's noise reaching the output
Complex error_transfer(const Params& p, double f_hz);

// Throws std::runtime_error when a figure does not exist (no crossover, no -3 dB point).
LoopFigures loop_figures(const Params& p);

}  // namespace domainclock
