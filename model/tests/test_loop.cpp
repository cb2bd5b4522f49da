#include <sstream>

#include "check.hpp"
#include "filter.hpp"
#include "loop.hpp"
#include "step.hpp"

using namespace domainclock;

namespace {

Params typical() { return read_params(check::cases_dir() + "/tt.params"); }

// Reference solution of the filter by RK4 in small steps
FilterState integrate(const Params& p, FilterState s, double current, double g_hold, double v_hold, double t) {
    const int steps = 200000;
    const double h = t / steps;
    auto slope = [&](const FilterState& y) {
        const double ir1 = (y.vctrl - y.plate) / p.r1_ohm;
        const double irw = (y.vctrl - y.wells) / p.wells_r_ohm;
        return FilterState{(current + g_hold * (v_hold - y.vctrl) - ir1 - irw) / p.c2_f, ir1 / p.c1_f, irw / p.wells_c_f};
    };
    auto step = [](const FilterState& y, double h, const FilterState& k) {
        return FilterState{y.vctrl + h * k.vctrl, y.plate + h * k.plate, y.wells + h * k.wells};
    };
    for (int i = 0; i < steps; ++i) {
        const auto k1 = slope(s);
        const auto k2 = slope(step(s, h / 2, k1));
        const auto k3 = slope(step(s, h / 2, k2));
        const auto k4 = slope(step(s, h, k3));
        s.vctrl += h / 6 * (k1.vctrl + 2 * k2.vctrl + 2 * k3.vctrl + k4.vctrl);
        s.plate += h / 6 * (k1.plate + 2 * k2.plate + 2 * k3.plate + k4.plate);
        s.wells += h / 6 * (k1.wells + 2 * k2.wells + 2 * k3.wells + k4.wells);
    }
    return s;
}

Filter filter_of(const Params& p) { return Filter(p.r1_ohm, p.c1_f, p.c2_f, p.wells_r_ohm, p.wells_c_f); }

double stored_charge(const Params& p, const FilterState& s, const FilterState& from) {
    return p.c2_f * (s.vctrl - from.vctrl) + p.c1_f * (s.plate - from.plate) + p.wells_c_f * (s.wells - from.wells);
}

}  // namespace

TEST_CASE(exp_poly_integral_known_answer) {
    // Integral of t exp(-t / tau) from 0 to T is tau^2 (1 - exp(-x) (1 + x)), x = T / tau
    ExpPoly poly;
    const double tau = 27e-9, T = 5e-9, x = T / tau;
    poly.add(1, 1, 1 / tau);
    CHECK_NEAR(poly.integral(T), tau * tau * (1 - std::exp(-x) * (1 + x)), 1e-12 * tau * tau);
    ExpPoly square = poly * poly;
    CHECK_NEAR(square(T), T * T * std::exp(-2 * x), 1e-30);
}

TEST_CASE(filter_pump_current_matches_integration) {
    const auto p = typical();
    const FilterState start{0.9, 0.85, 0.95};
    const auto segment = filter_of(p).solve(start, 200e-6, 0, 0);
    const auto exact = Filter::at(segment, 40e-9);
    const auto reference = integrate(p, start, 200e-6, 0, 0, 40e-9);
    CHECK_NEAR(exact.vctrl, reference.vctrl, 1e-9);
    CHECK_NEAR(exact.plate, reference.plate, 1e-9);
    CHECK_NEAR(exact.wells, reference.wells, 1e-9);

    // Every coulomb lands on C1, C2 or Cw
    CHECK_NEAR(stored_charge(p, exact, start), 200e-6 * 40e-9, 1e-20);
}

TEST_CASE(filter_hold_matches_integration) {
    const auto p = typical();
    const FilterState start{1.4, 0.4, 1.0};
    const auto segment = filter_of(p).solve(start, -5e-6, 1 / 10e3, 0.9);
    const auto exact = Filter::at(segment, 300e-9);
    const auto reference = integrate(p, start, -5e-6, 1 / 10e3, 0.9, 300e-9);
    CHECK_NEAR(exact.vctrl, reference.vctrl, 1e-9);
    CHECK_NEAR(exact.plate, reference.plate, 1e-9);
    CHECK_NEAR(exact.wells, reference.wells, 1e-9);

    // Settles at vdd/2 less I R
    const auto settled = Filter::at(segment, 1e-3);
    CHECK_NEAR(settled.vctrl, 0.9 - 5e-6 * 10e3, 1e-9);
    CHECK_NEAR(settled.plate, 0.9 - 5e-6 * 10e3, 1e-9);
    CHECK_NEAR(settled.wells, 0.9 - 5e-6 * 10e3, 1e-9);
}

