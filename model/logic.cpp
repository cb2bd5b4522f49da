#include "logic.hpp"

#include <stdexcept>

#include "Vdomainclock_ctrl.h"
#include "verilated.h"

namespace domainclock {

struct Logic::Model {
    VerilatedContext context;
    Vdomainclock_ctrl top{&context};
    std::deque<std::pair<int, unsigned>> writes;
    bool writing = false;
};

Logic::Logic() : model_(std::make_unique<Model>()) {
    auto& top = model_->top;
    top.ref_clk = 0;
    top.fb_clk = 0;
    top.rst_n = 0;
    top.enable = 0;
    top.reg_addr = 0;
    top.reg_wdata = 0;
    top.reg_write = 0;
    top.vwin_hi = 0;
    top.vwin_lo = 0;
    top.vwin_far_hi = 0;
    top.vwin_far_lo = 0;
    top.eval();
}

Logic::~Logic() { model_->top.final(); }

void Logic::edge(const ClockEdge& levels) {
    auto& top = model_->top;
    const bool ref_rise = levels.ref_clk && !top.ref_clk;
    top.ref_clk = levels.ref_clk;
    top.fb_clk = levels.fb_clk;
    top.vwin_hi = levels.vwin_hi;
    top.vwin_lo = levels.vwin_lo;
    top.vwin_far_hi = levels.vwin_far_hi;
    top.vwin_far_lo = levels.vwin_far_lo;
    top.eval();

    if (ref_rise) {
        // The strobe was taken by this edge
        if (model_->writing) {
            top.reg_write = 0;
            model_->writing = false;
        }
        if (!model_->writes.empty()) {
            const auto [address, data] = model_->writes.front();
            model_->writes.pop_front();
            top.reg_addr = address;
            top.reg_wdata = data;
            top.reg_write = 1;
            model_->writing = true;
        }
        top.eval();
    }
}

Controls Logic::controls() const {
    const auto& top = model_->top;
    Controls controls;
    controls.bias_en = top.bias_en;
    controls.vco_en = top.vco_en;
    controls.pump_en = top.pump_en;
    controls.hold = top.hold;
    controls.div_rst_n = top.div_rst_n;
    controls.track_en = top.track_en;
    controls.band = top.band;
    return controls;
}

void Logic::set_rst_n(bool level) {
    model_->top.rst_n = level;
    model_->top.eval();
}

void Logic::set_enable(bool level) {
    model_->top.enable = level;
    model_->top.eval();
}

void Logic::write(int address, unsigned data) {
    if (address < 0 || address > 7 || data > 0xffff) throw std::invalid_argument("register write out of range");
    model_->writes.push_back({address, data});
}

bool Logic::write_pending() const { return model_->writing || !model_->writes.empty(); }

unsigned Logic::read(int address) {
    if (address < 0 || address > 7) throw std::invalid_argument("register address out of range");

    // reg_rdata is combinational, so a pending write's address is put back at once
    auto& top = model_->top;
    const auto kept = top.reg_addr;
    top.reg_addr = address;
    top.eval();
    const unsigned data = top.reg_rdata;
    top.reg_addr = kept;
    top.eval();
    return data;
}

LogicOutputs Logic::outputs() const {
    const auto& top = model_->top;
    return {static_cast<bool>(top.lock), static_cast<bool>(top.out_en), static_cast<bool>(top.cal_fail),
            static_cast<bool>(top.bist_done), static_cast<bool>(top.bist_pass)};
}

}  // namespace domainclock
