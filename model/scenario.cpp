#include "scenario.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace domainclock {

namespace {

constexpr double us = 1e-6;

// Loop and logic together, watched at every ref_clk rising edge
class Pll {
public:
    Pll(const Params& params, const BandTable& bands, const ScenarioOptions& scenario)
        : period_(1 / params.fref_hz), loop_(params, bands, logic_, options(scenario)) {
        loop_.on_ref_rise = [this](double t) { ref_edge(t); };
        loop_.on_fb_rise = [this](double t) { fb_edge(t); };
    }

    Loop& loop() { return loop_; }
    Logic& logic() { return logic_; }

    void start() {
        logic_.set_rst_n(false);
        logic_.set_enable(false);
        loop_.refresh_controls();
        run_for(50e-9);
        logic_.set_rst_n(true);
        loop_.refresh_controls();
        run_for(50e-9);
        enabled_at_ = loop_.time();
        logic_.set_enable(true);
        loop_.refresh_controls();
    }

    void run_for(double seconds) { loop_.run_until(loop_.time() + seconds); }

    void write(int address, unsigned data) {
        logic_.write(address, data);
        while (logic_.write_pending()) run_for(0.5 * period_);
    }

    // Runs until lock has held for a while; false when it never came
    bool wait_for_lock(double limit_s) {
        const double end = loop_.time() + limit_s;
        while (loop_.time() < end) {
            run_for(0.1 * us);
            if (logic_.outputs().cal_fail) return false;
            if (logic_.outputs().lock && loop_.time() - lock_rise_ > 2 * us) return true;
        }
        return logic_.outputs().lock;
    }

    double enabled_at() const { return enabled_at_; }
    double lock_rise() const { return lock_rise_; }
    int lock_falls() const { return lock_falls_; }
    int band_changes_in_lock() const { return band_changes_in_lock_; }
    int fail_flags() const { return fail_flags_; }
    double first_fail() const { return first_fail_; }
    double first_lock_fall() const { return first_lock_fall_; }

    void clear_events() {
        lock_falls_ = band_changes_in_lock_ = fail_flags_ = 0;
        first_fail_ = first_lock_fall_ = -1;
    }

    // Phase error of fb_clk against the nearest ref_clk edge of the grid
    double mean_error(int count) const {
        if (errors_.empty()) return 0;
        const int n = std::min<int>(count, errors_.size());
        double sum = 0;
        for (int i = 0; i < n; ++i) sum += errors_[errors_.size() - 1 - i];
        return sum / n;
    }
    void track_errors(bool on, double reference) {
        tracking_ = on;
        reference_error_ = reference;
        worst_hit_ = 0;
    }
    double worst_hit() const { return worst_hit_; }

private:
    static LoopOptions options(const ScenarioOptions& scenario) {
        LoopOptions o;
        o.temp_c = scenario.temp_c;
        o.aperture_s = scenario.aperture_ps * 1e-12;
        o.seed = scenario.seed;
        o.vwin_hi_v = scenario.vwin_hi_v;
        o.vwin_lo_v = scenario.vwin_lo_v;
        o.vwin_far_hi_v = scenario.vwin_far_hi_v;
        o.vwin_far_lo_v = scenario.vwin_far_lo_v;
        return o;
    }

    void ref_edge(double t) {
        const auto out = logic_.outputs();
        if (out.lock && !lock_) lock_rise_ = t;
        if (!out.lock && lock_) {
            ++lock_falls_;
            if (first_lock_fall_ < 0) first_lock_fall_ = t;
        }
        lock_ = out.lock;

        const int band = loop_.controls().band;
        if (band != band_ && out.lock) ++band_changes_in_lock_;
        band_ = band;

        const bool fail = out.bist_done && !out.bist_pass;
        if (fail && !fail_) {
            ++fail_flags_;
            if (first_fail_ < 0) first_fail_ = t;
        }
        fail_ = fail;
    }

    void fb_edge(double t) {
        const double first = LoopOptions{}.first_ref_edge_s;
        const double error = t - (first + std::round((t - first) / period_) * period_);
        errors_.push_back(error);
        if (errors_.size() > 4096) errors_.erase(errors_.begin(), errors_.begin() + 2048);
        if (tracking_) worst_hit_ = std::max(worst_hit_, std::fabs(error - reference_error_));
    }

    double period_;
    Logic logic_;
    Loop loop_;

    double enabled_at_ = 0;
    bool lock_ = false, fail_ = false;
    int band_ = -1;
    double lock_rise_ = 0;
    int lock_falls_ = 0, band_changes_in_lock_ = 0, fail_flags_ = 0;
    double first_fail_ = -1, first_lock_fall_ = -1;

    std::vector<double> errors_;
    bool tracking_ = false;
    double reference_error_ = 0, worst_hit_ = 0;
};

}  // namespace

