#include <sstream>

#include "check.hpp"
#include "scenario.hpp"

using namespace domainclock;

namespace {

Params typical() { return read_params(check::cases_dir() + "/tt.params"); }

BandTable table() { return BandTable::read(check::cases_dir() + "/bands_tt.txt"); }

// The same shape as bands_tt.txt, moved by shift_hz
BandTable shifted_table(double shift_hz) {
    std::ostringstream text;
    text.precision(12);
    for (int band = 0; band < 64; ++band)
        for (double temp : {-40.0, 125.0})
            for (double v : {0.4, 0.9, 1.4}) {
                const double u = v - 0.9;
                const double drift = temp < 0 ? -17.5e6 : 17.5e6;
                text << band << ' ' << temp << ' ' << v << ' '
                     << 3.465e9 - band * 8.57e6 + drift + shift_hz + 44e6 * u - 10e6 * u * u << ' '
                     << 44e6 - 20e6 * u << '\n';
            }
    return BandTable::parse(text.str(), "shifted");
}

ScenarioOptions scenario(const std::string& name) {
    ScenarioOptions options;
    options.name = name;
    return options;
}

}  // namespace

TEST_CASE(band_table_fit_is_exact_for_a_quadratic) {
    const auto bands = table();
    CHECK(bands.bands() == 64);
    const auto curve = bands.curve(31, 27);
    // 27 C lies 67/165 of the way from -40 C to 125 C
    const double centre = 3.465e9 - 31 * 8.57e6 - 17.5e6 + 35e6 * 67.0 / 165;
    CHECK_NEAR(curve.frequency(0.9), centre, 1);
    CHECK_NEAR(curve.gain(0.9), 44e6, 1);
    CHECK_NEAR(curve.gain(1.4), 34e6, 1);
    CHECK_NEAR(curve.frequency(0.4), centre - 22e6 - 2.5e6, 1);
}

TEST_CASE(band_table_garbled_inputs_fail) {
    CHECK_THROWS(BandTable::parse("0 27 0.9 3.2e9\n", "t"), "t:1: expected 'band temp_c vctrl_v freq_hz gain_hz_v'");
    CHECK_THROWS(BandTable::parse("0 27 0.9 3.2e9 44e6\n2 27 0.9 3.1e9 44e6\n", "t"), "band 1 missing");
    CHECK_THROWS(BandTable::parse("0 27 0.9 3.2e9 44e6\n1 85 0.9 3.1e9 44e6\n", "t"), "band 1 lacks temperature");
    CHECK_THROWS(BandTable::parse("# nothing\n", "t"), "no bands");
    CHECK_THROWS(BandTable::parse("64 27 0.9 3.2e9 44e6\n", "t"), "t:1: band must be 0 to 63");
    CHECK_THROWS(BandTable::read(check::cases_dir() + "/no_such_table.txt"), "cannot be read");
}

// At 27 C band 31 sits 0.67 MHz under 3.2 GHz and band 30 7.9 MHz over it
TEST_CASE(scenario_lock_picks_nearest_band) {
    const auto r = run_scenario(typical(), table(), scenario("lock"));
    CHECK(r.locked);
    CHECK(!r.cal_fail);
    CHECK(r.band == 31);
    CHECK(r.lock_time_us > 47 && r.lock_time_us < 80);
    CHECK_NEAR(r.settled_error_ps, 0, 1);
}

TEST_CASE(scenario_lock_fails_calibration_out_of_range) {
    const auto r = run_scenario(typical(), shifted_table(-400e6), scenario("lock"));
    CHECK(!r.locked);
    CHECK(r.cal_fail);
}

TEST_CASE(scenario_selftest_flags_both_signs) {
    for (double offset : {0.5, -0.5}) {
        auto options = scenario("selftest");
        options.offset_pct = offset;
        const auto r = run_scenario(typical(), table(), options);
        CHECK(r.locked);
        CHECK(r.selftest_detected);
        CHECK(r.selftest_detect_us > 0 && r.selftest_detect_us < 10);

        // The lock detector trips at two counts, before the 512-cycle window ends, and LOST clears
        // the window's flags
        CHECK(r.lock_dropped && r.lock_drop_us > 0 && r.lock_drop_us < 10);
        CHECK(!r.selftest_by_window && !r.selftest_window_detected);
    }
}

TEST_CASE(scenario_quiet_raises_no_flag) {
    auto options = scenario("quiet");
    options.quiet_us = 200;
    const auto r = run_scenario(typical(), table(), options);
    CHECK(r.locked);
    CHECK(r.selftest_false_flags == 0);
}

// A rising temperature raises every band, so the walk goes to higher codes, and back when cooling
TEST_CASE(scenario_ramps_walk_the_right_way) {
    auto up = scenario("ramp");
    up.temp_c = -40;
    up.ramp_to_c = 125;
    up.ramp_us = 300;
    const auto hot = run_scenario(typical(), table(), up);
    CHECK(hot.track_losses == 0);
    CHECK(hot.walks >= 3 && hot.walks <= 5);
    CHECK(hot.band == 29 + hot.walks);
    // (df/f) / (e wn) is about 260 ps for one band step at 44 MHz/V
    CHECK(hot.worst_phase_hit_ps > 150 && hot.worst_phase_hit_ps < 400);
    CHECK(hot.worst_period_change_pct > 0.1 && hot.worst_period_change_pct < 0.32);

    auto down = up;
    down.temp_c = 125;
    down.ramp_to_c = -40;
    const auto cold = run_scenario(typical(), table(), down);
    CHECK(cold.track_losses == 0);
    CHECK(cold.walks >= 3);
    CHECK(cold.band < 33);
}

TEST_CASE(scenario_rejects_bad_requests) {
    CHECK_THROWS(run_scenario(typical(), table(), scenario("sweep")), "unknown scenario");
    CHECK_THROWS(run_scenario(typical(), BandTable::single(typical()), scenario("lock")), "64 bands");
}
