// Verilated domainclock_ctrl as the loop model's controller
#pragma once

#include <cstdint>
#include <deque>
#include <functional>
#include <memory>
#include <optional>
#include <random>
#include <string>
#include <utility>

#include "loop.hpp"

namespace logic_bench {

struct Pins {
    bool ref_clk = false;
    bool fb_clk = false;
    bool rst_n = false;
    bool enable = false;
    bool reg_write = false;
    bool vwin_hi = false;
    bool vwin_lo = false;
    bool vwin_far_hi = false;
    bool vwin_far_lo = false;
    int reg_addr = 0;
    int reg_wdata = 0;
};

struct Outputs {
    int reg_rdata = 0;
    bool bias_en = false;
    bool vco_en = false;
    bool pump_en = false;
    bool hold = false;
    int band = 0;
    bool div_rst_n = false;
    bool out_en = false;
    bool track_en = false;
    bool lock = false;
    bool cal_fail = false;
    bool bist_done = false;
    bool bist_pass = false;
};

// One Verilated build of the RTL
class Rtl {
public:
    virtual ~Rtl() = default;
    virtual Outputs eval(const Pins& pins) = 0;

    // Search state, written only to inject faults
    virtual int search_step() const = 0;
    virtual void set_search_step(int step) = 0;
    virtual void set_trial_phase(int phase) = 0;
};

// Builds with the search's ties going to the slower or the faster band
enum class TieRule { slower, faster };
std::unique_ptr<Rtl> make_rtl(TieRule rule);

enum Register { CTRL = 0, STATUS = 1, BAND = 2, BIST_WINDOW = 3, BIST_TOL = 4, BIST_ERROR = 5, LOCK_WINDOW = 6, TRACK = 7 };

enum Status {
    status_lock = 1 << 0,
    status_cal_done = 1 << 1,
    status_cal_fail = 1 << 2,
    status_bist_done = 1 << 3,
    status_bist_pass = 1 << 4,
    status_lol_seen = 1 << 5,
    status_ref_lost = 1 << 6,
    status_track_limit = 1 << 7,
    status_walk_request = 1 << 8,
    status_out_en = 1 << 9,
};

// Rising edges of the two clocks that fall within the aperture are handed to the RTL in random
// order, as a real flop would resolve them either way. To do that a rising edge waits for the next
// clock event before it is applied, which delays the RTL's answer by at most one event.
class LogicController : public domainclock::Controller {
public:
    // With reset_held, rst_n stays low from power-up until set_rst_n(true)
    LogicController(TieRule rule, std::uint32_t seed, double aperture_s = 50e-12, bool reset_held = false);

    void edge(const domainclock::ClockEdge& levels) override;
    domainclock::Controls controls() const override;

    // enable and rst_n are asynchronous, so the RTL sees them at once
    void set_enable(bool enable);
    void set_rst_n(bool level);
    void write(int address, int data) { writes_.push_back({address, data}); }
    bool writes_pending() const { return !writes_.empty(); }
    int read(int address);
    const Outputs& outputs() const { return outputs_; }
    const Pins& pins() const { return pins_; }
    Rtl& rtl() { return *rtl_; }

    // Called after every edge the RTL sees
    std::function<void(double, const Outputs&)> probe;

    // fb_clk rising edges since the last ref_clk rising edge
    int fb_since_ref() const { return fb_since_ref_; }
    long long coincident_edges() const { return coincident_; }
    int rule_violations() const { return violations_; }
    const std::string& first_violation() const { return first_violation_; }

private:
    struct Change {
        double time;
        bool reference;
        bool level;
    };

    void apply(const Change& change);
    void check_rules(double time, const Outputs& before);
    void violation(double time, const std::string& what);

    std::unique_ptr<Rtl> rtl_;
    Pins pins_;
    Outputs outputs_;
    std::deque<std::pair<int, int>> writes_;
    std::optional<Change> pending_;
    std::mt19937 random_;
    double aperture_;
    bool seen_ref_ = false;
    bool seen_fb_ = false;
    int fb_since_ref_ = 0;
    double last_time_ = 0;
    double out_en_fell_ = -1;
    long long coincident_ = 0;
    int violations_ = 0;
    std::string first_violation_;
};

}  // namespace logic_bench
