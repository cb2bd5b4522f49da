// Loop filter: R1 in series with C1 from vctrl to ground, C2 from vctrl to ground, and the
// varactor wells behind Rw with Cw to ground
#pragma once

#include <array>

#include "exp_poly.hpp"

namespace domainclock {

struct FilterState {
    double vctrl;
    double plate;  // C1's top plate, between R1 and C1
    double wells;  // the varactor wells, between Rw and Cw
};

struct FilterSegment {
    ExpPoly vctrl;
    ExpPoly plate;
    ExpPoly wells;
};

class Filter {
public:
    Filter(double r1, double c1, double c2, double rw, double cw);

    // Exact response to a constant current into vctrl, with an optional
    // conductance from vctrl to hold_voltage (the pump's hold divider)
    FilterSegment solve(const FilterState& start, double current, double hold_conductance, double hold_voltage) const;

    static FilterState at(const FilterSegment& segment, double t) {
        return {segment.vctrl(t), segment.plate(t), segment.wells(t)};
    }

private:
    // Relaxation rates and their vectors, orthonormal in the C-weighted node voltages
    struct Modes {
        double conductance = -1;
        std::array<double, 3> rate{};
        std::array<std::array<double, 3>, 3> vector{};
    };

    const Modes& modes(double hold_conductance) const;

    std::array<double, 3> capacitance_;  // C2, C1, Cw
    double r1_, rw_;
    mutable Modes free_, held_;
};

}  // namespace domainclock
