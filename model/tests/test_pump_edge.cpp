#include <cmath>

#include "check.hpp"
#include "loop.hpp"
#include "step.hpp"

using namespace domainclock;

namespace {

Params typical() { return read_params(check::cases_dir() + "/tt.params"); }

// dn on from t = 0 and never reset, with vctrl started on the bottom edge
struct HeldDown {
    FixedControls fixed;
    Loop loop;

    HeldDown(const Params& p, Controls controls, FilterState start)
        : fixed(controls), loop(p, BandTable::single(p), fixed) {
        loop.stop_reference(true);
        loop.set_filter(start.vctrl, start.plate, start.wells);
        loop.set_next_fb_rise(p.div_delay_s);
    }
};

Params without_divider_delay() {
    auto p = typical();
    p.div_delay_s = 0;
    return p;
}

// Events of a phase step run as phase_step makes it, under a small bound, so that a stall fails
// at once rather than after the default bound
long long bounded_step_events(const Params& p, double step_s, int cycles) {
    FixedControls fixed;
    LoopOptions options;
    options.first_ref_edge_s = 10e-9;
    options.event_limit = 40LL * cycles;
    Loop loop(p, BandTable::single(p), fixed, options);
    loop.set_next_fb_rise(10e-9 + step_s);
    loop.run_until(10e-9 + (cycles - 0.5) * 10e-9);
    return loop.events();
}

}  // namespace

// R1 doubled and the loop bench's 500 ps step with fb_clk early. vctrl sits on the bottom edge at
// the ref_clk edges of cycles 2 to 7 while the down pulses last, then the loop recovers.
TEST_CASE(pump_holds_vctrl_at_the_edge_with_r1_doubled) {
    auto p = typical();
    p.r1_ohm *= 2;
    CHECK(bounded_step_events(p, -500e-12, 400) > 2000);

    const auto rows = phase_step(p, -500e-12, 400);
    for (size_t k = 0; k < rows.size(); ++k) CHECK(rows[k].vctrl_v >= p.vctrl_min_v);
    CHECK(rows[1].vctrl_v > p.vctrl_min_v + 1e-3);
    for (size_t k = 2; k <= 7; ++k) CHECK(rows[k].vctrl_v == p.vctrl_min_v);
    CHECK(rows[8].vctrl_v > p.vctrl_min_v + 1e-3);

    // Charge held back at the edge shows in the recovery. Turning the source off at the edge
    // instead gives -183.47 ps here.
    CHECK_NEAR(rows[10].phase_error_s, -179.58e-12, 0.3e-12);
    CHECK(std::fabs(rows.back().phase_error_s) < 2e-12);
    CHECK_NEAR(rows.back().vctrl_v, p.vc0_v, 1e-3);
}

// The same step on the values that stalled the event loop: vctrl reaches the edge within the
// first cycle and stays there to cycle 7
TEST_CASE(pump_edge_step_that_stalled_finishes) {
    const auto p = read_params(check::cases_dir() + "/edge_stall.params");
    CHECK(bounded_step_events(p, -500e-12, 300) > 1500);

    const auto rows = phase_step(p, -500e-12, 300);
    for (size_t k = 0; k <= 7; ++k) CHECK(rows[k].vctrl_v == p.vctrl_min_v);
    CHECK(rows[8].vctrl_v > p.vctrl_min_v + 1e-3);
    for (size_t k = 1; k < 12; ++k) CHECK(rows[k].phase_error_s > rows[k - 1].phase_error_s);
    CHECK(std::fabs(rows.back().phase_error_s) < 3e-12);
    CHECK_NEAR(rows.back().vctrl_v, p.vc0_v, 1e-3);
}

