#include "check.hpp"
#include "counter.hpp"
#include "jitter.hpp"
#include "spur.hpp"

using namespace domainclock;

namespace {

Params typical() { return read_params(check::cases_dir() + "/tt.params"); }

}  // namespace

// 8 mV of 100 MHz ripple at 50 MHz/V is -54 dBc at the core and -60 dBc at 1.6 GHz
TEST_CASE(spur_known_answer) {
    CHECK_NEAR(reference_spur_dbc(50e6, 8e-3, 100e6, 2), -60.0, 0.01);
    CHECK_NEAR(reference_spur_dbc(50e6, 8e-3, 100e6, 1), -53.98, 0.01);
    CHECK_NEAR(reference_spur_dbc(80e6, 5e-3, 100e6, 2), -60.0, 0.05);
    CHECK_THROWS(reference_spur_dbc(50e6, -1e-3, 100e6, 2), "out of range");
}

TEST_CASE(spur_tone_amplitude_known_answer) {
    // 8 mV at 100 MHz, 20 mV at 200 MHz and a DC level, sampled off the period grid
    std::vector<double> t, v;
    for (int i = 0; i <= 3007; ++i) {
        const double time = 1.3e-9 + i * 17e-12;
        t.push_back(time);
        v.push_back(0.9 + 8e-3 * std::sin(2 * M_PI * 100e6 * time + 0.4) + 20e-3 * std::cos(2 * M_PI * 200e6 * time));
    }
    CHECK_NEAR(tone_amplitude(t, v, 100e6), 8e-3, 0.02e-3);
    CHECK_NEAR(tone_amplitude(t, v, 200e6), 20e-3, 0.05e-3);
}

TEST_CASE(spur_tone_rejects_garbled_samples) {
    std::vector<double> t{0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9, 7e-9, 8e-9, 9e-9, 10e-9, 11e-9};
    std::vector<double> v(t.size(), 0.9);
    CHECK_THROWS(tone_amplitude(t, std::vector<double>(3, 0.9), 100e6), "length");
    auto backwards = t;
    std::swap(backwards[4], backwards[5]);
    CHECK_THROWS(tone_amplitude(backwards, v, 100e6), "does not increase");
    auto broken = v;
    broken[3] = NAN;
    CHECK_THROWS(tone_amplitude(t, broken, 100e6), "not finite");
    CHECK_THROWS(tone_amplitude(t, v, 10e6), "less than one period");
}

TEST_CASE(counter_window_count_edges) {
    const std::vector<double> rises{1, 2, 3, 4, 5};
    auto exact = window_count(rises, 1.5, 4.5, 0);
    CHECK(exact.low == 3 && exact.high == 3);
    // An edge on a sample instant can be read on either side
    auto touching = window_count(rises, 1, 4, 0);
    CHECK(touching.low == 2 && touching.high == 4);
    auto blurred = window_count(rises, 0.95, 4.02, 0.1);
    CHECK(blurred.low == 2 && blurred.high == 4);
    CHECK_THROWS(window_count({2, 1}, 0, 4, 0), "out of order");
    CHECK_THROWS(window_count(rises, 4, 1, 0), "after it starts");
}

// 0.5 % fast over 512 cycles is 514.56 counts, read as 514 or 515
TEST_CASE(counter_accuracy_known_answer) {
    const auto fast = count_accuracy(100.5e6, 100e6, 512, 0, 64);
    CHECK_NEAR(fast.ideal, 514.56, 1e-9);
    CHECK_NEAR(fast.low_error, -0.56, 1e-6);
    CHECK_NEAR(fast.high_error, 0.44, 1e-6);
    CHECK_NEAR(fast.worst_error, -0.56, 1e-6);

    // 0.5 % slow, 509.44 counts, read as 509 or 510: the worst is now the high side
    const auto slow = count_accuracy(99.5e6, 100e6, 512, 0, 64);
    CHECK_NEAR(slow.worst_error, 0.56, 1e-6);

    // Gray sampling only blurs the rounding, so a 100 ps aperture stays inside one count
    const auto blurred = count_accuracy(100.5e6, 100e6, 512, 100e-12, 64);
    CHECK_NEAR(blurred.low_error, -0.56, 1e-6);
    CHECK_NEAR(blurred.high_error, 0.44, 1e-6);
}

