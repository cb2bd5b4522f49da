#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace domainclock {

namespace {

constexpr double rebase_cycles = 1048576;  // even, so clk1g6 keeps its phase

}  // namespace

Loop::Loop(const Params& params, const BandTable& bands, Controller& controller, LoopOptions options)
    : p_(params),
      bands_(bands),
      controller_(controller),
      options_(options),
      filter_(params.r1_ohm, params.c1_f, params.c2_f, params.wells_r_ohm, params.wells_c_f),
      state_{params.vc0_v, params.vc0_v, params.vc0_v},
      temp_c_(options.temp_c),
      controls_(controller.controls()),
      random_(options.seed) {
    if (p_.n_div < 4 || std::fmod(p_.n_div, 2) != 0)
        throw std::invalid_argument("the divider chain needs an even n_div of 4 or more");
    next_ref_ = options_.first_ref_edge_s;
    div_running_ = controls_.div_rst_n;
    divider_target_ = half_count();
    divider_level_ = true;
}

void Loop::set_filter(double vctrl, double plate, double wells) { state_ = {vctrl, plate, wells}; }

void Loop::set_next_fb_rise(double time) {
    const double edge = time - p_.div_delay_s;
    if (edge < now_) throw std::invalid_argument("fb_clk edge must come after the divider delay");
    const double f = scale_ * tuning().frequency(pinned_ ? *pinned_ : state_.wells);
    drop_queued_fb();
    div_running_ = true;
    divider_target_ = phase_ + f * (edge - now_);
    divider_level_ = true;
}

void Loop::stop_reference(bool stopped) {
    if (ref_stopped_ && !stopped) {
        // Restart on the next edge of the original grid
        while (next_ref_ <= now_) {
            next_ref_ = ref_edge_time(++ref_edges_);
            ref_level_ = !ref_level_;
        }
    }
    if (stopped && ref_early_) {
        ref_early_ = false;
        seen_ref_ = ref_level_;
    }
    ref_stopped_ = stopped;
}

void Loop::remove_feedback(bool removed) {
    fb_removed_ = removed;
    if (removed) {
        drop_queued_fb();
        if (fb_level_) fb_queue_.push_back({now_ + p_.div_delay_s, false});
    }
}

void Loop::pin_vctrl(std::optional<double> voltage) {
    pinned_ = voltage;
    if (voltage) state_ = {*voltage, *voltage, *voltage};
}

void Loop::scale_frequency(double factor) { scale_ = factor; }

void Loop::set_temperature(double temp_c) { temp_c_ = temp_c; }

double Loop::oscillator_frequency() const {
    if (!(controls_.vco_en && controls_.bias_en)) return 0;
    return scale_ * tuning().frequency(state_.wells);
}

const TuningCurve& Loop::tuning() const {
    if (controls_.band != curve_band_ || temp_c_ != curve_temp_c_) {
        curve_ = bands_.curve(controls_.band, temp_c_);
        curve_band_ = controls_.band;
        curve_temp_c_ = temp_c_;
    }
    return curve_;
}

double Loop::pump_current() const {
    double current = p_.icp_leak_a;
    if (!(controls_.bias_en && controls_.pump_en)) return current;

    // Outside the window the pump's source on that side has no headroom left
    if (up_ && state_.vctrl < p_.vctrl_max_v) current += p_.icp_up_a;
    if (dn_ && state_.vctrl > p_.vctrl_min_v) current -= p_.icp_dn_a;
    return current;
}

void Loop::apply_controls() {
    const Controls next = controller_.controls();

    if (controls_.div_rst_n && !next.div_rst_n) {
        div_running_ = false;
        drop_queued_fb();
        if (fb_level_) fb_queue_.push_back({now_ + p_.div_delay_s, false});
    } else if (!controls_.div_rst_n && next.div_rst_n) {
        // Ripple count of n_div/4 clk1g6 edges from zero, then one more for the retiming flop
        const double first_output = 2 * std::floor(phase_ / 2) + 2;
        div_running_ = true;
        divider_target_ = first_output + half_count();
        divider_level_ = true;
    }
    controls_ = next;
}

void Loop::drop_queued_fb() {
    fb_queue_.clear();
    if (fb_early_) {
        fb_early_ = false;
        seen_fb_ = fb_level_;
    }
}