// Three equal capacitors C and R1 = Rw = R, worked by hand. With s = (v - x) + (v - w) and
// q = (v - x) - (v - w), a current I gives s = 2 R I / 3 (1 - exp(-3 t / RC)) from s(0) = 0,
// q decays as exp(-t / RC), and the charge fixes v = v0 + I t / 3C + s / 3.
TEST_CASE(filter_three_equal_nodes_known_answer) {
    const double r = 10e3, c = 1e-12, tau = r * c, current = 100e-6, v0 = 0.9, delta = 0.05;
    const Filter filter(r, c, c, r, c);
    const auto segment = filter.solve({v0, v0 + delta, v0 - delta}, current, 0, 0);
    for (double t : {2e-9, 10e-9, 30e-9}) {
        const double sum = 2 * r * current / 3 * (1 - std::exp(-3 * t / tau));
        const double difference = -2 * delta * std::exp(-t / tau);
        const double v = v0 + current * t / (3 * c) + sum / 3;
        const auto state = Filter::at(segment, t);
        CHECK_NEAR(state.vctrl, v, 1e-12);
        CHECK_NEAR(state.plate, v - (sum + difference) / 2, 1e-12);
        CHECK_NEAR(state.wells, v - (sum - difference) / 2, 1e-12);
    }
}

// On a steady ramp the wells follow vctrl exactly Rw Cw later, and C1's plate R1 C1 later
TEST_CASE(filter_wells_lag_vctrl_by_their_time_constant) {
    const auto p = typical();
    const double current = 50e-6, t = 5e-6;
    const double ramp = current / (p.c1_f + p.c2_f + p.wells_c_f);
    const auto segment = filter_of(p).solve({0.9, 0.9, 0.9}, current, 0, 0);
    const auto state = Filter::at(segment, t);
    CHECK_NEAR((state.vctrl - state.wells) / ramp, p.wells_r_ohm * p.wells_c_f, 1e-15);
    CHECK_NEAR((state.vctrl - state.plate) / ramp, p.r1_ohm * p.c1_f, 1e-13);

    // At the first instant the wells have not moved, while vctrl rises at I / C2
    const double early = 10e-12;
    const auto start = Filter::at(segment, early);
    CHECK_NEAR(start.vctrl - 0.9, current * early / p.c2_f, 0.02 * current * early / p.c2_f);
    const double bend = current * early * early / (2 * p.c2_f * p.wells_r_ohm * p.wells_c_f);
    CHECK_NEAR(start.wells - 0.9, bend, 0.02 * bend);
}

// The oscillator runs at the wells' voltage, not at vctrl's
TEST_CASE(oscillator_reads_the_wells) {
    auto p = typical();
    Controls controls;
    controls.pump_en = false;
    FixedControls fixed(controls);
    Loop loop(p, BandTable::single(p), fixed);
    loop.set_filter(1.0, 1.0, 0.8);
    CHECK_NEAR(loop.oscillator_frequency(), p.f0_hz - 0.1 * p.kvco_hz_v, 1e-3);

    // Rw and Cw share the 0.2 V step with C1 and C2, so they all end near the charge-weighted mean
    loop.run_until(2e-6);
    const double mean = (p.c2_f * 1.0 + p.c1_f * 1.0 + p.wells_c_f * 0.8) / (p.c1_f + p.c2_f + p.wells_c_f);
    CHECK_NEAR(loop.wells(), mean, 1e-9);
    CHECK_NEAR(loop.oscillator_frequency(), p.f0_hz + (mean - p.vc0_v) * p.kvco_hz_v, 1e-3);
}

