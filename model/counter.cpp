#include "counter.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace domainclock {

CountRange window_count(const std::vector<double>& fb_rises, double start, double end, double aperture_s) {
    if (!(end > start)) throw std::invalid_argument("window must end after it starts");
    if (aperture_s < 0) throw std::invalid_argument("aperture must not be negative");
    if (!std::is_sorted(fb_rises.begin(), fb_rises.end())) throw std::invalid_argument("fb_clk edges out of order");

    auto sure_before = [&](double t) { return std::lower_bound(fb_rises.begin(), fb_rises.end(), t - aperture_s) - fb_rises.begin(); };
    auto maybe_before = [&](double t) { return std::upper_bound(fb_rises.begin(), fb_rises.end(), t + aperture_s) - fb_rises.begin(); };
    return {static_cast<long>(sure_before(end) - maybe_before(start)),
            static_cast<long>(maybe_before(end) - sure_before(start))};
}

double worst_of(double first, double second) { return std::fabs(second) > std::fabs(first) ? second : first; }

CountAccuracy count_accuracy(double fb_hz, double ref_hz, int window_cycles, double aperture_s, int phases) {
    if (!(fb_hz > 0) || !(ref_hz > 0) || window_cycles < 1 || phases < 1)
        throw std::invalid_argument("counter inputs out of range");

    const double fb_period = 1 / fb_hz, ref_period = 1 / ref_hz;
    const double length = window_cycles * ref_period;
    CountAccuracy result{window_cycles * fb_hz / ref_hz, INFINITY, -INFINITY, 0};

    for (int k = 0; k < phases; ++k) {
        const double offset = fb_period * k / phases;
        std::vector<double> rises;
        for (int i = -1; offset + i * fb_period < length + 2 * fb_period; ++i) rises.push_back(offset + i * fb_period);
        const auto range = window_count(rises, 0, length, aperture_s);
        result.low_error = std::min(result.low_error, range.low - result.ideal);
        result.high_error = std::max(result.high_error, range.high - result.ideal);
    }
    result.worst_error = worst_of(result.low_error, result.high_error);
    return result;
}

}  // namespace domainclock