ScenarioResult run_scenario(const Params& params, const BandTable& bands, const ScenarioOptions& options) {
    const auto& name = options.name;
    if (name != "lock" && name != "selftest" && name != "quiet" && name != "ramp")
        throw std::invalid_argument("unknown scenario '" + name + "'");
    if (bands.bands() != 64) throw std::invalid_argument("the band table must hold 64 bands");
    if (name == "ramp" && bands.temperatures().size() != 2)
        throw std::invalid_argument("a ramp needs the band table at two temperatures");

    ScenarioResult result;
    Pll pll(params, bands, options);

    // Cold start and calibration
    pll.start();
    result.locked = pll.wait_for_lock(options.lock_limit_us * us);
    const auto out = pll.logic().outputs();
    result.cal_fail = out.cal_fail;
    result.band = pll.loop().controls().band;
    if (!result.locked) {
        result.end_temp_c = pll.loop().temperature();
        return result;
    }

    // Lock must then hold with lol_seen low
    pll.run_for(20 * us);
    result.locked = pll.logic().outputs().lock && !(pll.logic().read(reg_status) & status_bit::lol_seen) &&
                    pll.lock_falls() == 0;
    result.lock_time_us = (pll.lock_rise() - pll.enabled_at()) / us;
    result.settled_error_ps = pll.mean_error(256) * 1e12;
    result.band = pll.loop().controls().band;
    if (!result.locked) return result;

    const unsigned ctrl = pll.logic().read(reg_ctrl) & ~(ctrl_bit::recal | ctrl_bit::bist_start);

    if (name == "selftest") {
        // The self-test's own pass from the lock is finished first
        pll.run_for(10 * us);
        pll.clear_events();
        auto fault = [&] {
            pll.loop().pin_vctrl(pll.loop().vctrl());
            pll.loop().scale_frequency(1 + options.offset_pct / 100);
        };
        double fault_at;
        if (options.fault_delay_us < 0) {
            fault();
            fault_at = pll.loop().time();
            pll.write(reg_ctrl, ctrl | ctrl_bit::bist_start);
        } else {
            pll.write(reg_ctrl, ctrl | ctrl_bit::bist_repeat | ctrl_bit::bist_start);
            pll.run_for(options.fault_delay_us * us);
            fault();
            fault_at = pll.loop().time();
        }
        pll.clear_events();
        pll.run_for(50 * us);
        // The switch sees the clock flagged when a window fails or lock drops, whichever comes first.
        // LOST clears bist_done and bist_pass, so a window cut by the loss never reports, and the
        // window's own detection is given apart.
        if (pll.first_lock_fall() >= 0) {
            result.lock_dropped = true;
            result.lock_drop_us = (pll.first_lock_fall() - fault_at) / us;
        }
        const double window = pll.first_fail();
        const double lock = pll.first_lock_fall();
        if (window >= 0) {
            result.selftest_window_detected = true;
            result.selftest_window_us = (window - fault_at) / us;
        }
        if (window >= 0 || lock >= 0) {
            result.selftest_detected = true;
            result.selftest_by_window = window >= 0 && (lock < 0 || window <= lock);
            result.selftest_detect_us = ((result.selftest_by_window ? window : lock) - fault_at) / us;
        }
    } else if (name == "quiet") {
        pll.write(reg_ctrl, ctrl | ctrl_bit::bist_repeat | ctrl_bit::bist_start);
        pll.clear_events();
        pll.run_for(options.quiet_us * us);
        result.selftest_false_flags = pll.fail_flags() + pll.lock_falls();
        result.track_losses = pll.lock_falls();
    } else if (name == "ramp") {
        // Output period from clk1g6 edges
        double last_edge = -1, last_period = -1, worst = 0, worst_pct = 0;
        pll.loop().on_output_rise = [&](double t) {
            if (last_edge > 0) {
                const double period = t - last_edge;
                if (last_period > 0 && pll.logic().outputs().out_en) {
                    const double change = std::fabs(period - last_period);
                    if (change > worst) {
                        worst = change;
                        worst_pct = 100 * change / last_period;
                    }
                }
                last_period = period;
            }
            last_edge = t;
        };
        pll.clear_events();
        pll.track_errors(true, pll.mean_error(256));

        const double step = 1 * us;
        const int steps = static_cast<int>(std::ceil(options.ramp_us * us / step));
        for (int i = 1; i <= steps; ++i) {
            pll.loop().set_temperature(options.temp_c + (options.ramp_to_c - options.temp_c) * i / steps);
            pll.run_for(step);
        }
        pll.run_for(20 * us);

        result.track_losses = pll.lock_falls();
        result.walks = pll.band_changes_in_lock();
        result.track_limit = pll.logic().read(reg_status) & status_bit::track_limit;
        result.worst_phase_hit_ps = pll.worst_hit() * 1e12;
        result.worst_period_change_ps = worst * 1e12;
        result.worst_period_change_pct = worst_pct;
        result.band = pll.loop().controls().band;
    }
    result.end_temp_c = pll.loop().temperature();
    return result;
}

}  // namespace domainclock
