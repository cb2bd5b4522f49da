// Oscillator tuning: a curve in vctrl for every band, interpolated in temperature
#pragma once

#include <string>
#include <vector>

#include "params.hpp"

namespace domainclock {

struct TablePoint {
    double vctrl;
    double frequency;
    double gain;
};

// f = c0 + c1 u + c2 u^2 + c3 u^3 with u = v - origin, for lo <= v < hi
struct TuningPiece {
    double lo, hi;
    double origin;
    double c[4];

    double frequency(double v) const {
        const double u = v - origin;
        return c[0] + u * (c[1] + u * (c[2] + u * c[3]));
    }
    double gain(double v) const {
        const double u = v - origin;
        return c[1] + u * (2 * c[2] + u * 3 * c[3]);
    }
};

// Cubic Hermite pieces through the table's points, so frequency and gain are continuous,
// and straight lines with the end gains beyond the first and last points
class TuningCurve {
public:
    static TuningCurve quadratic(double vc, double f0, double k1, double k2);
    static TuningCurve hermite(const std::vector<TablePoint>& points);

    int piece_at(double v) const;
    const TuningPiece& piece(int index) const { return pieces_[index]; }
    int pieces() const { return static_cast<int>(pieces_.size()); }

    double frequency(double v) const { return pieces_[piece_at(v)].frequency(v); }
    double gain(double v) const { return pieces_[piece_at(v)].gain(v); }

    // vctrl where the curve reaches a frequency; throws when the curve does not rise through it
    double vctrl_at(double frequency) const;

    // Local expansion f0 + k1 (v - vc) + k2 (v - vc)^2 at the middle point
    double vc = 0, f0 = 0, k1 = 0, k2 = 0;

private:
    void expand_at(double v);

    std::vector<TuningPiece> pieces_;
};

class BandTable {
public:
    // One band at one temperature, from the loop parameters
    static BandTable single(const Params& p);

    // Rows of "band temp_c vctrl_v freq_hz gain_hz_v"; throws naming the line
    static BandTable read(const std::string& path);
    static BandTable parse(const std::string& text, const std::string& source);

    int bands() const { return static_cast<int>(points_.size()); }
    const std::vector<double>& temperatures() const { return temperatures_; }

    // Frequencies and gains mixed linearly in temperature, clamped to the table's range
    TuningCurve curve(int band, double temp_c) const;

private:
    std::vector<double> temperatures_;                       // ascending, one or two
    std::vector<std::vector<std::vector<TablePoint>>> points_;  // [band][temperature][point]
    TuningCurve single_;
    bool is_single_ = false;
};

}  // namespace domainclock