void Loop::clock_controller() {
    const double middle = 0.5 * p_.vdd_v;
    const double high = std::isnan(options_.vwin_hi_v) ? middle + options_.vwin_offset_v : options_.vwin_hi_v;
    const double low = std::isnan(options_.vwin_lo_v) ? middle - options_.vwin_offset_v : options_.vwin_lo_v;
    const double far_high = std::isnan(options_.vwin_far_hi_v) ? middle + options_.vwin_far_offset_v : options_.vwin_far_hi_v;
    const double far_low = std::isnan(options_.vwin_far_lo_v) ? middle - options_.vwin_far_offset_v : options_.vwin_far_lo_v;
    const bool tracking = controls_.track_en;
    const double v = state_.vctrl;
    controller_.edge({now_, seen_ref_, seen_fb_, tracking && v > high, tracking && v < low, tracking && v > far_high,
                      tracking && v < far_low});
    apply_controls();
}

void Loop::divider_edge() {
    if (!fb_removed_) fb_queue_.push_back({now_ + p_.div_delay_s, divider_level_});
    divider_target_ += half_count();
    divider_level_ = !divider_level_;
}

void Loop::run_until(double end) {
    while (now_ < end) {
        // Next scheduled event
        double next = end;
        Event kind = Event::end;
        if (!ref_stopped_ && next_ref_ < next) {
            next = next_ref_;
            kind = Event::ref;
        }
        if (reset_at_ >= 0 && reset_at_ < next) {
            next = reset_at_;
            kind = Event::pfd_reset;
        }
        if (!fb_queue_.empty() && fb_queue_.front().first < next) {
            next = fb_queue_.front().first;
            kind = Event::fb;
        }

        // Filter over the interval
        FilterSegment segment;
        if (pinned_) {
            segment.vctrl = ExpPoly(*pinned_);
            segment.plate = ExpPoly(*pinned_);
            segment.wells = ExpPoly(*pinned_);
        } else {
            const double hold = controls_.hold ? 1 / options_.hold_ohm : 0;
            double current = pump_current();
            segment = filter_.solve(state_, current, hold, 0.5 * p_.vdd_v);

            // A pulse into C2 alone can carry vctrl far out of the window before the next event,
            // so a source that pushes vctrl out stops where vctrl leaves the window. At the edge
            // of the window to within the time resolution, it is off for the whole interval.
            const bool pumping = controls_.bias_en && controls_.pump_en;
            for (const bool rising : {true, false}) {
                const bool pushing = pumping && (rising ? up_ && state_.vctrl < p_.vctrl_max_v
                                                        : dn_ && state_.vctrl > p_.vctrl_min_v);
                const double limit = rising ? p_.vctrl_max_v : p_.vctrl_min_v;
                auto outside = [&](double t) { return rising ? segment.vctrl(t) >= limit : segment.vctrl(t) <= limit; };
                if (!pushing || !outside(next - now_)) continue;
                double before = 0, after = next - now_;
                for (int i = 0; i < 80; ++i) {
                    const double middle = 0.5 * (before + after);
                    (outside(middle) ? after : before) = middle;
                }
                if (now_ + after > now_) {
                    next = now_ + after;
                    kind = Event::none;
                } else {
                    current -= rising ? p_.icp_up_a : -p_.icp_dn_a;
                    segment = filter_.solve(state_, current, hold, 0.5 * p_.vdd_v);
                }
            }
        }

        // Oscillator phase over the interval
        bool output_first = false;
        int pending_knot = -1;
        const bool running = controls_.vco_en && controls_.bias_en;
        ExpPoly frequency;
        if (running) {
            const auto& curve = tuning();
            int index = knot_piece_ >= 0 && knot_piece_ < curve.pieces() ? knot_piece_ : curve.piece_at(state_.wells);
            knot_piece_ = -1;

            // The varactors see the wells, not vctrl. A wells voltage that leaves its piece ends
            // the interval just past the knot
            if (!pinned_ && curve.pieces() > 1) {
                const int end_index = curve.piece_at(segment.wells(next - now_));
                if (end_index != index) {
                    const bool rising = end_index > index;
                    const int neighbour = index + (rising ? 1 : -1);
                    const double knot = rising ? curve.piece(index).hi : curve.piece(index).lo;
                    double before = 0, after = next - now_;
                    for (int i = 0; i < 80; ++i) {
                        const double middle = 0.5 * (before + after);
                        ((segment.wells(middle) >= knot) == rising ? after : before) = middle;
                    }
                    if (now_ + after > now_) {
                        next = now_ + after;
                        kind = Event::none;
                        pending_knot = neighbour;
                    } else {
                        // Already at the knot to within the time resolution
                        index = neighbour;
                    }
                }
            }

            const auto& piece = curve.piece(index);
            const ExpPoly u = segment.wells + ExpPoly(-piece.origin);
            frequency = ExpPoly(piece.c[3]);
            for (int k = 2; k >= 0; --k) frequency = frequency * u + ExpPoly(piece.c[k]);
            frequency = frequency * scale_;

            double target = INFINITY;
            if (div_running_) target = divider_target_;
            if (on_output_rise) {
                if (next_output_ <= phase_) next_output_ = 2 * std::floor(phase_ / 2) + 2;
                target = std::min(target, next_output_);
            }
            output_first = on_output_rise && target == next_output_;
            const double interval = next - now_;
            if (target < INFINITY && phase_ + frequency.integral(interval) >= target) {
                // Newton on the phase, kept inside its bracket
                double low = 0, high = interval;
                double tau = std::min(interval, std::max(0.0, (target - phase_) / frequency(0)));
                for (int i = 0; i < 100; ++i) {
                    const double error = phase_ + frequency.integral(tau) - target;
                    if (error >= 0)
                        high = tau;
                    else
                        low = tau;
                    const double newton = tau - error / frequency(tau);
                    if (std::fabs(newton - tau) < 1e-18) {
                        tau = std::clamp(newton, 0.0, interval);
                        break;
                    }
                    tau = newton > low && newton < high ? newton : 0.5 * (low + high);
                }
                next = now_ + tau;
                kind = Event::divider;
            }
        }

        if (kind == Event::none) knot_piece_ = pending_knot;

        // Advance
        const double dt = next - now_;
        if (dt > 0) {
            state_ = Filter::at(segment, dt);
            if (running) phase_ += frequency.integral(dt);
        }
        now_ = next;

        switch (kind) {
        case Event::end:
        case Event::none:
            break;
        case Event::ref:
            ref_level_ = !ref_level_;
            next_ref_ = ref_edge_time(++ref_edges_);
            if (ref_level_) {
                if (reset_at_ < 0) {
                    up_ = true;
                    if (dn_) reset_at_ = now_ + p_.pfd_reset_s;
                }
                if (on_ref_rise) on_ref_rise(now_);
                if (ref_early_) {
                    ref_early_ = false;
                    break;
                }
                const bool fb_close = !fb_queue_.empty() && fb_queue_.front().second && !fb_level_ &&
                                      fb_queue_.front().first - now_ <= options_.aperture_s;
                if (fb_close && coin()) {
                    seen_fb_ = fb_early_ = true;
                    clock_controller();
                }
            }
            seen_ref_ = ref_level_;
            clock_controller();
            break;
        case Event::pfd_reset:
            up_ = dn_ = false;
            reset_at_ = -1;
            break;
        case Event::fb: {
            const bool level = fb_queue_.front().second;
            fb_queue_.pop_front();
            if (level == fb_level_) break;
            fb_level_ = level;
            if (level) {
                ++fb_rises_;
                if (reset_at_ < 0) {
                    dn_ = true;
                    if (up_) reset_at_ = now_ + p_.pfd_reset_s;
                }
                if (on_fb_rise) on_fb_rise(now_);
                if (fb_early_) {
                    fb_early_ = false;
                    break;
                }
                const bool ref_close = !ref_stopped_ && !ref_level_ && next_ref_ - now_ <= options_.aperture_s;
                if (ref_close && coin()) {
                    seen_ref_ = ref_early_ = true;
                    clock_controller();
                }
            }
            seen_fb_ = fb_level_;
            clock_controller();
            break;
        }
        case Event::divider: {
            // The edge the solver aimed at is taken as reached, and the other one too when it falls
            // on the same instant, because rounding can leave the phase a few ulps short.
            const double tolerance = 1e-6;
            const bool divider_due = div_running_ && (!output_first || phase_ >= divider_target_ - tolerance);
            const bool output_due = on_output_rise && (output_first || phase_ >= next_output_ - tolerance);
            if (divider_due) {
                phase_ = std::max(phase_, divider_target_);
                divider_edge();
            }
            if (output_due) {
                phase_ = std::max(phase_, next_output_);
                on_output_rise(now_);
                next_output_ += 2;
            }
            break;
        }
        }

        if (phase_ > rebase_cycles) {
            phase_ -= rebase_cycles;
            divider_target_ -= rebase_cycles;
            next_output_ -= rebase_cycles;
        }
    }
}

}  // namespace domainclock
