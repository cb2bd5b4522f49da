// Logic bench: the Verilated domainclock_ctrl closed around the loop model
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <exception>
#include <functional>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "logic_controller.hpp"
#include "loop.hpp"
#include "oscillator.hpp"
#include "params.hpp"

using namespace domainclock;
using namespace logic_bench;

namespace {

constexpr double us = 1e-6;
constexpr double ns = 1e-9;

// A loss after this long in LOCKED (65,535 reference cycles and a little more) recovers by itself
constexpr double settled_lock = 660 * us;

// Synthetic typical bank: C grows by 0.6932 % of the fixed tank a code, which spans 3.50 GHz at
// band 0 to 2.92 GHz at band 63 (about 9 MHz a step near 3.2 GHz); the varactor gain goes as f^3.
BandTable typical_bands() {
    std::ostringstream table;
    for (int band = 0; band < 64; ++band) {
        const double centre = 3.5e9 / std::sqrt(1 + 0.006932 * band);
        const double gain = 44e6 * std::pow(centre / 3.2e9, 3);
        for (double vctrl : {0.4, 0.9, 1.4}) {
            table << band << " 27 " << vctrl << " " << centre + gain * (vctrl - 0.9) << " " << gain << "\n";
        }
    }
    return BandTable::parse(table.str(), "typical bank");
}

class Scenario;
void ramp(Scenario& s, double& scale, double target, double seconds);
double scale_for(const BandTable& bands, int band, double vctrl);

struct Case {
    std::string name;
    int failures = 0;
    std::vector<std::string> notes;

    void check(bool ok, const std::string& what) {
        if (!ok) {
            ++failures;
            notes.push_back("FAILED " + what);
        }
    }
    void note(const std::string& text) { notes.push_back(text); }
};

std::string format(const char* pattern, double a, double b = 0, double c = 0) {
    char text[200];
    std::snprintf(text, sizeof text, pattern, a, b, c);
    return text;
}

class Scenario {
public:
    Scenario(const Params& params, const BandTable& bands, std::uint32_t seed, TieRule rule = TieRule::slower,
             double first_ref_edge = 10 * ns)
        : logic(rule, seed), loop(params, bands, logic, options(first_ref_edge)), bands_(bands) {
        // Register writes wait until the reset synchroniser has let go
        loop.run_until(first_ref_edge + 40 * ns);
    }

    void run_for(double seconds) { loop.run_until(loop.time() + seconds); }

    // Runs in steps until the condition holds; false at the limit
    bool run_until(const std::function<bool()>& done, double limit, double step = 100 * ns) {
        const double end = loop.time() + limit;
        while (!done()) {
            if (loop.time() >= end) return false;
            loop.run_until(std::min(end, loop.time() + step));
        }
        return true;
    }

    void write(int address, int data) {
        logic.write(address, data);
        run_until([&] { return !logic.writes_pending(); }, 1 * us, 10 * ns);
    }
    int status() { return logic.read(STATUS); }
    const Outputs& out() const { return logic.outputs(); }

    // enable is asynchronous: the RTL and the loop's controls follow at once
    void set_enable(bool level) {
        logic.set_enable(level);
        loop.refresh_controls();
    }

    bool lock_up(double limit = 200 * us) {
        set_enable(true);
        return run_until([&] { return out().lock; }, limit);
    }

    // Control voltage at which the band in use runs at the target times (1 + offset)
    double vctrl_for(double offset, double scale) const {
        const TuningCurve curve = bands_.curve(logic.outputs().band, 27);
        return curve.vc + (3.2e9 * (1 + offset) / scale - curve.f0) / curve.k1;
    }

    LogicController logic;
    Loop loop;

private:
    static LoopOptions options(double first_ref_edge) {
        LoopOptions options;
        options.first_ref_edge_s = first_ref_edge;
        return options;
    }

