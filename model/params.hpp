// Loop parameter file
#pragma once

#include <stdexcept>
#include <string>

namespace domainclock {

struct Params {
    double fref_hz;
    double n_div;
    double icp_up_a;
    double icp_dn_a;
    double icp_leak_a;
    double r1_ohm;
    double c1_f;
    double c2_f;
    double wells_r_ohm;
    double wells_c_f;
    double vdd_v;
    double f0_hz;
    double vc0_v;
    double kvco_hz_v;
    double kvco2_hz_v2;
    double pfd_reset_s;
    double div_delay_s;
    double vctrl_min_v;
    double vctrl_max_v;
};

struct ParamError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Throws ParamError naming the file and line.
Params read_params(const std::string& path);
Params parse_params(const std::string& text, const std::string& source);

}  // namespace domainclock
