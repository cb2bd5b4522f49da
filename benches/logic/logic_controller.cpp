#include "logic_controller.hpp"

#include <sstream>

namespace logic_bench {

LogicController::LogicController(TieRule rule, std::uint32_t seed, double aperture_s)
    : rtl_(make_rtl(rule)), random_(seed), aperture_(aperture_s) {
    // Reset asserted, then released before the first clock edge
    pins_.rst_n = false;
    outputs_ = rtl_->eval(pins_);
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

void LogicController::edge(const domainclock::ClockEdge& levels) {
    pins_.vwin_hi = levels.vwin_hi;
    pins_.vwin_lo = levels.vwin_lo;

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

    // Rules that hold in every case
    if (before.div_rst_n && !outputs_.div_rst_n && before.out_en) {
        violation(change.time, "divider reset while out_en was high");
    }
    if (outputs_.out_en && !outputs_.lock) violation(change.time, "out_en high without lock");
    if (outputs_.pump_en && outputs_.hold) violation(change.time, "pump_en and hold both high");
    if (outputs_.track_en && !outputs_.lock) violation(change.time, "track_en high without lock");

    if (probe) probe(change.time, outputs_);
}

void LogicController::violation(double time, const std::string& what) {
    if (violations_++ == 0) {
        std::ostringstream text;
        text << what << " at " << time * 1e6 << " us";
        first_violation_ = text.str();
    }
}

}  // namespace logic_bench