TEST_CASE(counter_worst_of_both_orders) {
    CHECK(worst_of(-0.6, 0.4) == -0.6);
    CHECK(worst_of(0.4, -0.6) == -0.6);
    CHECK(worst_of(0.7, -0.2) == 0.7);
    CHECK(worst_of(-0.2, 0.7) == 0.7);
}

// Flat -120 dBc/Hz at 1.6 GHz from 10 kHz to 50 MHz is 0.9946 ps rms
TEST_CASE(jitter_flat_output_known_answer) {
    const auto p = typical();
    const Contributor flat{"outdrv", Injection::output, {{1e3, -120}, {1e8, -120}}};
    const auto result = integrate_jitter(p, {flat}, 10e3, 50e6, 2);
    CHECK_NEAR(result.total_rms_s, 0.99460e-12, 0.0005e-12);
}

// With a negligible pump the loop is open, so a 1/f^2 core is only divided by 2: 7.03 ps
TEST_CASE(jitter_open_loop_oscillator_known_answer) {
    auto p = typical();
    p.icp_up_a = p.icp_dn_a = 1e-15;
    const Contributor core{"vco", Injection::oscillator, {{1e3, -40}, {1e6, -100}, {1e8, -140}}};
    const auto result = integrate_jitter(p, {core}, 10e3, 50e6, 2);
    CHECK_NEAR(result.total_rms_s, 7.0336e-12, 0.01e-12);
}

TEST_CASE(jitter_transfers_at_the_limits) {
    const auto p = typical();
    // In band the reference is multiplied by N/2 and the pump's current by 2 pi N / (2 Icp)
    CHECK_NEAR(output_transfer(p, Injection::reference, 1e3, 2), 256, 0.5);
    CHECK_NEAR(output_transfer(p, Injection::pump_current, 1e3, 2), std::pow(2 * M_PI * 32 / (2 * 200e-6), 2),
               0.01 * std::pow(2 * M_PI * 32 / (2 * 200e-6), 2));
    // The loop suppresses the core in band and passes it, divided, far out
    CHECK(output_transfer(p, Injection::oscillator, 1e3, 2) < 1e-4);
    CHECK_NEAR(output_transfer(p, Injection::oscillator, 1e9, 2), 0.25, 1e-3);
}

TEST_CASE(jitter_contributors_add_in_squares) {
    const auto p = typical();
    const Contributor a{"a", Injection::output, {{1e3, -120}, {1e8, -120}}};
    const Contributor b{"b", Injection::output, {{1e3, -126.0206}, {1e8, -126.0206}}};
    const auto result = integrate_jitter(p, {a, b}, 10e3, 50e6, 2);
    CHECK(result.rms_s.size() == 2);
    CHECK_NEAR(result.rms_s[1].second / result.rms_s[0].second, 0.5, 1e-4);
    CHECK_NEAR(result.total_rms_s, std::sqrt(1.25) * result.rms_s[0].second, 1e-18);
}

TEST_CASE(jitter_rejects_bad_profiles) {
    const auto p = typical();
    const Contributor narrow{"narrow", Injection::output, {{1e5, -120}, {1e8, -120}}};
    CHECK_THROWS(integrate_jitter(p, {narrow}, 10e3, 50e6, 2), "does not cover");
    const Contributor negative{"pump", Injection::pump_current, {{1e3, 1e-24}, {1e8, -1e-24}}};
    CHECK_THROWS(integrate_jitter(p, {negative}, 10e3, 50e6, 2), "must be positive");
    CHECK_THROWS(read_profile(check::cases_dir() + "/garbled_profile.txt"), ":3: expected 'freq_hz value'");
    CHECK_THROWS(read_profile(check::cases_dir() + "/backwards_profile.txt"), ":3: frequencies must rise");
    CHECK_THROWS(parse_injection("vco"), "unknown injection point");
}
