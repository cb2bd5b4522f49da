// Event-driven loop: PFD, pump, filter, oscillator and dividers around a controller
#pragma once

#include <cmath>
#include <deque>
#include <functional>
#include <optional>
#include <random>

#include "filter.hpp"
#include "oscillator.hpp"
#include "params.hpp"

namespace domainclock {

// What the logic drives into the analog blocks
struct Controls {
    bool bias_en = true;
    bool vco_en = true;
    bool pump_en = true;
    bool hold = false;
    bool div_rst_n = true;
    bool track_en = false;
    int band = 0;
};

// Levels the logic sees at every clock edge
struct ClockEdge {
    double time;
    bool ref_clk;
    bool fb_clk;
    bool vwin_hi;
    bool vwin_lo;
    bool vwin_far_hi = false;
    bool vwin_far_lo = false;
};

class Controller {
public:
    virtual ~Controller() = default;
    virtual void edge(const ClockEdge& levels) = 0;
    virtual Controls controls() const = 0;
};

// Constant controls, for the analog loop alone
class FixedControls : public Controller {
public:
    explicit FixedControls(Controls controls = {}) : controls_(controls) {}
    void edge(const ClockEdge&) override {}
    Controls controls() const override { return controls_; }
    void set(const Controls& controls) { controls_ = controls; }

private:
    Controls controls_;
};

struct LoopOptions {
    double hold_ohm = 10e3;         // 20 kohm to each rail
    double vwin_offset_v = 0.3;     // window comparator thresholds around vdd/2
    double vwin_hi_v = NAN;         // unless these give them
    double vwin_lo_v = NAN;
    double vwin_far_offset_v = 0.42;  // outer pair, the same way
    double vwin_far_hi_v = NAN;
    double vwin_far_lo_v = NAN;
    double first_ref_edge_s = 10e-9;
    double temp_c = 27;
    // ref_clk and fb_clk rising edges closer than this reach the controller in random order
    double aperture_s = 0;
    unsigned seed = 1;
    // A run stops with an error past this many events, because a run that stalls at one instant
    // would otherwise spin until the bench's time limit. The longest runs the model bench makes,
    // the 1 ms temperature ramps with their clk1g6 edges, take 2.2 million, and the default 2 ms
    // ramp 4.3 million.
    long long event_limit = 10000000;
};

class Loop {
public:
    Loop(const Params& params, const BandTable& bands, Controller& controller, LoopOptions options = {});

    // Start state
    void set_filter(double vctrl, double plate, double wells);
    void set_next_fb_rise(double time);  // divider running, oscillator phase placed accordingly

    void run_until(double time);

    // Takes the controller's outputs now, after an asynchronous input changed
    void refresh_controls() { apply_controls(); }

    // Forcing
    void stop_reference(bool stopped);
    void remove_feedback(bool removed);
    void pin_vctrl(std::optional<double> voltage);  // C1's plate and the wells too
    void scale_frequency(double factor);
    void set_temperature(double temp_c);

    // Observation
    double time() const { return now_; }
    double vctrl() const { return state_.vctrl; }
    double plate() const { return state_.plate; }
    double wells() const { return state_.wells; }
    double temperature() const { return temp_c_; }
    double oscillator_frequency() const;
    const Controls& controls() const { return controls_; }
    bool ref_clk() const { return ref_level_; }
    bool fb_clk() const { return fb_level_; }
    long long fb_rises() const { return fb_rises_; }
    long long events() const { return events_; }

    std::function<void(double)> on_ref_rise;
    std::function<void(double)> on_fb_rise;
    // Oscillator edges are clk1g6 rising edges (every second core cycle), reported only when set
    std::function<void(double)> on_output_rise;

private:
    enum class Event { none, ref, pfd_reset, fb, divider, end };
    // A pump source pushing vctrl against an edge of the window
    enum class Source { off, holding, full };

    FilterSegment filter_segment(double& next, Event& kind);
    FilterSegment edge_segment(int side, double current, double hold, double& next, Event& kind);
    double ref_edge_time(long long edge) const { return options_.first_ref_edge_s + 0.5 * edge / p_.fref_hz; }
    double half_count() const { return 0.5 * p_.n_div; }  // core cycles per fb_clk half period
    const TuningCurve& tuning() const;
    void clock_controller();
    void drop_queued_fb();
    bool coin() { return std::bernoulli_distribution(0.5)(random_); }
    void divider_edge();
    void apply_controls();

    Params p_;
    BandTable bands_;
    Controller& controller_;
    LoopOptions options_;
    Filter filter_;

    double now_ = 0;
    FilterState state_;
    std::optional<double> pinned_;
    double scale_ = 1;
    double temp_c_;
    Controls controls_;
    long long events_ = 0;

    // Pump at the window's edges: where the interval ends on an edge vctrl is set exactly to it,
    // and where a source stops holding vctrl there the next interval takes its new state
    double snap_at_ = -1, snap_v_ = 0;
    double release_at_ = -1;
    Source release_to_ = Source::off;
    std::optional<Source> release_;

    // Tuning curve of the band and temperature in use
    mutable TuningCurve curve_;
    mutable int curve_band_ = -1;
    mutable double curve_temp_c_ = NAN;
    int knot_piece_ = -1;  // piece to take after a knot, whatever rounding says

    // Reference
    bool ref_stopped_ = false;
    bool ref_level_ = false;
    double next_ref_ = 0;
    long long ref_edges_ = 0;  // edges of the grid passed, counting both halves

    // PFD
    bool up_ = false, dn_ = false;
    double reset_at_ = -1;

    // Oscillator phase in core cycles, and the dividers
    double phase_ = 0;
    double next_output_ = 0;       // next clk1g6 rising edge, in core cycles
    bool div_running_ = true;
    double divider_target_ = 0;    // core cycles of the next div16 output transition
    bool divider_level_ = true;    // level it goes to
    std::deque<std::pair<double, bool>> fb_queue_;
    bool fb_level_ = false;
    bool fb_removed_ = false;
    long long fb_rises_ = 0;

    // Levels as the controller has seen them, which can run ahead inside the aperture
    std::mt19937 random_;
    bool seen_ref_ = false, seen_fb_ = false;
    bool ref_early_ = false, fb_early_ = false;
};

}  // namespace domainclock
