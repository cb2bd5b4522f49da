#include "check.hpp"
#include "loop.hpp"

using namespace domainclock;

namespace {

// The flags the controller saw at its last edge
class FlagProbe : public FixedControls {
public:
    explicit FlagProbe(bool track_en) : FixedControls(controls(track_en)) {}
    void edge(const ClockEdge& levels) override { last = levels; }
    ClockEdge last{};

private:
    static Controls controls(bool track_en) {
        Controls c;
        c.track_en = track_en;
        return c;
    }
};

ClockEdge flags_at(double vctrl, bool track_en, LoopOptions options = {}) {
    const auto p = read_params(check::cases_dir() + "/tt.params");
    FlagProbe probe(track_en);
    Loop loop(p, BandTable::single(p), probe, options);
    loop.pin_vctrl(vctrl);
    loop.run_until(100e-9);
    return probe.last;
}

}  // namespace

// tt.params has vdd 1.8 V: the inner pair at 0.6 and 1.2 V, the outer pair at 0.48 and 1.32 V
TEST_CASE(window_flags_inner_and_outer_pairs) {
    struct Point {
        double vctrl;
        bool hi, lo, far_hi, far_lo;
    };
    const Point points[] = {
        {0.90, false, false, false, false}, {1.25, true, false, false, false}, {1.35, true, false, true, false},
        {0.55, false, true, false, false}, {0.45, false, true, false, true},
    };
    for (const auto& point : points) {
        const auto flags = flags_at(point.vctrl, true);
        CHECK(flags.vwin_hi == point.hi);
        CHECK(flags.vwin_lo == point.lo);
        CHECK(flags.vwin_far_hi == point.far_hi);
        CHECK(flags.vwin_far_lo == point.far_lo);
    }
}

TEST_CASE(window_flags_low_without_track_en) {
    for (const double vctrl : {0.3, 1.5}) {
        const auto flags = flags_at(vctrl, false);
        CHECK(!flags.vwin_hi && !flags.vwin_lo && !flags.vwin_far_hi && !flags.vwin_far_lo);
    }
}

// Given thresholds replace the defaults, each on its own side
TEST_CASE(window_flags_given_outer_thresholds) {
    LoopOptions options;
    options.vwin_far_hi_v = 1.26;
    options.vwin_far_lo_v = 0.52;
    CHECK(flags_at(1.28, true, options).vwin_far_hi);
    CHECK(!flags_at(1.24, true, options).vwin_far_hi);
    CHECK(flags_at(0.50, true, options).vwin_far_lo);
    CHECK(!flags_at(0.54, true, options).vwin_far_lo);
    CHECK(!flags_at(0.50, true, options).vwin_far_hi);
}
