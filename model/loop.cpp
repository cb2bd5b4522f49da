#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>
#include <vector>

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

void Loop::set_filter(double vctrl, double plate, double wells) {
    state_ = {vctrl, plate, wells};
    release_.reset();
}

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
    release_.reset();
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

// Filter from now_ to next. The interval ends early where a pump source drives vctrl onto an
// edge of the window (vctrl_min_v to vctrl_max_v), because past it the source has no headroom.
FilterSegment Loop::filter_segment(double& next, Event& kind) {
    const double hold = controls_.hold ? 1 / options_.hold_ohm : 0;
    const double middle = 0.5 * p_.vdd_v;
    const bool pumping = controls_.bias_en && controls_.pump_en;
    const bool up_on = pumping && up_ && state_.vctrl <= p_.vctrl_max_v;
    const bool dn_on = pumping && dn_ && state_.vctrl >= p_.vctrl_min_v;
    const double current = p_.icp_leak_a + (up_on ? p_.icp_up_a : 0) - (dn_on ? p_.icp_dn_a : 0);

    int side = 0;
    if (up_on && state_.vctrl == p_.vctrl_max_v) side = 1;
    if (dn_on && state_.vctrl == p_.vctrl_min_v) side = -1;
    if (side == 0) {
        const auto segment = filter_.solve(state_, current, hold, middle);

        // A pulse into C2 alone can carry vctrl far out of the window before the next event
        for (const int s : {1, -1}) {
            if (!(s > 0 ? up_on : dn_on)) continue;
            const double limit = s > 0 ? p_.vctrl_max_v : p_.vctrl_min_v;
            auto outside = [&](double t) { return s * (segment.vctrl(t) - limit) >= 0; };
            if (!outside(next - now_)) continue;
            double before = 0, after = next - now_;
            for (int i = 0; i < 80; ++i) {
                const double half = 0.5 * (before + after);
                (outside(half) ? after : before) = half;
            }
            if (now_ + after > now_) {
                next = now_ + after;
                kind = Event::none;
                snap_at_ = next;
                snap_v_ = limit;
            } else {
                // At the edge already to within the time resolution
                state_.vctrl = limit;
                side = s;
                break;
            }
        }
        if (side == 0) return segment;
    }
    return edge_segment(side, current, hold, next, kind);
}

// vctrl sits on the edge on side (1 the top, -1 the bottom) with that side's source on. The
// source holds it there while that takes less than its full current, and only then.
FilterSegment Loop::edge_segment(int side, double current, double hold, double& next, Event& kind) {
    const double middle = 0.5 * p_.vdd_v;
    const double edge = side > 0 ? p_.vctrl_max_v : p_.vctrl_min_v;
    const double full = side > 0 ? p_.icp_up_a : p_.icp_dn_a;
    const double others = current - side * full;
    const double span = next - now_;

    // Current the source gives while vctrl is held, a + b exp(-rate1 t) + c exp(-rate_w t), as C1's
    // plate and the wells relax towards the edge
    const double rate1 = 1 / (p_.r1_ohm * p_.c1_f), rate_w = 1 / (p_.wells_r_ohm * p_.wells_c_f);
    const double a = -side * (others + hold * (middle - edge));
    const double b = -side * (state_.plate - edge) / p_.r1_ohm;
    const double c = -side * (state_.wells - edge) / p_.wells_r_ohm;
    auto demand = [&](double t) { return a + b * std::exp(-rate1 * t) + c * std::exp(-rate_w * t); };
    auto source_for = [&](double t) {
        const double d = demand(t);
        return d >= full ? Source::full : d <= 0 ? Source::off : Source::holding;
    };

    Source source = release_ ? *release_ : source_for(0);
    release_.reset();

    if (source == Source::holding) {
        // The demand has at most one turning point, so each side of it is searched on its own
        std::vector<double> ends;
        if (b * c < 0 && rate1 != rate_w) {
            const double turn = std::log(-rate_w * c / (rate1 * b)) / (rate_w - rate1);
            if (turn > 0 && turn < span) ends.push_back(turn);
        }
        ends.push_back(span);
        double start = 0;
        for (const double end : ends) {
            if (source_for(end) == Source::holding) {
                start = end;
                continue;
            }
            double before = start, after = end;
            for (int i = 0; i < 80; ++i) {
                const double half = 0.5 * (before + after);
                (source_for(half) == Source::holding ? before : after) = half;
            }
            if (now_ + after > now_) {
                next = now_ + after;
                kind = Event::none;
                release_at_ = next;
                release_to_ = source_for(after);
            } else {
                source = source_for(after);
            }
            break;
        }
    }

    if (source == Source::holding) {
        FilterSegment segment;
        segment.vctrl = ExpPoly(edge);
        segment.plate = ExpPoly(edge);
        segment.plate.add(state_.plate - edge, 0, rate1);
        segment.wells = ExpPoly(edge);
        segment.wells.add(state_.wells - edge, 0, rate_w);
        return segment;
    }
    if (source == Source::off) return filter_.solve(state_, others, hold, middle);

    // At full current vctrl leaves the edge inwards, and it can come back within the interval.
    // The first sample past the edge brackets the return.
    const auto segment = filter_.solve(state_, current, hold, middle);
    auto outside = [&](double t) { return side * (segment.vctrl(t) - edge) >= 0; };
    const int samples = 32;
    for (int k = 1; k <= samples; ++k) {
        double before = span * (k - 1) / samples, after = span * k / samples;
        if (!outside(after)) continue;
        for (int i = 0; i < 80; ++i) {
            const double half = 0.5 * (before + after);
            (outside(half) ? after : before) = half;
        }
        if (now_ + after > now_) {
            next = now_ + after;
            kind = Event::none;
            snap_at_ = next;
            snap_v_ = edge;
        }
        break;
    }
    return segment;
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
        if (++events_ > options_.event_limit) {
            std::ostringstream message;
            message << "the loop model stopped after " << options_.event_limit << " events at " << now_ * 1e6
                    << " us with vctrl at " << state_.vctrl << " V, more than any real run takes";
            throw std::runtime_error(message.str());
        }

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
            segment = filter_segment(next, kind);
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
        if (now_ == snap_at_) state_.vctrl = snap_v_;
        if (now_ == release_at_) release_ = release_to_;
        snap_at_ = release_at_ = -1;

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
