// The Verilated domainclock_ctrl as the loop's controller
#pragma once

#include <deque>
#include <memory>

#include "loop.hpp"

namespace domainclock {

enum Register : int {
    reg_ctrl = 0,
    reg_status = 1,
    reg_band = 2,
    reg_bist_window = 3,
    reg_bist_tol = 4,
    reg_bist_error = 5,
    reg_lock_window = 6,
    reg_track = 7,
};

namespace ctrl_bit {
constexpr unsigned recal = 1u << 0, bist_start = 1u << 1, manual_band = 1u << 2, auto_recal = 1u << 3,
                   bist_repeat = 1u << 4, track_en = 1u << 5, track_hold = 1u << 6;
}

namespace status_bit {
constexpr unsigned lock = 1u << 0, cal_done = 1u << 1, cal_fail = 1u << 2, bist_done = 1u << 3, bist_pass = 1u << 4,
                   lol_seen = 1u << 5, ref_lost = 1u << 6, track_limit = 1u << 7, walk_request = 1u << 8;
}

struct LogicOutputs {
    bool lock;
    bool out_en;
    bool cal_fail;
    bool bist_done;
    bool bist_pass;
};

class Logic : public Controller {
public:
    Logic();
    ~Logic() override;

    void edge(const ClockEdge& levels) override;
    Controls controls() const override;

    // Asynchronous inputs; call Loop::refresh_controls() after them
    void set_rst_n(bool level);
    void set_enable(bool level);

    // A write is presented after a ref_clk rising edge and taken by the next one
    void write(int address, unsigned data);
    bool write_pending() const;
    unsigned read(int address);

    LogicOutputs outputs() const;

private:
    struct Model;
    std::unique_ptr<Model> model_;
};

}  // namespace domainclock
