// Loop filter: R1 in series with C1 from vctrl to ground, C2 from vctrl to ground
#pragma once

#include "exp_poly.hpp"

namespace domainclock {

struct FilterState {
    double vctrl;
    double plate;  // C1's top plate, between R1 and C1
};

struct FilterSegment {
    ExpPoly vctrl;
    ExpPoly plate;
};

class Filter {
public:
    Filter(double r1, double c1, double c2) : r1_(r1), c1_(c1), c2_(c2) {}

    // Exact response to a constant current into vctrl, with an optional
    // conductance from vctrl to hold_voltage (the pump's hold divider)
    FilterSegment solve(const FilterState& start, double current, double hold_conductance, double hold_voltage) const;

    static FilterState at(const FilterSegment& segment, double t) { return {segment.vctrl(t), segment.plate(t)}; }

private:
    double r1_, c1_, c2_;
};

}  // namespace domainclock
