// Phase-step run of the analog loop alone
#pragma once

#include <vector>

#include "params.hpp"

namespace domainclock {

struct StepRow {
    double time_s;          // ref_clk edge, from the first one
    double phase_error_s;   // fb_clk edge minus ref_clk edge
    double vctrl_v;         // at the ref_clk edge
};

// vctrl, C1's plate and the wells start at vc0_v with the pump on, and the first fb_clk
// edge comes phase_step_s after the first ref_clk edge.
std::vector<StepRow> phase_step(const Params& params, double phase_step_s, int cycles);

}  // namespace domainclock