TEST_CASE(oscillator_fb_period_is_n_over_f) {
    auto p = typical();
    Controls controls;
    controls.pump_en = false;
    FixedControls fixed(controls);
    Loop loop(p, BandTable::single(p), fixed);
    loop.set_filter(1.0, 1.0, 1.0);
    std::vector<double> edges;
    loop.on_fb_rise = [&](double t) { edges.push_back(t); };
    loop.run_until(1e-6);
    CHECK(edges.size() > 50);
    const double f = p.f0_hz + p.kvco_hz_v * 0.1;
    CHECK_NEAR(edges.back() - edges[edges.size() - 2], 32 / f, 1e-16);
    CHECK_NEAR((edges.back() - edges[0]) / (edges.size() - 1), 32 / f, 1e-17);
}

// A 100 ps late fb_clk gives exactly Icp times 100 ps, and an early one takes it away
TEST_CASE(pfd_first_pulse_charge_and_sign) {
    for (double step : {100e-12, -100e-12}) {
        const auto p = typical();
        FixedControls fixed;
        LoopOptions options;
        options.first_ref_edge_s = 10e-9;
        Loop loop(p, BandTable::single(p), fixed, options);
        loop.set_next_fb_rise(10e-9 + step);
        loop.run_until(14e-9);
        const FilterState start{p.vc0_v, p.vc0_v, p.vc0_v};
        CHECK_NEAR(stored_charge(p, {loop.vctrl(), loop.plate(), loop.wells()}, start), 200e-6 * step, 1e-19);
    }
}

// Mismatched pump settles where the up and down charges balance, fb_clk early when up is stronger
TEST_CASE(pump_mismatch_static_offset_both_orders) {
    struct Case {
        double up, dn, expected;
    };
    // reset 300 ps: e = -tr (Iup - Idn) / Idn when up is stronger, +tr (Idn - Iup) / Iup otherwise
    for (const auto& c : {Case{220e-6, 200e-6, -30e-12}, Case{200e-6, 220e-6, 30e-12}}) {
        auto p = typical();
        p.icp_up_a = c.up;
        p.icp_dn_a = c.dn;
        const auto rows = phase_step(p, 0, 800);
        CHECK_NEAR(rows.back().phase_error_s, c.expected, 0.05e-12);
    }
}

TEST_CASE(leakage_static_offset) {
    auto p = typical();
    p.icp_leak_a = 100e-9;
    const auto rows = phase_step(p, 0, 800);
    // Down pulses must remove 100 nA over each 10 ns period
    CHECK_NEAR(rows.back().phase_error_s, -100e-9 * 10e-9 / 200e-6, 0.02e-12);
}

// After a phase step the frequency comes back, so vctrl returns to vc0 and the error to zero
TEST_CASE(phase_step_settles_with_correct_sign) {
    const auto p = typical();
    const auto rows = phase_step(p, 100e-12, 400);
    CHECK_NEAR(rows[0].phase_error_s, 100e-12, 1e-15);
    CHECK(rows[1].phase_error_s < rows[0].phase_error_s);
    CHECK(rows[1].vctrl_v > p.vc0_v);
    CHECK_NEAR(rows.back().phase_error_s, 0, 0.05e-12);
    CHECK_NEAR(rows.back().vctrl_v, p.vc0_v, 1e-5);

    // Undershoot of a 65 degree loop, 10 to 20 % of the step
    double lowest = 0;
    for (const auto& row : rows) lowest = std::min(lowest, row.phase_error_s);
    CHECK(lowest < -10e-12 && lowest > -20e-12);
}

TEST_CASE(divider_reset_stops_fb_clk) {
    const auto p = typical();
    Controls controls;
    controls.pump_en = false;
    FixedControls fixed(controls);
    Loop loop(p, BandTable::single(p), fixed);
    loop.run_until(200e-9);
    const long long before = loop.fb_rises();
    CHECK(before >= 19);

    controls.div_rst_n = false;
    fixed.set(controls);
    loop.run_until(205e-9);  // applied at the ref edge at 200 ns
    const long long held = loop.fb_rises();
    loop.run_until(400e-9);
    CHECK(loop.fb_rises() == held);

    controls.div_rst_n = true;
    fixed.set(controls);
    double first = 0;
    loop.on_fb_rise = [&](double t) { if (first == 0) first = t; };
    loop.run_until(600e-9);
    // Released at the ref edge at 400 ns, then 8 clk1g6 edges, the retiming flop and the delay
    CHECK(first > 400e-9 + 16 / p.f0_hz + p.div_delay_s);
    CHECK(first < 400e-9 + 20 / p.f0_hz + p.div_delay_s);
}