    BandTable bands_;
};

void rules(Case& c, const Scenario& s) {
    c.check(s.logic.rule_violations() == 0, "rules broken " + std::to_string(s.logic.rule_violations()) +
                                                " times, first: " + s.logic.first_violation());
}

int nearest_band(const BandTable& bands, double scale) {
    int best = 0;
    double best_error = 1e99;
    for (int band = 0; band < bands.bands(); ++band) {
        const double error = std::fabs(scale * bands.curve(band, 27).frequency(0.9) - 3.2e9);
        if (error < best_error) {
            best_error = error;
            best = band;
        }
    }
    return best;
}

// Reset values, read-back, clamps and the self-clearing bits
void register_case(Case& c, const Params& p, const BandTable& bands) {
    Scenario s(p, bands, 58);
    const int reset_values[8] = {0x0028, 0x0000, 0x2020, 0x0020, 0x0002, 0x0000, 0x000a, 0x0400};
    for (int address = 0; address < 8; ++address) {
        const int value = s.logic.read(address);
        std::ostringstream what;
        what << "register " << address << " reads 0x" << std::hex << value << " after reset, not 0x"
             << reset_values[address];
        c.check(value == reset_values[address], what.str());
    }

    struct Access {
        int address, written, expected;
    };
    const Access accesses[] = {
        {CTRL, 0x007c, 0x007c}, {CTRL, 0x0003, 0x0000}, {CTRL, 0x0020, 0x0020},
        {BAND, 0xff05, 0x0520}, {BIST_WINDOW, 0xffff, 0xffff}, {BIST_TOL, 0x1234, 0x0034},
        {LOCK_WINDOW, 0x0002, 0x0004}, {LOCK_WINDOW, 0x000f, 0x000e}, {LOCK_WINDOW, 0x0007, 0x0007},
        {TRACK, 0xab12, 0xab00}, {BIST_ERROR, 0x1234, 0x0000}, {STATUS, 0xffff, 0x0000},
        {BIST_TOL, 0x0000, 0x0002}, {BIST_TOL, 0x0001, 0x0002}, {BIST_TOL, 0x0003, 0x0003},
        {TRACK, 0x0012, 0x0100}, {TRACK, 0x0200, 0x0200},
    };
    for (const auto& access : accesses) {
        s.write(access.address, access.written);
        const int value = s.logic.read(access.address);
        std::ostringstream what;
        what << "register " << access.address << " written 0x" << std::hex << access.written << " reads 0x" << value
             << ", not 0x" << access.expected;
        c.check(value == access.expected, what.str());
    }
    c.check(!s.out().bias_en && !s.out().lock, "blocks on with enable low");
    rules(c, s);
}

// The search across the whole bank (design review R1). The chosen band must be within one code
// of the nearest and within one step of the target. With every trial right, the 1024-cycle
// compare can only pick the farther of two bands whose errors differ by under two counts, which
// is at most 0.84 step.
void band_sweep(Case& c, const Params& p, const BandTable& bands, TieRule rule, int steps, int phases) {
    int worst = 0;
    double worst_step_error = 0;
    for (int run = 0; run < phases * (2 * steps + 1); ++run) {
        const int i = run % (2 * steps + 1);
        const double scale = 1 + 0.06 * (i - steps) / steps;
        std::mt19937 random(1000 + run);
        const double first_edge = 10 * ns + 10 * ns * std::uniform_real_distribution<double>(0, 1)(random);
        Scenario s(p, bands, 7000 + run, rule, first_edge);
        s.loop.scale_frequency(scale);
        s.set_enable(true);
        const bool released = s.run_until([&] { return s.out().pump_en || s.out().cal_fail; }, 80 * us);
        const int band = s.out().band;
        const int nearest = nearest_band(bands, scale);
        const double step = scale * (bands.curve(std::max(band, 1) - 1, 27).frequency(0.9) -
                                     bands.curve(std::max(band, 1), 27).frequency(0.9));
        const double step_error = std::fabs(scale * bands.curve(band, 27).frequency(0.9) - 3.2e9) / step;
        worst = std::max(worst, std::abs(band - nearest));
        worst_step_error = std::max(worst_step_error, step_error);
        std::ostringstream what;
        what << "scale " << scale << ": band " << band << ", nearest " << nearest;
        c.check(released && !s.out().cal_fail, what.str() + ", search did not end with release");
        c.check(std::abs(band - nearest) <= 1, what.str() + ", more than one band off");
        c.check(step_error <= 1, what.str() + format(", %.2f steps from the target", step_error));
        rules(c, s);
    }
    c.note(format("%.0f points from -6 %% to +6 %%, %.0f phases each, worst %.0f bands from the nearest",
                  2 * steps + 1, phases, worst) +
           format(", worst error %.2f steps", worst_step_error));
}

// Static phase offsets from a pump leak, coincident edges resolved at random (design review R2)
void offset_case(Case& c, const Params& base, const BandTable& bands, double leak, double hold_time) {
    Params p = base;
    p.icp_leak_a = leak;
    Scenario s(p, bands, 42);
    s.write(CTRL, 0x0030);  // bist_repeat and track_en
    const double enabled = s.loop.time();
    c.check(s.lock_up(), "no lock");
    c.note(format("lock %.1f us after enable, band %.0f", (s.loop.time() - enabled) / us, s.out().band));
    const long long coincident_start = s.logic.coincident_edges();

    double last_ref = 0, offset_sum = 0;
    long long offset_count = 0;
    s.loop.on_ref_rise = [&](double t) { last_ref = t; };
    s.loop.on_fb_rise = [&](double t) {
        if (last_ref == 0) return;
        double offset = t - last_ref;
        if (offset > 5 * ns) offset -= 10 * ns;
        offset_sum += offset;
        ++offset_count;
    };
    bool dropped = false, bist_failed = false;
    s.logic.probe = [&](double, const Outputs& out) {
        dropped = dropped || !out.lock || !out.out_en;
        bist_failed = bist_failed || (out.bist_done && !out.bist_pass);
    };
    s.run_for(hold_time);
    const int status = s.status();
    c.check(!dropped, "lock or out_en dropped");
    c.check(!(status & status_lol_seen), "lol_seen set");
    c.check(!bist_failed, "self-test failed");
    c.check((status & status_bist_done) && (status & status_bist_pass), "self-test not passed at the end");
    c.note(format("mean fb_clk offset %.1f ps over %.0f us, %.0f coincident edge pairs", 1e12 * offset_sum / offset_count,
                  hold_time / us, s.logic.coincident_edges() - coincident_start));
    rules(c, s);
}

// vctrl pinned off target after the search (design review R3)
void pinned_case(Case& c, const Params& p, const BandTable& bands, double offset) {
    Scenario s(p, bands, 43);
    s.set_enable(true);
    c.check(s.run_until([&] { return s.out().pump_en; }, 80 * us), "no release");
    s.loop.pin_vctrl(s.vctrl_for(offset, 1));
    s.run_for(300 * us);
    const int status = s.status();
    c.check(!s.out().lock || (status & status_lol_seen), "lock high with lol_seen low");
    c.note(format("pinned %.2f %%: lock %.0f, lol_seen %.0f", offset * 100, s.out().lock, (status & status_lol_seen) != 0));
    rules(c, s);
}

// A drift past the varactor's reach with tracking off must end in a loss of lock (design review R3)
void drift_case(Case& c, const Params& p, const BandTable& bands) {
    Scenario s(p, bands, 57);
    s.write(CTRL, 0x0000);
    c.check(s.lock_up(), "no lock");
    const int band = s.out().band;
    double scale = 1;
    ramp(s, scale, scale_for(bands, band, 1.7), 100 * us);
    s.run_for(20 * us);
    const int status = s.status();
    c.check(status & status_lol_seen, "lol_seen not set after the drift");
    c.check(!s.out().lock || s.out().band != band, "lock high on the old band");
    c.note(format("vctrl %.3f V at the end, lock %.0f", s.loop.vctrl(), s.out().lock));
    rules(c, s);
}

// Calibration that cannot succeed
void no_feedback_case(Case& c, const Params& p, const BandTable& bands) {
    Scenario s(p, bands, 44);
    s.loop.remove_feedback(true);
    s.set_enable(true);
    s.run_for(150 * us);
    const int status = s.status();
    c.check(s.out().cal_fail && (status & status_cal_fail), "cal_fail low");
    c.check(!s.out().lock && !s.out().out_en, "lock or out_en high");
    c.check(!(status & status_cal_done), "cal_done high");
    rules(c, s);
}

void outside_bank_case(Case& c, const Params& p, const BandTable& bands, double scale, int edge_band) {
    Scenario s(p, bands, 45);
    s.loop.scale_frequency(scale);
    s.set_enable(true);
    s.run_for(150 * us);
    c.check(s.out().cal_fail, "cal_fail low");
    c.check(!s.out().lock && !s.out().out_en, "lock or out_en high");
    c.check(s.out().band == edge_band, "search did not end at band " + std::to_string(edge_band));
    rules(c, s);
}

// The reference stops in lock (design review S2)
void stopped_reference_case(Case& c, const Params& p, const BandTable& bands) {
    Scenario s(p, bands, 46);
    c.check(s.lock_up(), "no lock");
    s.run_for(settled_lock);
    c.check(s.run_until([&] { return s.out().bist_done; }, 20 * us), "self-test did not finish");
    c.check(s.out().bist_pass, "self-test did not pass before the stop");

    int cleared_after = -1;
    s.logic.probe = [&](double, const Outputs& out) {
        if (cleared_after < 0 && !out.lock && !out.out_en && !out.bist_pass) cleared_after = s.logic.fb_since_ref();
    };
    s.loop.stop_reference(true);
    s.run_for(1 * us);
    c.check(cleared_after >= 0 && cleared_after <= 16,
            "lock, out_en and bist_pass cleared after " + std::to_string(cleared_after) + " fb_clk cycles");
    c.note("cleared " + std::to_string(cleared_after) + " fb_clk cycles after the last ref_clk edge");
    s.logic.probe = nullptr;

    s.loop.stop_reference(false);
    s.run_for(2 * us);
    const int status = s.status();
    c.check(status & status_ref_lost, "ref_lost not set");
    c.check(s.run_until([&] { return s.out().lock; }, 100 * us), "no lock after the reference returned");
    rules(c, s);
}

// An old self-test result never survives a loss of lock, and a window cut short by one leaves its
// partial sum in BIST_ERROR (design review S3, W1)
void relock_case(Case& c, const Params& p, const BandTable& bands) {
    Scenario s(p, bands, 47);
    c.check(s.lock_up(), "no lock");
    s.run_for(settled_lock);
    c.check(s.run_until([&] { return s.out().bist_done; }, 20 * us), "self-test did not finish");
    c.check(s.out().bist_pass, "self-test did not pass");

    // Loss of lock with no window running
    bool stale_after_exit = false, done_at_relock = false, was_locked = true;
    s.logic.probe = [&](double, const Outputs& out) {
        if (!out.lock && (out.bist_done || out.bist_pass)) stale_after_exit = true;
        if (out.lock && !was_locked && out.bist_done) done_at_relock = true;
        was_locked = out.lock;
    };
    s.loop.pin_vctrl(s.vctrl_for(0.01, 1));
    c.check(s.run_until([&] { return !s.out().lock; }, 50 * us), "lock not lost with vctrl pinned 1 % off");
    s.loop.pin_vctrl(std::nullopt);
    c.check(s.run_until([&] { return s.out().lock; }, 100 * us), "no relock");
    c.check(!stale_after_exit, "bist_done or bist_pass high after leaving LOCKED with no window running");
    c.check(!done_at_relock, "bist_done high when lock returned");
    c.check(s.run_until([&] { return s.out().bist_done; }, 20 * us) && s.out().bist_pass, "new self-test did not pass");

    // bist_start clears the result at once
    s.logic.probe = nullptr;
    s.logic.write(CTRL, 0x0022);
    s.run_until([&] { return !s.logic.writes_pending(); }, 1 * us, 10 * ns);
    c.check(!s.out().bist_done && !s.out().bist_pass, "bist_start left the old result");
    c.check(s.run_until([&] { return s.out().bist_done; }, 20 * us) && s.out().bist_pass, "self-test after bist_start did not pass");

    // Loss of lock inside a window: LOST shows no result and BIST_ERROR keeps the cut window's sum
    s.write(CTRL, 0x0022);
    bool flags_in_lost = false, fail_at_relock = false;
    was_locked = true;
    s.logic.probe = [&](double, const Outputs& out) {
        if (!out.lock && (out.bist_done || out.bist_pass)) flags_in_lost = true;
        if (out.lock && !was_locked && out.bist_done) fail_at_relock = true;
        was_locked = out.lock;
    };
    s.loop.pin_vctrl(s.vctrl_for(0.01, 1));
    c.check(s.run_until([&] { return !s.out().lock; }, 50 * us), "lock not lost inside the window");
    const int status = s.status();
    const int error = static_cast<std::int16_t>(s.logic.read(BIST_ERROR));
    c.check(!(status & (status_bist_done | status_bist_pass)) && (status & status_lol_seen),
            "STATUS shows a self-test result or no lol_seen after the loss");
    c.check(error > 0, "BIST_ERROR " + std::to_string(error) + " after a loss of lock 1 % fast, not positive");
    s.run_for(10 * us);
    s.loop.pin_vctrl(std::nullopt);

    // With auto_recal off (the CTRL write above), LOST waits for lol_seen to be written with 1
    s.run_for(20 * us);
    c.check(!s.out().lock && !s.out().out_en && (s.status() & status_lol_seen), "LOST left without lol_seen cleared");
    s.write(STATUS, status_lol_seen);
    c.check(!(s.status() & status_lol_seen), "lol_seen not cleared by writing 1");
    c.check(s.run_until([&] { return s.out().lock; }, 100 * us),
            "no relock after the window's fail" + std::string(s.out().cal_fail ? " (cal_fail)" : ""));
    c.check(!flags_in_lost, "bist_done or bist_pass high while lock was low after a loss inside a window");
    c.check(!fail_at_relock, "the cut window's fail outlived the entry to LOCKED");
    c.check(s.run_until([&] { return s.out().bist_done; }, 20 * us) && s.out().bist_pass, "self-test after the relock did not pass");
    c.note("partial window error " + std::to_string(error) + " counts");
    s.logic.probe = nullptr;
    rules(c, s);
}

// The divided clock jumps off frequency in lock with bist_repeat set. It must be flagged within
// 10 us, by a failed window or by lock falling with lol_seen set, and LOST shows no self-test result.
void selftest_fault_case(Case& c, const Params& p, const BandTable& bands, double offset) {
    Scenario s(p, bands, offset > 0 ? 59 : 60);
    s.write(CTRL, 0x0030);  // bist_repeat and track_en
    c.check(s.lock_up(), "no lock");
    c.check(s.run_until([&] { return s.out().bist_done; }, 20 * us) && s.out().bist_pass, "first self-test did not pass");

    double lock_fell = -1, flagged = -1;
    bool flags_in_lost = false;
    s.logic.probe = [&](double t, const Outputs& out) {
        if (!out.lock && lock_fell < 0) lock_fell = t;
        if (out.bist_done && !out.bist_pass && flagged < 0) flagged = t;
        if (!out.lock && (out.bist_done || out.bist_pass)) flags_in_lost = true;
    };
    s.loop.pin_vctrl(s.loop.vctrl());
    s.loop.scale_frequency(1 + offset);
    const double fault_at = s.loop.time();
    c.check(s.run_until([&] { return flagged >= 0 || lock_fell >= 0; }, 10 * us), "not flagged within 10 us");
    s.run_for(40 * us);
    const int status = s.status();
    const int error = static_cast<std::int16_t>(s.logic.read(BIST_ERROR));
    c.check((status & status_lol_seen) && !s.out().lock, "lol_seen low or lock high 40 us later");
    c.check(!flags_in_lost, "bist_done or bist_pass high while lock was low");
    c.check(offset > 0 ? error > 0 : error < 0, "BIST_ERROR " + std::to_string(error) + " has the wrong sign");
    const auto after_fault = [&](double t) { return t < 0 ? -1 : (t - fault_at) / us; };
    c.note(format("window fail %.2f us after the fault, lock fell after %.2f us (-1: never), BIST_ERROR %.0f",
                  after_fault(flagged), after_fault(lock_fell), error));
    rules(c, s);
}

// out_en falls before the first divider reset of a re-search and stays low until lock returns
// (design review R7)
void research_case(Case& c, const Params& p, const BandTable& bands, bool by_recal) {
    Scenario s(p, bands, by_recal ? 48 : 49);
    s.write(CTRL, 0x0028);  // auto_recal and track_en
    c.check(s.lock_up(), "no lock");

    double out_en_fell = -1, first_reset = -1, lock_back = -1;
    bool out_en_early = false, was_out_en = true, was_div = true;
    s.logic.probe = [&](double t, const Outputs& out) {
        if (was_out_en && !out.out_en && out_en_fell < 0) out_en_fell = t;
        if (was_div && !out.div_rst_n && first_reset < 0) first_reset = t;
        if (first_reset >= 0 && out.lock && lock_back < 0) lock_back = t;
        if (first_reset >= 0 && lock_back < 0 && out.out_en) out_en_early = true;
        was_out_en = out.out_en;
        was_div = out.div_rst_n;
    };
    if (by_recal) {
        s.write(CTRL, 0x0029);
    } else {
        s.run_for(settled_lock);
        s.loop.pin_vctrl(s.vctrl_for(0.01, 1));
        s.run_until([&] { return !s.out().lock; }, 50 * us);
        s.loop.pin_vctrl(std::nullopt);
    }
    c.check(s.run_until([&] { return lock_back >= 0; }, 150 * us), "no lock after the re-search");
    c.check(out_en_fell >= 0 && first_reset >= 0 && out_en_fell < first_reset, "out_en did not fall before the divider reset");
    c.check(!out_en_early, "out_en high before lock returned");
    c.note(format("out_en fell %.1f ns before the first divider reset", (first_reset - out_en_fell) / ns));
    rules(c, s);
}

// Band walk: the frequency is ramped so that vctrl leaves the window, as a temperature drift would
void ramp(Scenario& s, double& scale, double target, double seconds) {
    const int steps = 200;
    const double start = scale;
    for (int i = 1; i <= steps; ++i) {
        scale = start + (target - start) * i / steps;
        s.loop.scale_frequency(scale);
        s.run_for(seconds / steps);
    }
}

// Scale at which a band needs the given control voltage
double scale_for(const BandTable& bands, int band, double vctrl) { return 3.2e9 / bands.curve(band, 27).frequency(vctrl); }

void walk_case(Case& c, const Params& p, const BandTable& bands) {
    Scenario s(p, bands, 50);
    c.check(s.lock_up(), "no lock");
    const int start_band = s.out().band;
    bool dropped = false;
    s.logic.probe = [&](double, const Outputs& out) { dropped = dropped || !out.lock || !out.out_en; };

    double scale = 1;
    ramp(s, scale, scale_for(bands, start_band, 1.3), 40 * us);
    s.run_for(40 * us);
    c.check(s.out().band == start_band - 1, "no walk to band - 1 after a slow drift (band " + std::to_string(s.out().band) + ")");
    ramp(s, scale, scale_for(bands, start_band - 1, 0.5), 60 * us);
    s.run_for(40 * us);
    c.check(s.out().band == start_band, "no walk back to band + 1 after a fast drift (band " + std::to_string(s.out().band) + ")");
    c.check(!dropped, "lock or out_en dropped during the walks");
    c.check(!(s.status() & status_lol_seen), "lol_seen set");
    c.check((s.logic.read(TRACK) & 0xff) == 2, "TRACK walk count is not 2");
    c.note(format("walked from band %.0f down and back, vctrl %.3f V at the end", start_band, s.loop.vctrl()));
    rules(c, s);
}

void limit_case(Case& c, const Params& p, const BandTable& bands, int band) {
    Scenario s(p, bands, 51 + band);
    const double centre = bands.curve(band, 27).frequency(0.9);
    double scale = 3.2e9 / centre;
    s.loop.scale_frequency(scale);
    s.write(BAND, band);
    s.write(CTRL, 0x0024);  // manual_band and track_en
    c.check(s.lock_up(), "no lock on manual band " + std::to_string(band));
    bool dropped = false;
    s.logic.probe = [&](double, const Outputs& out) { dropped = dropped || !out.lock || !out.out_en; };

    // Push vctrl out of the window on the side beyond the bank's end
    ramp(s, scale, scale_for(bands, band, band == 0 ? 1.3 : 0.5), 40 * us);
    s.run_for(40 * us);
    const int status = s.status();
    c.check(s.out().band == band, "band moved past the end of the bank");
    c.check(status & status_track_limit, "track_limit not set");
    c.check((s.logic.read(TRACK) & 0xff) == 0, "a walk was counted");
    c.check(!dropped, "lock or out_en dropped");
    s.write(STATUS, status_track_limit);
    rules(c, s);
}

void held_walk_case(Case& c, const Params& p, const BandTable& bands) {
    Scenario s(p, bands, 54);
    s.write(CTRL, 0x0060);  // track_en and track_hold
    c.check(s.lock_up(), "no lock");
    const int start_band = s.out().band;

    double scale = 1;
    ramp(s, scale, scale_for(bands, start_band, 1.3), 40 * us);
    s.run_for(40 * us);
    c.check(s.out().band == start_band, "walk made with track_hold set");
    c.check(s.status() & status_walk_request, "walk_request low while a walk waits");
    c.check(s.out().lock, "lock lost while the walk waited");

    s.write(CTRL, 0x0020);
    s.run_for(5 * us);
    c.check(s.out().band == start_band - 1, "no walk after track_hold cleared");
    c.check(!(s.status() & status_walk_request), "walk_request still high after the walk");
    c.check(s.out().lock && !(s.status() & status_lol_seen), "lock lost around the walk");
    rules(c, s);
}

void walk_in_bist_case(Case& c, const Params& p, const BandTable& bands) {
    Scenario s(p, bands, 55);
    s.write(BIST_WINDOW, 256);  // 4096 ref cycles a window
    s.write(CTRL, 0x0030);      // bist_repeat and track_en
    c.check(s.lock_up(), "no lock");
    const int start_band = s.out().band;

    bool failed = false;
    int windows = 0;
    bool was_done = false;
    s.logic.probe = [&](double, const Outputs& out) {
        failed = failed || (out.bist_done && !out.bist_pass) || !out.lock;
        if (out.bist_done && !was_done) ++windows;
        was_done = out.bist_done;
    };
    double scale = 1;
    ramp(s, scale, scale_for(bands, start_band, 1.3), 40 * us);
    s.run_for(90 * us);
    c.check(s.out().band == start_band - 1, "no walk during the self-test windows");
    c.check(!failed, "self-test failed or lock dropped across the walk");
    c.check(s.out().bist_done && s.out().bist_pass, "self-test not passed after the walk");
    const int error = static_cast<std::int16_t>(s.logic.read(BIST_ERROR));
    c.note("BIST_ERROR " + std::to_string(error) + " after the walk");
    rules(c, s);
}

void enable_drop_case(Case& c, const Params& p, const BandTable& bands) {
    Scenario s(p, bands, 56);
    c.check(s.lock_up(), "no lock");
    const int start_band = s.out().band;

    // Enable falls on the edge where the walk moves the band
    bool dropped_enable = false;
    s.logic.probe = [&](double, const Outputs& out) {
        if (!dropped_enable && out.band != start_band) {
            dropped_enable = true;
            s.logic.set_enable(false);
        }
    };
    double scale = 1;
    ramp(s, scale, scale_for(bands, start_band, 1.3), 40 * us);
    s.run_for(20 * us);
    s.logic.probe = nullptr;
    c.check(dropped_enable, "no walk to drop enable on");
    const Outputs& out = s.out();
    c.check(!out.lock && !out.out_en && !out.bias_en && !out.vco_en && !out.pump_en && !out.track_en && !out.div_rst_n,
            "blocks or flags still on after enable fell");
    c.check(!(s.status() & status_walk_request), "walk_request high after enable fell");

    s.run_for(5 * us);
    c.check(s.lock_up(), "no lock after enable returned");
    c.check(std::abs(s.out().band - nearest_band(bands, scale)) <= 1, "new search more than one band off");
    rules(c, s);
}


// vctrl pinned slightly off after the release for 1 ms (design review V7, W1, Y14). Lock rises at
// most once and the sequencer then waits in LOST, with auto_recal off and with the default
// registers alike, since every loss comes soon after the lock. With auto_recal on, a later lock
// would also have to follow a new search and a full qualification.
void slipping_case(Case& c, const Params& p, const BandTable& bands, double offset, bool auto_recal) {
    Scenario s(p, bands, auto_recal ? 61 : 62);
    s.write(CTRL, auto_recal ? 0x0028 : 0x0020);
    s.set_enable(true);
    c.check(s.run_until([&] { return s.out().pump_en; }, 80 * us), "no release");
    s.loop.pin_vctrl(s.vctrl_for(offset, 1));

    int rises = 0, unsearched = 0, early = 0;
    bool lost = false, flags_after_loss = false, was_lock = false, was_pump = true, was_div = true, searched = true;
    double released = s.loop.time();
    s.logic.probe = [&](double t, const Outputs& out) {
        if (out.pump_en && !was_pump) released = t;
        if (was_div && !out.div_rst_n && out.hold) searched = true;
        if (out.lock && !was_lock) {
            ++rises;
            if (!searched) ++unsearched;
            if (t - released < 1000 * 10 * ns) ++early;  // 1024 cycles, less the 100 ns steps of the release's time
            searched = false;
        }
        if (!out.lock && was_lock) lost = true;
        if (lost && !out.out_en && (out.lock || out.bist_pass)) flags_after_loss = true;
        was_lock = out.lock;
        was_pump = out.pump_en;
        was_div = out.div_rst_n;
    };
    s.run_for(1000 * us);
    s.logic.probe = nullptr;

    const int status = s.status();
    c.check(!flags_after_loss, "lock or bist_pass high with out_en low after a loss");
    c.check(early == 0, std::to_string(early) + " locks less than one qualification after a release");
    if (auto_recal) c.check(unsearched == 0, std::to_string(unsearched) + " locks without a search since the last");
    c.check(rises <= 1, "lock rose " + std::to_string(rises) + " times");
    c.check(!lost || (!s.out().lock && !s.out().out_en && s.out().pump_en && (status & status_lol_seen)),
            "not waiting in LOST at the end");
    c.note(format("pinned %.2f %%: lock rose %.0f times, lost %.0f", offset * 100, rises, lost) +
           format(", lol_seen %.0f at the end", (status & status_lol_seen) != 0));
    rules(c, s);
}

// A walk held by track_hold while the drift takes vctrl to the pump window's edge must go before
// the loop loses lock (design review W1)
void held_walk_edge_case(Case& c, const Params& p, const BandTable& bands) {
    Scenario s(p, bands, 63);
    s.write(CTRL, 0x0068);  // auto_recal, track_en and track_hold
    c.check(s.lock_up(), "no lock");
    const int start_band = s.out().band;
    bool dropped = false;
    double peak = 0;
    s.logic.probe = [&](double, const Outputs& out) {
        dropped = dropped || !out.lock || !out.out_en;
        peak = std::max(peak, s.loop.vctrl());
    };

    double scale = 1;
    ramp(s, scale, scale_for(bands, start_band, p.vctrl_max_v + 0.1), 100 * us);
    s.run_for(40 * us);
    s.logic.probe = nullptr;
    const int status = s.status();
    c.check(s.out().band == start_band - 1, "held walk did not go (band " + std::to_string(s.out().band) + ")");
    c.check(!dropped, "lock or out_en dropped");
    c.check(!(status & status_lol_seen), "lol_seen set");
    c.note(format("band %.0f to %.0f, vctrl peak %.3f V", start_band, s.out().band, peak) +
           format(", %.3f V at the end", s.loop.vctrl()));
    rules(c, s);
}

// The reference stops in lock and enable falls a few fb_clk cycles later, before the watchdog
// (design review V9, W5). Everything must be off within the power-down delay and stay off.
void stop_then_disable_case(Case& c, const Params& p, const BandTable& bands, int fb_cycles) {
    Scenario s(p, bands, 64 + fb_cycles);
    c.check(s.lock_up(), "no lock");
    c.check(s.run_until([&] { return s.out().bist_done; }, 20 * us) && s.out().bist_pass, "self-test did not pass");

    s.loop.stop_reference(true);
    s.run_until([&] { return s.logic.fb_since_ref() >= fb_cycles; }, 1 * us, 1 * ns);
    const double disabled = s.loop.time();
    double powered_down = -1;
    s.logic.probe = [&](double t, const Outputs& out) {
        if (powered_down < 0 && !out.vco_en && !out.bias_en) powered_down = t;
    };
    s.set_enable(false);
    const Outputs at_fall = s.out();
    c.check(!at_fall.lock && !at_fall.out_en && !at_fall.bist_done && !at_fall.bist_pass && !at_fall.pump_en &&
                !at_fall.track_en,
            "lock, out_en, bist_done, bist_pass, pump_en or track_en high after enable fell");
    s.run_for(10 * us);
    s.logic.probe = nullptr;
    const Outputs& out = s.out();
    c.check(powered_down >= 0 && powered_down - disabled <= 100 * ns, "vco_en and bias_en not low within 100 ns");
    c.check(!out.vco_en && !out.bias_en && !out.pump_en && !out.lock && !out.bist_pass, "blocks or flags on 10 us later");
    c.check(!(s.status() & (status_lock | status_bist_done | status_bist_pass | status_out_en)), "STATUS shows lock, out_en or a self-test result");
    c.note(format("enable fell %.0f fb_clk cycles after the last ref_clk edge, oscillator off %.1f ns later", fb_cycles,
                  (powered_down - disabled) / ns));

    // The reference returns with enable low, then enable rises
    s.loop.stop_reference(false);
    s.run_for(5 * us);
    c.check(!s.out().bias_en && !s.out().vco_en, "blocks on with enable low after the reference returned");
    c.check(s.lock_up(), "no lock after enable rose");
    rules(c, s);
}

// enable toggled while the reference is stopped, in lock or mid-search, then the reference returns
// (design review W5). The sequencer must start again from START with a new search.
void toggle_stopped_case(Case& c, const Params& p, const BandTable& bands, bool in_lock) {
    Scenario s(p, bands, in_lock ? 70 : 71);
    if (in_lock) {
        c.check(s.lock_up(), "no lock");
    } else {
        s.set_enable(true);
        s.run_for(20 * us);
        c.check(s.out().hold && s.out().bias_en && !s.out().pump_en, "not searching 20 us after enable");
    }

    s.loop.stop_reference(true);
    s.run_for(0.5 * us);
    for (const double low : {1 * us, 0.3 * us, 20 * ns}) {
        s.set_enable(false);
        s.run_for(low);
        s.set_enable(true);
        s.run_for(1 * us);
    }
    const Outputs& stopped = s.out();
    c.check(!stopped.lock && !stopped.out_en && !stopped.bist_done && !stopped.bist_pass && !stopped.pump_en &&
                !stopped.vco_en && !stopped.bias_en,
            "blocks or flags on with the reference stopped after enable toggled");

    bool started = false, searched = false, early = false;
    bool was_div = s.out().div_rst_n;
    s.logic.probe = [&](double, const Outputs& out) {
        if (out.hold && out.bias_en && !out.pump_en) started = true;
        if (was_div && !out.div_rst_n && out.hold) searched = true;
        if ((out.pump_en || out.lock) && !searched) early = true;
        was_div = out.div_rst_n;
    };
    s.loop.stop_reference(false);
    c.check(s.run_until([&] { return s.out().lock; }, 150 * us), "no lock after the reference returned");
    s.logic.probe = nullptr;
    c.check(started && searched, "no START and search after the reference returned");
    c.check(!early, "pump_en or lock before a new search");
    rules(c, s);
}

// enable toggled every few reference cycles, from lock or from power-up
void enable_chatter_case(Case& c, const Params& p, const BandTable& bands, bool from_lock) {
    Scenario s(p, bands, from_lock ? 72 : 73);
    if (from_lock) c.check(s.lock_up(), "no lock");
    std::mt19937 random(from_lock ? 72 : 73);
    std::uniform_real_distribution<double> gap(15 * ns, 60 * ns);

    bool relocked = false, was_lock = s.out().lock;
    s.logic.probe = [&](double, const Outputs& out) {
        if (out.lock && !was_lock) relocked = true;
        was_lock = out.lock;
    };
    bool level = from_lock;
    for (int i = 0; i < 400; ++i) {
        level = !level;
        s.set_enable(level);
        s.run_for(gap(random));
    }
    s.logic.probe = nullptr;
    c.check(!relocked, "lock rose while enable chattered");
    c.check(s.lock_up(150 * us), "no lock after enable settled high");
    rules(c, s);
}

// Register floors, and a LOCK_WINDOW write that waits for the next qualification
void floors_case(Case& c, const Params& p, const BandTable& bands) {
    Scenario s(p, bands, 74);
    s.write(BIST_TOL, 0);
    s.set_enable(true);
    c.check(s.run_until([&] { return s.out().pump_en; }, 80 * us), "no release");
    const double released = s.loop.time();
    s.write(LOCK_WINDOW, 14);
    c.check(s.run_until([&] { return s.out().lock; }, 40 * us), "no lock in ACQUIRE after the LOCK_WINDOW write");
    const double first = s.loop.time() - released;
    c.check(first < 20 * us, format("lock %.1f us after release, not with the old window", first / us));
    c.check(s.run_until([&] { return s.out().bist_done; }, 20 * us) && s.out().bist_pass,
            "self-test failed with BIST_TOL written 0");

    s.write(CTRL, 0x0029);  // recal
    c.check(s.run_until([&] { return s.out().hold; }, 1 * us), "no search after recal");
    c.check(s.run_until([&] { return s.out().pump_en; }, 80 * us), "no release after recal");
    const double released_again = s.loop.time();
    c.check(s.run_until([&] { return s.out().lock; }, 400 * us), "no lock with the new window");
    const double second = s.loop.time() - released_again;
    c.check(second >= 16384 * 10 * ns, format("lock %.1f us after release, shorter than the new window", second / us));
    c.note(format("lock %.1f us after release with the old window, %.1f us with the new", first / us, second / us));
    rules(c, s);
}

// The trial phase's spare code, written into a running search, must send the sequencer to OFF,
// from where it starts again
void spare_phase_case(Case& c, const Params& p, const BandTable& bands) {
    Scenario s(p, bands, 75);
    s.set_enable(true);
    s.run_for(20 * us);
    c.check(s.out().hold && !s.out().pump_en, "not searching 20 us after enable");

    bool off = false;
    s.logic.probe = [&](double, const Outputs& out) { off = off || !out.bias_en; };
    s.logic.rtl().set_trial_phase(3);
    s.run_for(1 * us);
    s.logic.probe = nullptr;
    c.check(off, "bias_en did not drop for OFF");
    c.check(s.out().hold && s.out().bias_en, "not back in START or SEARCH");
    c.check(s.run_until([&] { return s.out().lock; }, 100 * us), "no lock after the restart");
    rules(c, s);
}

// A search rewound at every trial never ends by itself, and must end in CAL_FAIL after twice the
// longest search (10,376 cycles)
void search_timeout_case(Case& c, const Params& p, const BandTable& bands) {
    Scenario s(p, bands, 76);
    s.set_enable(true);
    c.check(s.run_until([&] { return s.out().hold; }, 1 * us, 10 * ns), "no START");
    c.check(s.run_until([&] { return s.logic.rtl().search_step() == 1; }, 10 * us, 10 * ns), "no second trial");
    const double searching = s.loop.time() - 5.2 * us;  // the first trial and its reset before it

    bool released = false;
    const bool failed = s.run_until(
        [&] {
            if (s.logic.rtl().search_step() >= 3) s.logic.rtl().set_search_step(1);
            released = released || s.out().pump_en;
            return s.out().cal_fail;
        },
        150 * us, 1 * us);
    const double elapsed = s.loop.time() - searching;
    c.check(failed, "no cal_fail from a search that never ends");
    c.check(!released, "pump_en rose during the rewound search");
    c.check(elapsed > 100 * us && elapsed < 110 * us, format("cal_fail %.1f us after the search began", elapsed / us));
    c.note(format("cal_fail %.1f us after the search began", elapsed / us));
    rules(c, s);
}


// The reference stops 0 to 30 ns after enable falls in lock, in 1 ns steps (design review Y11).
// The divider stays released until the hold ends, so fb_clk alone ends it and the oscillator stops.
void stop_after_disable_case(Case& c, const Params& p, const BandTable& bands) {
    int stuck = 0;
    double shortest = 1, longest = 0;
    for (int delay = 0; delay <= 30; ++delay) {
        Scenario s(p, bands, 100 + delay);
        const std::string at = " with the reference stopped " + std::to_string(delay) + " ns after enable fell";
        if (!s.lock_up()) {
            c.check(false, "no lock before the stop at " + std::to_string(delay) + " ns");
            continue;
        }

        // enable falls 3 ns after a ref_clk rising edge
        double last_ref = -1;
        s.loop.on_ref_rise = [&](double t) { last_ref = t; };
        s.run_until([&] { return last_ref >= 0 && s.loop.time() - last_ref >= 3 * ns; }, 50 * ns, 1 * ns);
        s.loop.on_ref_rise = nullptr;

        const double disabled = s.loop.time();
        double powered_down = -1;
        s.logic.probe = [&](double t, const Outputs& out) {
            if (powered_down < 0 && !out.vco_en && !out.bias_en) powered_down = t;
        };
        s.set_enable(false);
        s.run_for(delay * ns);
        s.loop.stop_reference(true);
        s.run_for(2 * us);
        const long long rises = s.loop.fb_rises();
        s.run_for(1 * us);
        s.logic.probe = nullptr;

        const bool off = !s.out().vco_en && !s.out().bias_en && s.loop.oscillator_frequency() == 0;
        if (!off) ++stuck;
        c.check(off, "vco_en or bias_en still high" + at);
        c.check(s.loop.fb_rises() == rises, "fb_clk still running" + at);
        if (powered_down >= 0) {
            shortest = std::min(shortest, powered_down - disabled);
            longest = std::max(longest, powered_down - disabled);
        }
        rules(c, s);
    }
    c.note(format("31 stop times: oscillator left on in %.0f, off %.1f to %.1f ns after enable fell", stuck,
                  shortest / ns, longest / ns));
}

// enable falls in CAL_FAIL after a missing fb_clk: out_en was never high, so there is no hold
// (design review Z2)
void disable_in_cal_fail_case(Case& c, const Params& p, const BandTable& bands) {
    Scenario s(p, bands, 131);
    s.loop.remove_feedback(true);
    s.set_enable(true);
    c.check(s.run_until([&] { return s.out().cal_fail; }, 150 * us), "no cal_fail without fb_clk");
    c.check(s.out().vco_en && s.out().bias_en, "blocks off in CAL_FAIL");
    s.set_enable(false);
    c.check(!s.out().vco_en && !s.out().bias_en && !s.out().cal_fail, "vco_en, bias_en or cal_fail high after enable fell");
    s.run_for(1 * us);
    const Outputs& out = s.out();
    c.check(!out.vco_en && !out.bias_en && !out.div_rst_n && !out.pump_en && !out.hold, "blocks on 1 us after enable fell");
    s.loop.remove_feedback(false);
    c.check(s.lock_up(150 * us), "no lock after fb_clk returned and enable rose");
    rules(c, s);
}

// rst_n low from power-up with no oscillator: everything off and reset without an fb_clk edge
// (design review Z2)
void reset_at_power_up_case(Case& c, const Params& p, const BandTable& bands) {
    LogicController logic(TieRule::slower, 133, 50e-12, true);
    Loop loop(p, bands, logic);
    loop.remove_feedback(true);
    const Outputs first = logic.outputs();
    c.check(!first.vco_en && !first.bias_en, "vco_en or bias_en high with rst_n low at power-up");

    bool powered = false;
    logic.probe = [&](double, const Outputs& out) { powered = powered || out.vco_en || out.bias_en; };
    loop.run_until(1 * us);
    logic.probe = nullptr;
    c.check(!powered, "vco_en or bias_en rose with rst_n low");
    const Outputs& out = logic.outputs();
    c.check(!out.pump_en && !out.hold && !out.div_rst_n && !out.out_en && !out.lock && !out.track_en && !out.cal_fail &&
                !out.bist_done && !out.bist_pass,
            "an output high after 1 us with rst_n low");
    c.check(out.band == 32, "band " + std::to_string(out.band) + " with rst_n low, not 32");
    c.check(loop.fb_rises() == 0, "fb_clk ran");
    const int reset_values[8] = {0x0028, 0x0000, 0x2020, 0x0020, 0x0002, 0x0000, 0x000a, 0x0400};
    for (int address = 0; address < 8; ++address) {
        c.check(logic.read(address) == reset_values[address], "register " + std::to_string(address) + " not at its reset value");
    }

    // Released, with the oscillator back
    loop.remove_feedback(false);
    logic.set_rst_n(true);
    loop.run_until(loop.time() + 100 * ns);
    logic.set_enable(true);
    loop.refresh_controls();
    bool locked = false;
    for (int step = 0; step < 2000 && !locked; ++step) {
        loop.run_until(loop.time() + 100 * ns);
        locked = logic.outputs().lock;
    }
    c.check(locked, "no lock after rst_n was released");
    c.check(logic.rule_violations() == 0, "rules broken " + std::to_string(logic.rule_violations()) +
                                               " times, first: " + logic.first_violation());
}

// rst_n asserted in lock, mid-walk and mid-self-test (design review Y13). out_en falls at once,
// vco_en and bias_en after the hold, and band and div_rst_n keep their values until then.
enum class ResetPoint { locked, walk, selftest };

void reset_in_lock_case(Case& c, const Params& p, const BandTable& bands, ResetPoint point) {
    Scenario s(p, bands, 134 + static_cast<int>(point));
    c.check(s.lock_up(), "no lock");
    const int start_band = s.out().band;

    bool asserted = false, early_change = false, out_en_late = false;
    double asserted_at = -1, powered_down = -1;
    int band_at_reset = -1;
    bool div_at_reset = false;
    const auto assert_reset = [&](double t) {
        asserted = true;
        asserted_at = t;
        band_at_reset = s.out().band;
        div_at_reset = s.out().div_rst_n;
        s.logic.set_rst_n(false);
        s.loop.refresh_controls();
        out_en_late = s.out().out_en || s.out().lock;
    };
    s.logic.probe = [&](double t, const Outputs& out) {
        if (!asserted) {
            if (point == ResetPoint::walk && out.band != start_band) assert_reset(t);
            return;
        }
        if (powered_down < 0 && !out.vco_en && !out.bias_en) powered_down = t;
        if ((out.vco_en || out.bias_en) && (out.band != band_at_reset || out.div_rst_n != div_at_reset)) early_change = true;
    };

    if (point == ResetPoint::walk) {
        double scale = 1;
        ramp(s, scale, scale_for(bands, start_band, 1.3), 40 * us);
        s.run_until([&] { return asserted; }, 40 * us);
    } else {
        if (point == ResetPoint::locked) {
            c.check(s.run_until([&] { return s.out().bist_done; }, 20 * us) && s.out().bist_pass, "self-test did not pass");
        } else {
            c.check(!s.out().bist_done, "self-test already done when rst_n fell");
        }
        s.run_for(3 * ns);
        assert_reset(s.loop.time());
    }
    c.check(asserted, "no walk to assert rst_n on");
    s.run_for(1 * us);
    s.logic.probe = nullptr;

    const Outputs& out = s.out();
    c.check(!out_en_late, "out_en or lock still high when rst_n fell");
    c.check(powered_down >= 0, "vco_en or bias_en still high 1 us after rst_n fell");
    c.check(!early_change, "band or div_rst_n changed before the hold ended");
    c.check(out.band == 32 && !out.div_rst_n, "band or div_rst_n not reset after the hold");
    c.check(!out.pump_en && !out.hold && !out.lock && !out.bist_pass && !out.bist_done, "blocks or flags on with rst_n low");
    c.check(s.logic.read(CTRL) == 0x0028 && s.logic.read(TRACK) == 0x0400, "registers not reset");
    c.note(format("band %.0f when rst_n fell, oscillator off %.1f ns later", band_at_reset, (powered_down - asserted_at) / ns));

    s.logic.set_rst_n(true);
    s.loop.refresh_controls();
    c.check(s.run_until([&] { return s.out().lock; }, 150 * us), "no lock after rst_n was released");
    rules(c, s);
}

// A walk held by track_hold with a static fb_clk offset while vctrl drifts through vwin's outer
// threshold (design review Y12, Z3). The walk must wait with walk_request high and go once the
// outer flag on its side is high, before any slip. The flags are judged as the logic sees them,
// because the pump's pulses and a leak's drop across R1 put ripple on vctrl at the clock edges.
// The drift stops at the walk.
void held_walk_offset_case(Case& c, const Params& base, const BandTable& bands, double leak, bool rising) {
    Params p = base;
    p.icp_leak_a = leak;
    Scenario s(p, bands, rising ? 140 : 141);
    s.write(CTRL, 0x0068);  // auto_recal, track_en and track_hold
    c.check(s.lock_up(), "no lock");
    s.run_for(20 * us);
    const int start_band = s.out().band;
    const double outer = p.vdd_v / 2 + (rising ? 0.42 : -0.42);

    bool dropped = false;
    double far_seen = -1, walked_at = -1, far_before_walk = -1;
    s.logic.probe = [&](double t, const Outputs& out) {
        dropped = dropped || !out.lock || !out.out_en;
        if (rising ? s.logic.pins().vwin_far_hi : s.logic.pins().vwin_far_lo) far_seen = t;
        if (walked_at < 0 && out.band != start_band) {
            walked_at = t;
            far_before_walk = far_seen < 0 ? -1 : t - far_seen;
        }
    };

    bool held = false;
    double scale = 1;
    const double drift_start = s.loop.time();
    const double start = scale, target = scale_for(bands, start_band, outer + (rising ? 0.06 : -0.06));
    for (int i = 1; i <= 200 && walked_at < 0; ++i) {
        scale = start + (target - start) * i / 200;
        s.loop.scale_frequency(scale);
        s.run_for(0.5 * us);
        if (walked_at < 0 && (s.status() & status_walk_request)) held = true;
    }
    s.run_for(40 * us);
    s.logic.probe = nullptr;

    const int status = s.status();
    const int walked = rising ? start_band - 1 : start_band + 1;
    c.check(held, "walk_request never high before the walk");
    c.check(s.out().band == walked, "held walk did not go (band " + std::to_string(s.out().band) + ")");
    c.check(far_before_walk >= 0 && far_before_walk < 40 * ns,
            format("walk went %.1f ns after the outer flag was last seen (-1: never), not within 40 ns",
                   far_before_walk < 0 ? -1 : far_before_walk / ns));
    c.check(!dropped, "lock or out_en dropped");
    c.check(!(status & status_lol_seen), "lol_seen set");
    c.note(format("leak %.1f uA: band %.0f walked %.1f us into the drift", leak * 1e6, start_band,
                  walked_at < 0 ? -1 : (walked_at - drift_start) / us) +
           format(", vctrl %.3f V at the end", s.loop.vctrl()));
    rules(c, s);
}

// A manual band walked four codes, then a loss of lock after a settled lock (design review Y15,
// Z4). The loop must re-acquire on the band in use, with no search.
void manual_walk_loss_case(Case& c, const Params& p, const BandTable& bands) {
    Scenario s(p, bands, 142);
    const int written = 30;
    double scale = scale_for(bands, written, 0.9);
    s.loop.scale_frequency(scale);
    s.write(BAND, written);
    s.write(CTRL, 0x002c);  // manual_band, auto_recal and track_en
    c.check(s.lock_up(), "no lock on manual band " + std::to_string(written));
    const double locked_at = s.loop.time();
    ramp(s, scale, scale_for(bands, written - 4, 1.05), 400 * us);
    s.run_until([&] { return s.loop.time() - locked_at > settled_lock; }, settled_lock);
    const int walked = s.out().band;
    c.check(walked == written - 4, "band " + std::to_string(walked) + " after the drift, not " + std::to_string(written - 4));
    c.check(s.out().lock && (s.logic.read(TRACK) & 0xff) == 4, "lock low or not four walks before the loss");

    bool searched = false, was_div = true;
    int band_at_loss = -1;
    s.logic.probe = [&](double, const Outputs& out) {
        if (was_div && !out.div_rst_n && out.hold) searched = true;
        if (band_at_loss < 0 && !out.lock) band_at_loss = out.band;
        was_div = out.div_rst_n;
    };
    s.loop.pin_vctrl(s.vctrl_for(0.01, scale));
    c.check(s.run_until([&] { return !s.out().lock; }, 50 * us), "lock not lost with vctrl pinned 1 % off");
    s.loop.pin_vctrl(std::nullopt);
    c.check(s.run_until([&] { return s.out().lock; }, 100 * us),
            "no lock after the loss" + std::string(s.out().cal_fail ? " (cal_fail)" : ""));
    s.logic.probe = nullptr;
    c.check(band_at_loss != written && s.out().band == band_at_loss,
            "relocked on band " + std::to_string(s.out().band) + ", not the band in use at the loss");
    c.check(!searched, "searched in manual band");
    c.check(s.status() & status_lol_seen, "lol_seen not set");
    c.note("written band " + std::to_string(written) + ", walked to " + std::to_string(walked) + ", lost on " +
           std::to_string(band_at_loss) + ", relocked on " + std::to_string(s.out().band));
    rules(c, s);
}

// Two losses, each after a settled lock, with lol_seen never cleared: each recovers by itself
// with a new search (design review Z4)
void late_losses_case(Case& c, const Params& p, const BandTable& bands) {
    Scenario s(p, bands, 143);
    c.check(s.lock_up(), "no lock");
    int rises = 0;
    bool was_lock = true;
    s.logic.probe = [&](double, const Outputs& out) {
        if (out.lock && !was_lock) ++rises;
        was_lock = out.lock;
    };
    for (int loss = 1; loss <= 2; ++loss) {
        const std::string which = loss == 1 ? "first" : "second";
        s.run_for(settled_lock);
        c.check(s.out().lock, "lock low before the " + which + " loss");
        s.loop.pin_vctrl(s.vctrl_for(0.01, 1));
        c.check(s.run_until([&] { return !s.out().lock; }, 50 * us), "lock not lost at the " + which + " loss");
        s.loop.pin_vctrl(std::nullopt);
        c.check(s.run_until([&] { return s.out().lock; }, 150 * us), "no recovery from the " + which + " loss");
        c.check(s.status() & status_lol_seen, "lol_seen not set after the " + which + " loss");
    }
    s.logic.probe = nullptr;
    c.check(rises == 2, "lock rose " + std::to_string(rises) + " times after the first lock, not 2");
    rules(c, s);
}

}  // namespace

