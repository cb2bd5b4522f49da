// Model bench scenarios: the loop closed around the Verilated logic
#pragma once

#include <cmath>
#include <string>

#include "logic.hpp"

namespace domainclock {

struct ScenarioOptions {
    std::string name;            // lock, selftest, quiet, ramp
    double temp_c = 27;          // start temperature
    double ramp_to_c = 27;       // ramp end temperature
    double ramp_us = 2000;       // ramp length
    double quiet_us = 1000;      // quiet run length
    double lock_limit_us = 200;  // longest wait for lock
    double offset_pct = 0.5;     // self-test clock error
    double fault_delay_us = -1;  // fault inside repeating windows, or before bist_start when negative
    double aperture_ps = 20;     // coincident clock edges resolve either way inside this
    unsigned seed = 1;
    double vwin_hi_v = NAN;      // vdd/2 + 0.3 V when not given
    double vwin_lo_v = NAN;      // vdd/2 - 0.3 V when not given
    double vwin_far_hi_v = NAN;  // vdd/2 + 0.42 V when not given
    double vwin_far_lo_v = NAN;  // vdd/2 - 0.42 V when not given
};

struct ScenarioResult {
    bool locked = false;
    double lock_time_us = 0;
    int band = -1;
    bool cal_fail = false;
    double settled_error_ps = 0;

    bool selftest_detected = false;
    double selftest_detect_us = 0;
    bool selftest_by_window = false;
    bool selftest_window_detected = false;  // bist_done with bist_pass low, the window's own count
    double selftest_window_us = 0;
    bool lock_dropped = false;
    double lock_drop_us = 0;
    int selftest_false_flags = 0;

    int track_losses = 0;
    int walks = 0;
    bool track_limit = false;
    double worst_phase_hit_ps = 0;
    double worst_period_change_ps = 0;
    double worst_period_change_pct = 0;
    double end_temp_c = 0;
};

ScenarioResult run_scenario(const Params& params, const BandTable& bands, const ScenarioOptions& options);

}  // namespace domainclock
