#include "check.hpp"
#include "loop_gain.hpp"

using namespace domainclock;

namespace {

Params typical() { return read_params(check::cases_dir() + "/tt.params"); }

}  // namespace

// Figures worked by hand for the tt case: zero at 284 kHz, pole at 5.97 MHz
TEST_CASE(loop_gain_typical_known_answer) {
    const auto figures = loop_figures(typical());
    CHECK_NEAR(figures.crossover_hz, 1.17791e6, 2e3);
    CHECK_NEAR(figures.phase_margin_deg, 65.101, 0.01);
    CHECK_NEAR(figures.bandwidth_hz, 1.73199e6, 3e3);
    CHECK_NEAR(figures.peaking_db, 1.4525, 0.005);
}

TEST_CASE(loop_gain_unity_at_crossover) {
    const auto p = typical();
    const auto figures = loop_figures(p);
    CHECK_NEAR(std::abs(open_loop_gain(p, figures.crossover_hz)), 1.0, 1e-9);
    CHECK_NEAR(std::abs(closed_loop_gain(p, figures.bandwidth_hz)), std::sqrt(0.5), 1e-6);
}

// Doubling the pump current must move the crossover by well over 10 %
TEST_CASE(loop_gain_follows_pump_current) {
    auto p = typical();
    const double base = loop_figures(p).crossover_hz;
    p.icp_up_a *= 2;
    p.icp_dn_a *= 2;
    const double doubled = loop_figures(p).crossover_hz;
    CHECK(doubled > 1.5 * base);
    CHECK(doubled < 2.2 * base);
}

// A longer divider delay must cost margin, 360 fc delay degrees
TEST_CASE(loop_gain_delay_costs_margin) {
    auto p = typical();
    p.div_delay_s = 0;
    const auto prompt = loop_figures(p);
    p.div_delay_s = 10e-9;
    const auto late = loop_figures(p);
    CHECK(late.phase_margin_deg < prompt.phase_margin_deg);
    CHECK_NEAR(prompt.phase_margin_deg - late.phase_margin_deg, 360 * 10e-9 * prompt.crossover_hz, 0.3);
}

TEST_CASE(loop_gain_filter_impedance_limits) {
    const auto p = typical();
    // Well above the pole only C2 is left; well below the zero, C1 + C2
    CHECK_NEAR(std::abs(filter_impedance(p, 1e10)), 1 / (2 * M_PI * 1e10 * p.c2_f), 0.01 / (2 * M_PI * 1e10 * p.c2_f));
    CHECK_NEAR(std::abs(filter_impedance(p, 100)), 1 / (2 * M_PI * 100 * (p.c1_f + p.c2_f)), 1e-3 / (2 * M_PI * 100 * 21e-12));
}

TEST_CASE(params_missing_key_fails) {
    CHECK_THROWS(read_params(check::cases_dir() + "/missing_key.params"), "'div_delay_s' missing");
}

TEST_CASE(params_repeated_key_fails) {
    CHECK_THROWS(read_params(check::cases_dir() + "/repeated_key.params"), ":10: key 'c1_f' repeated (first on line 8)");
}

TEST_CASE(params_unknown_key_fails) {
    CHECK_THROWS(read_params(check::cases_dir() + "/unknown_key.params"), ":5: unknown key 'icp_a'");
}

TEST_CASE(params_garbled_value_fails) {
    CHECK_THROWS(read_params(check::cases_dir() + "/garbled_value.params"), ":7: value of 'r1_ohm' is not a number");
}

TEST_CASE(params_absent_file_fails) {
    CHECK_THROWS(read_params(check::cases_dir() + "/no_such_file.params"), "cannot be read");
}