int main(int argc, char** argv) {
    // --quick shortens every case, --phases N runs the band sweep at N reference phases a point,
    // --only NAME runs the named cases alone
    bool quick = false;
    int phases = 1;
    std::vector<std::string> only;
    bool usage = argc < 2;
    for (int i = 2; i < argc && !usage; ++i) {
        const std::string option = argv[i];
        if (option == "--quick") {
            quick = true;
        } else if (option == "--phases" && i + 1 < argc) {
            phases = std::atoi(argv[++i]);
            usage = phases < 1;
        } else if (option == "--only" && i + 1 < argc) {
            only.push_back(argv[++i]);
        } else {
            usage = true;
        }
    }
    if (usage) {
        std::fprintf(stderr, "usage: %s PARAMS [--quick] [--phases N] [--only NAME]...\n", argv[0]);
        return 2;
    }

    Params params;
    try {
        params = read_params(argv[1]);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "%s\n", error.what());
        return 2;
    }
    const BandTable bands = typical_bands();
    const int sweep_steps = quick ? 6 : 60;

    struct Entry {
        std::string name;
        std::function<void(Case&)> run;
    };
    const std::vector<Entry> entries = {
        {"registers", [&](Case& c) { register_case(c, params, bands); }},
        {"band_sweep_tie_slower", [&](Case& c) { band_sweep(c, params, bands, TieRule::slower, sweep_steps, phases); }},
        {"band_sweep_tie_faster", [&](Case& c) { band_sweep(c, params, bands, TieRule::faster, sweep_steps, phases); }},
        {"offset_0ns", [&](Case& c) { offset_case(c, params, bands, 0, quick ? 100 * us : 1000 * us); }},
        {"offset_fb_early_1ns", [&](Case& c) { offset_case(c, params, bands, 20e-6, quick ? 100 * us : 1000 * us); }},
        {"offset_fb_late_1ns", [&](Case& c) { offset_case(c, params, bands, -20e-6, quick ? 100 * us : 1000 * us); }},
        {"offset_fb_early_20ps", [&](Case& c) { offset_case(c, params, bands, 0.4e-6, quick ? 100 * us : 1000 * us); }},
        {"offset_fb_late_20ps", [&](Case& c) { offset_case(c, params, bands, -0.4e-6, quick ? 100 * us : 1000 * us); }},
        {"drift_past_reach", [&](Case& c) { drift_case(c, params, bands); }},
        {"pinned_fast_0.05pct", [&](Case& c) { pinned_case(c, params, bands, 0.0005); }},
        {"pinned_slow_0.05pct", [&](Case& c) { pinned_case(c, params, bands, -0.0005); }},
        {"pinned_fast_0.2pct", [&](Case& c) { pinned_case(c, params, bands, 0.002); }},
        {"pinned_slow_0.2pct", [&](Case& c) { pinned_case(c, params, bands, -0.002); }},
        {"pinned_fast_0.35pct", [&](Case& c) { pinned_case(c, params, bands, 0.0035); }},
        {"pinned_slow_0.35pct", [&](Case& c) { pinned_case(c, params, bands, -0.0035); }},
        {"cal_fail_no_fb_clk", [&](Case& c) { no_feedback_case(c, params, bands); }},
        {"cal_fail_bank_too_slow", [&](Case& c) { outside_bank_case(c, params, bands, 0.85, 0); }},
        {"cal_fail_bank_too_fast", [&](Case& c) { outside_bank_case(c, params, bands, 1.15, 63); }},
        {"stopped_reference", [&](Case& c) { stopped_reference_case(c, params, bands); }},
        {"relock_old_selftest", [&](Case& c) { relock_case(c, params, bands); }},
        {"selftest_fast_0.5pct", [&](Case& c) { selftest_fault_case(c, params, bands, 0.005); }},
        {"selftest_slow_0.5pct", [&](Case& c) { selftest_fault_case(c, params, bands, -0.005); }},
        {"out_en_research_lol", [&](Case& c) { research_case(c, params, bands, false); }},
        {"out_en_research_recal", [&](Case& c) { research_case(c, params, bands, true); }},
        {"walk_each_way", [&](Case& c) { walk_case(c, params, bands); }},
        {"walk_limit_band_0", [&](Case& c) { limit_case(c, params, bands, 0); }},
        {"walk_limit_band_63", [&](Case& c) { limit_case(c, params, bands, 63); }},
        {"walk_held", [&](Case& c) { held_walk_case(c, params, bands); }},
        {"walk_in_selftest", [&](Case& c) { walk_in_bist_case(c, params, bands); }},
        {"enable_drop_mid_walk", [&](Case& c) { enable_drop_case(c, params, bands); }},
        {"slip_hold_fast_0.05pct", [&](Case& c) { slipping_case(c, params, bands, 0.0005, false); }},
        {"slip_hold_slow_0.05pct", [&](Case& c) { slipping_case(c, params, bands, -0.0005, false); }},
        {"slip_hold_fast_0.09pct", [&](Case& c) { slipping_case(c, params, bands, 0.0009, false); }},
        {"slip_hold_slow_0.09pct", [&](Case& c) { slipping_case(c, params, bands, -0.0009, false); }},
        {"slip_research_fast_0.05pct", [&](Case& c) { slipping_case(c, params, bands, 0.0005, true); }},
        {"slip_research_slow_0.09pct", [&](Case& c) { slipping_case(c, params, bands, -0.0009, true); }},
        {"walk_held_to_pump_edge", [&](Case& c) { held_walk_edge_case(c, params, bands); }},
        {"ref_stop_enable_fall_3", [&](Case& c) { stop_then_disable_case(c, params, bands, 3); }},
        {"ref_stop_enable_fall_12", [&](Case& c) { stop_then_disable_case(c, params, bands, 12); }},
        {"enable_toggle_ref_stopped_locked", [&](Case& c) { toggle_stopped_case(c, params, bands, true); }},
        {"enable_toggle_ref_stopped_search", [&](Case& c) { toggle_stopped_case(c, params, bands, false); }},
        {"enable_chatter_from_lock", [&](Case& c) { enable_chatter_case(c, params, bands, true); }},
        {"enable_chatter_from_off", [&](Case& c) { enable_chatter_case(c, params, bands, false); }},
        {"register_floors_lock_window", [&](Case& c) { floors_case(c, params, bands); }},
        {"search_spare_phase", [&](Case& c) { spare_phase_case(c, params, bands); }},
        {"search_timeout", [&](Case& c) { search_timeout_case(c, params, bands); }},
        {"ref_stop_after_enable_fall_0_to_30ns", [&](Case& c) { stop_after_disable_case(c, params, bands); }},
        {"enable_fall_cal_fail_no_fb_clk", [&](Case& c) { disable_in_cal_fail_case(c, params, bands); }},
        {"rst_n_at_power_up_no_oscillator", [&](Case& c) { reset_at_power_up_case(c, params, bands); }},
        {"rst_n_in_lock", [&](Case& c) { reset_in_lock_case(c, params, bands, ResetPoint::locked); }},
        {"rst_n_mid_walk", [&](Case& c) { reset_in_lock_case(c, params, bands, ResetPoint::walk); }},
        {"rst_n_mid_selftest", [&](Case& c) { reset_in_lock_case(c, params, bands, ResetPoint::selftest); }},
        {"walk_held_fb_early_100ps", [&](Case& c) { held_walk_offset_case(c, params, bands, 2e-6, true); }},
        {"walk_held_fb_late_100ps", [&](Case& c) { held_walk_offset_case(c, params, bands, -2e-6, true); }},
        {"walk_held_fb_late_1ns", [&](Case& c) { held_walk_offset_case(c, params, bands, -20e-6, true); }},
        {"walk_held_fb_late_1ns_falling", [&](Case& c) { held_walk_offset_case(c, params, bands, -20e-6, false); }},
        {"walk_held_fb_early_1ns_falling", [&](Case& c) { held_walk_offset_case(c, params, bands, 20e-6, false); }},
        {"walk_held_fb_late_100ps_falling", [&](Case& c) { held_walk_offset_case(c, params, bands, -2e-6, false); }},
        {"manual_band_walked_then_lost", [&](Case& c) { manual_walk_loss_case(c, params, bands); }},
        {"late_losses_recover", [&](Case& c) { late_losses_case(c, params, bands); }},
    };

    // Cases that fail for a known reason, each with its row in the pending list. Their failed
    // checks are counted apart, so that a planted fault still shows in failures. A listed case
    // that passes is a failure of its own, so that the list cannot outlive its misses.
    const std::vector<std::string> listed = {
        "walk_held_fb_late_1ns_falling",
        "walk_held_fb_late_100ps_falling",
        "selftest_slow_0.5pct",
    };

    for (const auto& name : only) {
        const bool known = std::any_of(entries.begin(), entries.end(), [&](const Entry& entry) { return entry.name == name; });
        if (!known) {
            std::fprintf(stderr, "no case %s\n", name.c_str());
            return 2;
        }
    }

    int failures = 0, cases = 0, misses = 0;
    for (const auto& entry : entries) {
        if (!only.empty() && std::find(only.begin(), only.end(), entry.name) == only.end()) continue;
        Case c;
        c.name = entry.name;
        const std::clock_t started = std::clock();
        try {
            entry.run(c);
        } catch (const std::exception& error) {
            c.check(false, std::string("exception: ") + error.what());
        }
        ++cases;
        const bool is_listed = std::find(listed.begin(), listed.end(), c.name) != listed.end();
        const char* verdict = c.failures ? "FAIL" : "pass";
        if (is_listed && c.failures) {
            misses += c.failures;
            verdict = "listed miss";
        } else if (is_listed) {
            ++failures;
            verdict = "FAIL (listed as a miss, but passed)";
        } else {
            failures += c.failures;
        }
        const double cpu = double(std::clock() - started) / CLOCKS_PER_SEC;
        std::printf("case %s: %s (%.1f s CPU)\n", c.name.c_str(), verdict, cpu);
        for (const auto& text : c.notes) std::printf("    %s\n", text.c_str());
        std::fflush(stdout);
    }

    std::printf("listed_misses = %d\n", misses);
    std::printf("failures = %d\n", failures);
    std::printf("cases = %d\n", cases);
    return 0;
}