TEST_CASE(step_rejects_bad_arguments) {
    const auto p = typical();
    CHECK_THROWS(phase_step(p, 6e-9, 10), "half a reference period");
    CHECK_THROWS(phase_step(p, 0, 0), "cycles");
}

namespace {

// Counts the cycles in which the controller saw fb_clk rise before ref_clk
class OrderProbe : public FixedControls {
public:
    void edge(const ClockEdge& levels) override {
        if (levels.fb_clk && !fb_ && !levels.ref_clk) fb_first_pending_ = true;
        if (levels.ref_clk && !ref_) {
            ++cycles;
            if (fb_first_pending_) ++fb_first;
        }
        if (!levels.fb_clk) fb_first_pending_ = false;
        ref_ = levels.ref_clk;
        fb_ = levels.fb_clk;
    }
    int cycles = 0, fb_first = 0;

private:
    bool ref_ = false, fb_ = false, fb_first_pending_ = false;
};

int fb_first_count(double aperture_s, double leak_a) {
    auto p = read_params(check::cases_dir() + "/tt.params");
    p.icp_leak_a = leak_a;
    OrderProbe probe;
    LoopOptions options;
    options.aperture_s = aperture_s;
    options.seed = 7;
    Loop loop(p, BandTable::single(p), probe, options);
    loop.set_next_fb_rise(10e-9);
    loop.run_until(10e-9 + 400 * 10e-9);
    return probe.fb_first;
}

}  // namespace

// A leak of 100 nA settles fb_clk 5 ps early, or late with the opposite sign. Without an aperture
// the order follows the offset; a 20 ps aperture swaps about half the cycles either way.
TEST_CASE(coincident_edges_resolve_either_way) {
    CHECK(fb_first_count(0, 100e-9) > 350);
    CHECK(fb_first_count(0, -100e-9) < 50);
    const int early = fb_first_count(20e-12, 100e-9);
    const int late = fb_first_count(20e-12, -100e-9);
    CHECK(early > 150 && early < 250);
    CHECK(late > 150 && late < 250);
}

namespace {

double varactor(double v) { return 3.2e9 + 15e6 * std::tanh((v - 0.9) / 0.3); }
double varactor_gain(double v) { return 50e6 / std::pow(std::cosh((v - 0.9) / 0.3), 2); }

std::string varactor_table() {
    std::ostringstream text;
    text.precision(15);
    for (double v : {0.4, 0.65, 0.9, 1.15, 1.4}) text << "0 27 " << v << ' ' << varactor(v) << ' ' << varactor_gain(v) << '\n';
    return text.str();
}

}  // namespace

TEST_CASE(tuning_curve_hermite_reproduces_a_cubic) {
    auto cubic = [](double v) { return 3.1e9 + 40e6 * (v - 0.9) - 12e6 * std::pow(v - 0.9, 2) + 7e6 * std::pow(v - 0.9, 3); };
    auto slope = [](double v) { return 40e6 - 24e6 * (v - 0.9) + 21e6 * std::pow(v - 0.9, 2); };
    std::vector<TablePoint> points;
    for (double v : {0.4, 0.9, 1.1, 1.4}) points.push_back({v, cubic(v), slope(v)});
    const auto curve = TuningCurve::hermite(points);
    for (double v : {0.45, 0.8, 1.0, 1.23, 1.39}) {
        CHECK_NEAR(curve.frequency(v), cubic(v), 1e-3);
        CHECK_NEAR(curve.gain(v), slope(v), 1e-3);
    }
    // Straight on beyond the ends
    CHECK_NEAR(curve.frequency(1.6), cubic(1.4) + 0.2 * slope(1.4), 1e-3);
    CHECK_NEAR(curve.frequency(0.3), cubic(0.4) - 0.1 * slope(0.4), 1e-3);
    CHECK_THROWS(TuningCurve::hermite({{1.0, 3e9, 4e7}, {0.9, 3e9, 4e7}}), "rise in vctrl");
}

