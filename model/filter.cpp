#include "filter.hpp"

#include <cmath>
#include <stdexcept>

namespace domainclock {

namespace {

using Matrix = std::array<std::array<double, 3>, 3>;

// Cyclic Jacobi rotations of a symmetric 3x3 matrix: its eigenvalues, and their vectors as rows
void eigen(Matrix a, std::array<double, 3>& values, Matrix& vectors) {
    Matrix v{};
    for (int i = 0; i < 3; ++i) v[i][i] = 1;
    for (int sweep = 0; sweep < 50; ++sweep) {
        const double off = a[0][1] * a[0][1] + a[0][2] * a[0][2] + a[1][2] * a[1][2];
        const double diagonal = a[0][0] * a[0][0] + a[1][1] * a[1][1] + a[2][2] * a[2][2];
        if (off <= 1e-36 * diagonal) break;
        for (int p = 0; p < 2; ++p)
            for (int q = p + 1; q < 3; ++q) {
                if (a[p][q] == 0) continue;
                const double theta = (a[q][q] - a[p][p]) / (2 * a[p][q]);
                const double t = (theta >= 0 ? 1 : -1) / (std::fabs(theta) + std::sqrt(theta * theta + 1));
                const double c = 1 / std::sqrt(t * t + 1), s = t * c;
                for (int k = 0; k < 3; ++k) {
                    const double akp = a[k][p], akq = a[k][q];
                    a[k][p] = c * akp - s * akq;
                    a[k][q] = s * akp + c * akq;
                }
                for (int k = 0; k < 3; ++k) {
                    const double apk = a[p][k], aqk = a[q][k];
                    a[p][k] = c * apk - s * aqk;
                    a[q][k] = s * apk + c * aqk;
                }
                for (int k = 0; k < 3; ++k) {
                    const double vkp = v[k][p], vkq = v[k][q];
                    v[k][p] = c * vkp - s * vkq;
                    v[k][q] = s * vkp + c * vkq;
                }
            }
    }
    for (int i = 0; i < 3; ++i) {
        values[i] = a[i][i];
        for (int k = 0; k < 3; ++k) vectors[i][k] = v[k][i];
    }
}

}  // namespace

Filter::Filter(double r1, double c1, double c2, double rw, double cw)
    : capacitance_{c2, c1, cw}, r1_(r1), rw_(rw) {
    if (!(r1 > 0 && c1 > 0 && c2 > 0 && rw > 0 && cw > 0))
        throw std::invalid_argument("filter resistors and capacitors must be positive");
}

// The node equations C X' = -G X + b are made symmetric in Y = sqrt(C) X, so that the rates are
// the eigenvalues of S = C^-1/2 G C^-1/2 and the modes are orthonormal.
const Filter::Modes& Filter::modes(double hold_conductance) const {
    Modes& cached = hold_conductance == 0 ? free_ : held_;
    if (cached.conductance == hold_conductance) return cached;

    const double g1 = 1 / r1_, gw = 1 / rw_;
    const Matrix conductance = {{{g1 + gw + hold_conductance, -g1, -gw}, {-g1, g1, 0}, {-gw, 0, gw}}};
    std::array<double, 3> root;
    double total = 0;
    for (int i = 0; i < 3; ++i) {
        root[i] = std::sqrt(capacitance_[i]);
        total += capacitance_[i];
    }
    Matrix s;
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j) s[i][j] = conductance[i][j] / (root[i] * root[j]);

    // Without the hold the common mode, all nodes moving together, has rate zero. It is lifted
    // above every other rate before the rotations and then put back exactly, so that a current
    // gives a clean ramp rather than the quotient of two rounding errors.
    std::array<double, 3> common;
    for (int i = 0; i < 3; ++i) common[i] = root[i] / std::sqrt(total);
    const double lift = 2 * (s[0][0] + s[1][1] + s[2][2]);
    if (hold_conductance == 0)
        for (int i = 0; i < 3; ++i)
            for (int j = 0; j < 3; ++j) s[i][j] += lift * common[i] * common[j];

    eigen(s, cached.rate, cached.vector);

    if (hold_conductance == 0) {
        int top = 0;
        for (int k = 1; k < 3; ++k)
            if (cached.rate[k] > cached.rate[top]) top = k;
        cached.rate[top] = 0;
        cached.vector[top] = common;
    }
    cached.conductance = hold_conductance;
    return cached;
}

FilterSegment Filter::solve(const FilterState& start, double current, double hold_conductance, double hold_voltage) const {
    const auto& m = modes(hold_conductance);
    const std::array<double, 3> voltage = {start.vctrl, start.plate, start.wells};
    std::array<double, 3> root;
    for (int i = 0; i < 3; ++i) root[i] = std::sqrt(capacitance_[i]);
    const std::array<double, 3> drive = {(current + hold_conductance * hold_voltage) / root[0], 0, 0};

    FilterSegment segment;
    const std::array<ExpPoly*, 3> node = {&segment.vctrl, &segment.plate, &segment.wells};

    for (int k = 0; k < 3; ++k) {
        const auto& u = m.vector[k];
        double amplitude = 0, forcing = 0;
        for (int i = 0; i < 3; ++i) {
            amplitude += u[i] * root[i] * voltage[i];
            forcing += u[i] * drive[i];
        }

        // Each mode is a ramp (rate zero) or a settled value with a decay towards it
        for (int i = 0; i < 3; ++i) {
            const double share = u[i] / root[i];
            if (m.rate[k] == 0) {
                node[i]->add(share * amplitude, 0, 0);
                node[i]->add(share * forcing, 1, 0);
            } else {
                const double settled = forcing / m.rate[k];
                node[i]->add(share * settled, 0, 0);
                node[i]->add(share * (amplitude - settled), 0, m.rate[k]);
            }
        }
    }
    return segment;
}

}  // namespace domainclock
