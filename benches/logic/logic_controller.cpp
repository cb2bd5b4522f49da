#include "logic_controller.hpp"

#include <sstream>

namespace logic_bench {

LogicController::LogicController(TieRule rule, std::uint32_t seed, double aperture_s, bool reset_held)
    : rtl_(make_rtl(rule)), random_(seed), aperture_(aperture_s) {
    // Reset asserted, then released before the first clock edge unless held
    pins_.rst_n = false;
    outputs_ = rtl_->eval(pins_);
    if (reset_held) return;
    pins_.rst_n = true;
    outputs_ = rtl_->eval(pins_);
}

domainclock::Controls LogicController::controls() const {
    domainclock::Controls controls;
    controls.bias_en = outputs_.bias_en;
    controls.vco_en = outputs_.vco_en;
    controls.pump_en = outputs_.pump_en;
    controls.hold = outputs_.hold;
    controls.div_rst_n = outputs_.div_rst_n;
    controls.track_en = outputs_.track_en;
    controls.band = outputs_.band;
    return controls;
}

int LogicController::read(int address) {
    pins_.reg_addr = address;
    outputs_ = rtl_->eval(pins_);
    return outputs_.reg_rdata;
}

void LogicController::set_enable(bool enable) {
    const Outputs before = outputs_;
    pins_.enable = enable;
    outputs_ = rtl_->eval(pins_);
    check_rules(last_time_, before);
    if (probe) probe(last_time_, outputs_);
}

void LogicController::set_rst_n(bool level) {
    const Outputs before = outputs_;
    pins_.rst_n = level;
    outputs_ = rtl_->eval(pins_);
    check_rules(last_time_, before);
    if (probe) probe(last_time_, outputs_);
}

void LogicController::edge(const domainclock::ClockEdge& levels) {
    last_time_ = levels.time;
    pins_.vwin_hi = levels.vwin_hi;
    pins_.vwin_lo = levels.vwin_lo;
    pins_.vwin_far_hi = levels.vwin_far_hi;
    pins_.vwin_far_lo = levels.vwin_far_lo;

    Change change{levels.time, false, false};
    if (levels.ref_clk != seen_ref_) {
        change = {levels.time, true, levels.ref_clk};
    } else if (levels.fb_clk != seen_fb_) {
        change = {levels.time, false, levels.fb_clk};
    } else {
        return;
    }
    seen_ref_ = levels.ref_clk;
    seen_fb_ = levels.fb_clk;

    if (pending_) {
        const Change waiting = *pending_;
        pending_.reset();
        if (change.level && change.reference != waiting.reference && change.time - waiting.time <= aperture_) {
            ++coincident_;
            if (random_() & 1) {
                apply(change);
                apply(waiting);
            } else {
                apply(waiting);
                apply(change);
            }
            return;
        }
        apply(waiting);
    }

    if (change.level) {
        pending_ = change;
    } else {
        apply(change);
    }
}

void LogicController::apply(const Change& change) {
    const Outputs before = outputs_;
    bool wrote = false;

    if (change.reference) {
        pins_.ref_clk = change.level;
        if (change.level && !writes_.empty()) {
            pins_.reg_write = true;
            pins_.reg_addr = writes_.front().first;
            pins_.reg_wdata = writes_.front().second;
            writes_.pop_front();
            wrote = true;
        }
    } else {
        pins_.fb_clk = change.level;
    }
    outputs_ = rtl_->eval(pins_);
    if (wrote) {
        pins_.reg_write = false;
        outputs_ = rtl_->eval(pins_);
    }

    if (change.level) {
        if (change.reference) {
            fb_since_ref_ = 0;
        } else {
            ++fb_since_ref_;
        }
    }

    check_rules(change.time, before);
    if (probe) probe(change.time, outputs_);
}

// Rules that hold in every case
void LogicController::check_rules(double time, const Outputs& before) {
    const Outputs& out = outputs_;
    if (before.div_rst_n && !out.div_rst_n && before.out_en) violation(time, "divider reset while out_en was high");
    if (out.out_en && !out.lock) violation(time, "out_en high without lock");
    if (out.lock && !out.out_en) violation(time, "lock high with out_en low");
    if (out.bist_pass && !out.out_en) violation(time, "bist_pass high with out_en low");
    if (out.pump_en && out.hold) violation(time, "pump_en and hold both high");
    if (out.pump_en && !out.div_rst_n) violation(time, "pump_en high with the divider in reset");
    if (out.track_en && !out.lock) violation(time, "track_en high without lock");

    // Power-down order: outdrv's gate needs live clk1g6 edges after out_en falls, so the
    // oscillator and bias must outlast it by at least 8 clk1g6 periods (5 ns).
    if (before.out_en && !out.out_en) out_en_fell_ = time;
    const bool oscillator_fell = (before.vco_en && !out.vco_en) || (before.bias_en && !out.bias_en);
    if (oscillator_fell && (before.out_en || out.out_en)) {
        violation(time, "vco_en or bias_en fell while out_en was high");
    } else if (oscillator_fell && out_en_fell_ >= 0 && time - out_en_fell_ < 5e-9) {
        violation(time, "vco_en or bias_en fell " + std::to_string((time - out_en_fell_) * 1e9) + " ns after out_en");
    }
}

void LogicController::violation(double time, const std::string& what) {
    if (violations_++ == 0) {
        std::ostringstream text;
        text << what << " at " << time * 1e6 << " us";
        first_violation_ = text.str();
    }
}

}  // namespace logic_bench
