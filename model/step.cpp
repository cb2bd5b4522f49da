#include "step.hpp"

#include <cmath>
#include <stdexcept>

#include "loop.hpp"

namespace domainclock {

std::vector<StepRow> phase_step(const Params& params, double phase_step_s, int cycles) {
    const double period = 1 / params.fref_hz;
    if (cycles < 1) throw std::invalid_argument("cycles must be at least 1");
    if (std::fabs(phase_step_s) >= 0.5 * period) throw std::invalid_argument("phase step must be under half a reference period");

    FixedControls controls;
    LoopOptions options;
    options.first_ref_edge_s = period;
    Loop loop(params, BandTable::single(params), controls, options);
    loop.set_filter(params.vc0_v, params.vc0_v, params.vc0_v);
    loop.set_next_fb_rise(options.first_ref_edge_s + phase_step_s);

    std::vector<double> ref_edges, fb_edges, vctrl;
    loop.on_ref_rise = [&](double t) {
        ref_edges.push_back(t);
        vctrl.push_back(loop.vctrl());
    };
    loop.on_fb_rise = [&](double t) { fb_edges.push_back(t); };
    loop.run_until(options.first_ref_edge_s + (cycles - 0.5) * period);

    std::vector<StepRow> rows;
    for (size_t k = 0; k < ref_edges.size() && k < fb_edges.size(); ++k)
        rows.push_back({ref_edges[k] - ref_edges[0], fb_edges[k] - ref_edges[k], vctrl[k]});
    if (rows.size() < static_cast<size_t>(cycles)) throw std::runtime_error("fb_clk lost edges during the step run");
    return rows;
}

}  // namespace domainclock