// Held on the edge, vctrl stays exactly there while C1's plate and the wells relax into it with
// their own time constants
TEST_CASE(pump_edge_hold_relaxes_plate_and_wells) {
    const auto p = without_divider_delay();
    HeldDown run(p, {}, {0.4, 0.5, 0.45});
    const double tau1 = p.r1_ohm * p.c1_f, tau_w = p.wells_r_ohm * p.wells_c_f;
    for (double t : {2e-9, 300e-9, 1e-6}) {
        run.loop.run_until(t);
        CHECK(run.loop.vctrl() == p.vctrl_min_v);
        CHECK_NEAR(run.loop.plate() - 0.4, 0.1 * std::exp(-t / tau1), 1e-9);
        if (t < 20 * tau_w) CHECK_NEAR(run.loop.wells() - 0.4, 0.05 * std::exp(-t / tau_w), 1e-9);
    }
}

// With the hold divider on, dn must sink 50 uA plus C1's pull to keep vctrl at 0.4 V. A 60 uA
// source can, so vctrl stays on the edge. A 48 uA source can at first, while C1's plate still
// lies 0.1 V below and takes 3.57 uA of it, and lets go when that pull has fallen to 2 uA,
// tau1 ln(3.57 / 2) = 325 ns in. Then vctrl settles where 48 uA meets the hold, 0.42 V.
TEST_CASE(pump_edge_releases_when_the_source_runs_out) {
    auto p = without_divider_delay();
    Controls controls;
    controls.hold = true;

    p.icp_dn_a = 60e-6;
    HeldDown strong(p, controls, {0.4, 0.3, 0.4});
    strong.loop.run_until(20e-6);
    CHECK(strong.loop.vctrl() == p.vctrl_min_v);

    p.icp_dn_a = 48e-6;
    HeldDown weak(p, controls, {0.4, 0.3, 0.4});
    const double release = p.r1_ohm * p.c1_f * std::log(0.1 / p.r1_ohm / (50e-6 - 48e-6));
    weak.loop.run_until(0.95 * release);
    CHECK(weak.loop.vctrl() == p.vctrl_min_v);
    weak.loop.run_until(1.05 * release);
    CHECK(weak.loop.vctrl() > p.vctrl_min_v);
    weak.loop.run_until(20e-6);
    CHECK_NEAR(weak.loop.vctrl(), 0.9 - 48e-6 * 10e3, 1e-4);
}

// A leak out of the window takes over once C1's pull has fallen below it: the held source lets
// go, tau1 ln(1.79 / 1) = 325 ns in for a 50 mV pull against 1 uA, and vctrl then falls at
// 1 uA over the whole capacitance
TEST_CASE(pump_edge_releases_to_a_leak_out_of_the_window) {
    auto p = without_divider_delay();
    p.icp_leak_a = -1e-6;
    HeldDown run(p, {}, {0.4, 0.45, 0.4});
    const double release = p.r1_ohm * p.c1_f * std::log(0.05 / p.r1_ohm / 1e-6);
    run.loop.run_until(0.95 * release);
    CHECK(run.loop.vctrl() == p.vctrl_min_v);
    run.loop.run_until(1.05 * release);
    CHECK(run.loop.vctrl() < p.vctrl_min_v);

    run.loop.run_until(5e-6);
    const double early = run.loop.vctrl();
    run.loop.run_until(6e-6);
    const double slope = (run.loop.vctrl() - early) / 1e-6;
    CHECK_NEAR(slope, -1e-6 / (p.c1_f + p.c2_f + p.wells_c_f), 0.01 * 1e-6 / p.c1_f);
}

// A run takes exactly as many events as it needs, and one fewer stops it with a message
TEST_CASE(event_limit_stops_a_run_with_a_message) {
    const auto p = typical();
    auto events_for = [&](long long limit) {
        FixedControls fixed;
        LoopOptions options;
        options.event_limit = limit;
        Loop loop(p, BandTable::single(p), fixed, options);
        loop.run_until(2e-6);
        return loop.events();
    };
    const long long needed = events_for(1000000);
    CHECK(needed > 500 && needed < 5000);
    CHECK(events_for(needed) == needed);
    CHECK_THROWS(events_for(needed - 1), "stopped after " + std::to_string(needed - 1) + " events");
    CHECK(LoopOptions{}.event_limit >= 2 * 4300000LL);
}