// The wells fall through the knot at 1.15 V under hold; fb_clk edges must match a fine numerical phase
TEST_CASE(oscillator_phase_exact_across_knots) {
    const auto p = typical();
    const auto bands = BandTable::parse(varactor_table(), "varactor");
    Controls controls;
    controls.pump_en = false;
    controls.hold = true;
    FixedControls fixed(controls);
    Loop loop(p, bands, fixed);
    loop.set_filter(1.4, 1.4, 1.4);
    std::vector<double> edges;
    loop.on_fb_rise = [&](double t) { edges.push_back(t); };
    loop.run_until(400e-9);
    CHECK(loop.vctrl() < 1.0);

    // Reference: the same filter solution, phase by Simpson's rule at 0.1 ps
    const auto segment = filter_of(p).solve({1.4, 1.4, 1.4}, 0, 1 / 10e3, 0.9);
    const auto curve = bands.curve(0, 27);
    auto f = [&](double t) { return curve.frequency(segment.wells(t)); };
    const double h = 0.1e-12;
    double phase = 0, t = 0;
    size_t k = 0;
    while (k < edges.size() && k < 40) {
        const double next = phase + h / 6 * (f(t) + 4 * f(t + h / 2) + f(t + h));
        const double target = 16 + 32.0 * k;
        if (next >= target) {
            const double crossing = t + h * (target - phase) / (next - phase);
            CHECK_NEAR(edges[k], crossing + p.div_delay_s, 0.01e-12);
            ++k;
        }
        phase = next;
        t += h;
    }
    CHECK(k == 40);
}

TEST_CASE(divider_follows_n_div) {
    auto p = typical();
    p.n_div = 16;
    Controls controls;
    controls.pump_en = false;
    FixedControls fixed(controls);
    Loop loop(p, BandTable::single(p), fixed);
    std::vector<double> edges;
    loop.on_fb_rise = [&](double t) { edges.push_back(t); };
    loop.run_until(200e-9);
    CHECK(edges.size() > 30);
    CHECK_NEAR(edges.back() - edges[edges.size() - 2], 16 / p.f0_hz, 1e-16);

    p.n_div = 31;
    CHECK_THROWS(Loop(p, BandTable::single(p), fixed), "even n_div");
}

TEST_CASE(tuning_curve_expansion_and_inverse) {
    const auto bands = BandTable::parse(varactor_table(), "varactor");
    const auto curve = bands.curve(0, 27);
    CHECK_NEAR(curve.vc, 0.9, 1e-12);
    CHECK_NEAR(curve.f0, 3.2e9, 1e-3);
    CHECK_NEAR(curve.k1, 50e6, 1e-3);
    CHECK_NEAR(curve.frequency(curve.vctrl_at(3.205e9)), 3.205e9, 1e-3);
    CHECK(curve.vctrl_at(3.205e9) > 0.9);
    CHECK(curve.vctrl_at(3.195e9) < 0.9);
    CHECK_THROWS(TuningCurve::quadratic(0.9, 3.2e9, 44e6, -100e6).vctrl_at(3.5e9), "does not reach");
}

// A pump held on drives vctrl to the edge of the window and no further, although one 10 ns
// pulse into C2 alone would carry it volts past it. Both sides, sampled every nanosecond.
TEST_CASE(pump_stops_at_the_window_edge) {
    for (const bool up : {true, false}) {
        const auto p = typical();
        FixedControls fixed;
        Loop loop(p, BandTable::single(p), fixed);
        if (up)
            loop.remove_feedback(true);
        else
            loop.stop_reference(true);
        double highest = 0, lowest = 2;
        for (int k = 1; k <= 3000; ++k) {
            loop.run_until(k * 1e-9);
            highest = std::max(highest, loop.vctrl());
            lowest = std::min(lowest, loop.vctrl());
        }
        if (up) {
            CHECK(highest <= p.vctrl_max_v + 1e-9);
            CHECK_NEAR(loop.plate(), p.vctrl_max_v, 0.02);
        } else {
            CHECK(lowest >= p.vctrl_min_v - 1e-9);
            CHECK_NEAR(loop.plate(), p.vctrl_min_v, 0.02);
        }
    }
}
