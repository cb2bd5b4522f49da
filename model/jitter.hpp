// Integrated jitter at the output, by contributor through the loop
#pragma once

#include <string>
#include <vector>

#include "params.hpp"

namespace domainclock {

// Where a noise source enters the loop, and the unit of its profile
enum class Injection {
    reference,     // phase noise at the PFD input (ref_rx, pfd, div16), dBc/Hz
    pump_current,  // current noise into vctrl, A^2/Hz
    r1_voltage,    // voltage noise in series with R1, V^2/Hz
    vctrl_voltage, // voltage noise at vctrl (bias, varactor well), V^2/Hz
    oscillator,    // phase noise of the 3.2 GHz core, dBc/Hz
    output,        // phase noise added after the loop (div2, outdrv), dBc/Hz
};

Injection parse_injection(const std::string& name);

struct ProfilePoint {
    double frequency_hz;
    double value;
};

struct Contributor {
    std::string name;
    Injection injection;
    std::vector<ProfilePoint> profile;  // ascending frequency, log-log interpolated
};

// Rows of "freq_hz value"; throws naming the line
std::vector<ProfilePoint> read_profile(const std::string& path);

// Phase noise PSD at the output (rad^2/Hz, one-sided) for one unit of the source's own PSD
double output_transfer(const Params& p, Injection injection, double f_hz, double output_division);

struct JitterResult {
    std::vector<std::pair<std::string, double>> rms_s;  // each contributor
    double total_rms_s;                                  // root sum of squares
};

JitterResult integrate_jitter(const Params& p, const std::vector<Contributor>& contributors, double f_low_hz,
                              double f_high_hz, double output_division);

}  // namespace domainclock
