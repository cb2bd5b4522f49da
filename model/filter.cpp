#include "filter.hpp"

#include <cmath>

namespace domainclock {

FilterSegment Filter::solve(const FilterState& start, double current, double hold_conductance, double hold_voltage) const {
    FilterSegment segment;
    const double c = c1_ + c2_;
    const double g = 1 / r1_;

    if (hold_conductance == 0) {
        // Charge Q = C2 v + C1 x grows as I t, and d = v - x relaxes with tau = R1 C1 C2 / (C1 + C2)
        const double tau = r1_ * c1_ * c2_ / c;
        const double charge = c2_ * start.vctrl + c1_ * start.plate;
        const double d_final = current * r1_ * c1_ / c;
        const double d_decay = (start.vctrl - start.plate) - d_final;

        segment.vctrl.add((charge + c1_ * d_final) / c, 0, 0);
        segment.vctrl.add(current / c, 1, 0);
        segment.vctrl.add(c1_ / c * d_decay, 0, 1 / tau);

        segment.plate.add((charge - c2_ * d_final) / c, 0, 0);
        segment.plate.add(current / c, 1, 0);
        segment.plate.add(-c2_ / c * d_decay, 0, 1 / tau);
        return segment;
    }

    // Two real poles s1, s2 of the network with the hold conductance G:
    //   C2 v' = I + G (Vh - v) - g (v - x),  C1 x' = g (v - x)
    const double trace = -(hold_conductance + g) / c2_ - g / c1_;
    const double determinant = hold_conductance * g / (c1_ * c2_);
    const double root = std::sqrt(trace * trace - 4 * determinant);
    const double s1 = 0.5 * (trace - root), s2 = 0.5 * (trace + root);

    // Settled point, no current in R1
    const double v_final = hold_voltage + current / hold_conductance;

    // Each mode's eigenvector is (1 + s C1 / g, 1)
    const double w1 = 1 + s1 * c1_ / g, w2 = 1 + s2 * c1_ / g;
    const double dv = start.vctrl - v_final, dx = start.plate - v_final;
    const double a2 = (dv - w1 * dx) / (w2 - w1);
    const double a1 = dx - a2;

    segment.vctrl.add(v_final, 0, 0);
    segment.vctrl.add(a1 * w1, 0, -s1);
    segment.vctrl.add(a2 * w2, 0, -s2);

    segment.plate.add(v_final, 0, 0);
    segment.plate.add(a1, 0, -s1);
    segment.plate.add(a2, 0, -s2);
    return segment;
}

}  // namespace domainclock
