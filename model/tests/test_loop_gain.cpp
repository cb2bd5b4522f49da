#include <fstream>
#include <sstream>

#include "check.hpp"
#include "loop_gain.hpp"

using namespace domainclock;

namespace {

Params typical() { return read_params(check::cases_dir() + "/tt.params"); }

}  // namespace

// Figures of the tt case from a separate evaluation of G over an unwrapped sweep: zero at
// 284 kHz, wells pole at 19.9 MHz
TEST_CASE(loop_gain_typical_known_answer) {
    const auto figures = loop_figures(typical());
    CHECK_NEAR(figures.crossover_hz, 1.16733e6, 2e3);
    CHECK_NEAR(figures.phase_margin_deg, 61.972, 0.01);
    CHECK_NEAR(figures.bandwidth_hz, 1.80442e6, 3e3);
    CHECK_NEAR(figures.peaking_db, 1.5391, 0.005);
}

// With a negligible Cw, the wells' RC adds only its pole: atan(w Rw Cw) of phase at every
// frequency, so the margin falls by that angle at the crossover, 3.38 degrees for 8 ns at 1.18 MHz.
TEST_CASE(loop_gain_wells_pole_known_answer) {
    auto p = typical();
    p.c2_f = 1e-12;
    p.wells_c_f = 1e-18;
    p.wells_r_ohm = 1;
    const auto prompt = loop_figures(p);
    const Complex before = open_loop_gain(p, 2e6);
    p.wells_r_ohm = 8e-9 / p.wells_c_f;
    const auto late = loop_figures(p);
    const double angle = std::atan(2 * M_PI * 2e6 * 8e-9);
    CHECK_NEAR(std::arg(open_loop_gain(p, 2e6) / before), -angle, 1e-5);
    CHECK_NEAR(std::abs(open_loop_gain(p, 2e6) / before), std::cos(angle), 1e-5);
    CHECK_NEAR(prompt.phase_margin_deg - late.phase_margin_deg, std::atan(2 * M_PI * late.crossover_hz * 8e-9) * 180 / M_PI, 0.02);
    CHECK_NEAR(std::abs(wells_transfer(p, 1 / (2 * M_PI * 8e-9)) - Complex(0.5, -0.5)), 0, 1e-12);
}

// Against C2 alone, the wells put their Cw on vctrl well below their pole and only Rw well above it
TEST_CASE(loop_gain_wells_load_on_vctrl) {
    const auto p = typical();
    const double f_low = 1e3, f_high = 1e10;
    const Complex low = 1.0 / filter_impedance(p, f_low);
    CHECK_NEAR(low.imag(), 2 * M_PI * f_low * (p.c1_f + p.c2_f + p.wells_c_f), 1e-3 * 2 * M_PI * f_low * 21e-12);
    const Complex high = 1.0 / filter_impedance(p, f_high);
    CHECK_NEAR(high.real(), 1 / p.wells_r_ohm + 1 / p.r1_ohm, 1e-3 / p.wells_r_ohm);
    CHECK_NEAR(high.imag(), 2 * M_PI * f_high * p.c2_f, 1e-3 * 2 * M_PI * f_high * p.c2_f);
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
    // Well above the poles only C2 is left, and well below the zero C1 + C2 + Cw
    CHECK_NEAR(std::abs(filter_impedance(p, 1e10)), 1 / (2 * M_PI * 1e10 * p.c2_f), 0.01 / (2 * M_PI * 1e10 * p.c2_f));
    const double ctotal = p.c1_f + p.c2_f + p.wells_c_f;
    CHECK_NEAR(std::abs(filter_impedance(p, 100)), 1 / (2 * M_PI * 100 * ctotal), 1e-3 / (2 * M_PI * 100 * ctotal));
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

TEST_CASE(params_wells_required_and_positive) {
    std::string text;
    {
        std::ifstream file(check::cases_dir() + "/tt.params");
        std::stringstream whole;
        whole << file.rdbuf();
        text = whole.str();
    }
    CHECK(parse_params(text, "tt").wells_c_f == 0.8e-12);
    auto without = [&](const std::string& key) {
        const auto start = text.find(key + " =");
        return text.substr(0, start) + text.substr(text.find('\n', start) + 1);
    };
    auto replaced = [&](const std::string& key, const std::string& value) {
        const auto start = text.find(key + " =");
        return text.substr(0, start) + key + " = " + value + text.substr(text.find('\n', start));
    };
    CHECK_THROWS(parse_params(without("wells_r_ohm"), "tt"), "key 'wells_r_ohm' missing");
    CHECK_THROWS(parse_params(without("wells_c_f"), "tt"), "key 'wells_c_f' missing");
    CHECK_THROWS(parse_params(replaced("wells_r_ohm", "0"), "tt"), ":10: 'wells_r_ohm' must be positive");
    CHECK_THROWS(parse_params(replaced("wells_c_f", "-0.8e-12"), "tt"), ":11: 'wells_c_f' must be positive");
    CHECK_THROWS(parse_params(replaced("wells_c_f", "0.8p"), "tt"), ":11: value of 'wells_c_f' is not a number");
}
