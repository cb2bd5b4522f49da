// The two Verilated builds behind one interface
#include <memory>

#include "Vctrl_faster.h"
#include "Vctrl_faster___024root.h"
#include "Vctrl_slower.h"
#include "Vctrl_slower___024root.h"
#include "logic_controller.hpp"
#include "verilated.h"

namespace logic_bench {

namespace {

VerilatedContext& context() {
    static VerilatedContext shared;
    return shared;
}

template <class Model>
class VerilatedRtl : public Rtl {
public:
    VerilatedRtl() : model_(&context()) {}
    ~VerilatedRtl() override { model_.final(); }

    Outputs eval(const Pins& pins) override {
        model_.ref_clk = pins.ref_clk;
        model_.fb_clk = pins.fb_clk;
        model_.rst_n = pins.rst_n;
        model_.enable = pins.enable;
        model_.reg_addr = pins.reg_addr & 7;
        model_.reg_wdata = pins.reg_wdata & 0xffff;
        model_.reg_write = pins.reg_write;
        model_.vwin_hi = pins.vwin_hi;
        model_.vwin_lo = pins.vwin_lo;
        model_.vwin_far_hi = pins.vwin_far_hi;
        model_.vwin_far_lo = pins.vwin_far_lo;
        model_.eval();

        Outputs out;
        out.reg_rdata = model_.reg_rdata;
        out.bias_en = model_.bias_en;
        out.vco_en = model_.vco_en;
        out.pump_en = model_.pump_en;
        out.hold = model_.hold;
        out.band = model_.band;
        out.div_rst_n = model_.div_rst_n;
        out.out_en = model_.out_en;
        out.track_en = model_.track_en;
        out.lock = model_.lock;
        out.cal_fail = model_.cal_fail;
        out.bist_done = model_.bist_done;
        out.bist_pass = model_.bist_pass;
        return out;
    }

    int search_step() const override { return model_.rootp->domainclock_ctrl__DOT__search_step; }
    void set_search_step(int step) override { model_.rootp->domainclock_ctrl__DOT__search_step = step & 7; }
    void set_trial_phase(int phase) override { model_.rootp->domainclock_ctrl__DOT__trial_phase = phase & 3; }

private:
    Model model_;
};

}  // namespace

std::unique_ptr<Rtl> make_rtl(TieRule rule) {
    if (rule == TieRule::faster) return std::make_unique<VerilatedRtl<Vctrl_faster>>();
    return std::make_unique<VerilatedRtl<Vctrl_slower>>();
}

}  // namespace logic_bench
