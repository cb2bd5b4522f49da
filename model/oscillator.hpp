// Oscillator tuning: a quadratic in vctrl for every band, interpolated in temperature
#pragma once

#include <string>
#include <vector>

#include "params.hpp"

namespace domainclock {

// f = f0 + k1 (v - vc) + k2 (v - vc)^2
struct TuningCurve {
    double vc;
    double f0;
    double k1;
    double k2;

    double frequency(double v) const { return f0 + k1 * (v - vc) + k2 * (v - vc) * (v - vc); }
    double gain(double v) const { return k1 + 2 * k2 * (v - vc); }
};

struct TablePoint {
    double vctrl;
    double frequency;
    double gain;
};

// Least-squares quadratic through frequencies and gains, gains weighted by a 0.5 V scale
TuningCurve fit_curve(const std::vector<TablePoint>& points);

class BandTable {
public:
    // One band at one temperature, from the loop parameters
    static BandTable single(const Params& p);

    // Rows of "band temp_c vctrl_v freq_hz gain_hz_v"; throws naming the line
    static BandTable read(const std::string& path);
    static BandTable parse(const std::string& text, const std::string& source);

    int bands() const { return static_cast<int>(curves_.size()); }
    const std::vector<double>& temperatures() const { return temperatures_; }

    // Clamped to the table's temperature range
    TuningCurve curve(int band, double temp_c) const;

private:
    std::vector<double> temperatures_;             // ascending, one or two
    std::vector<std::vector<TuningCurve>> curves_;  // [band][temperature]
};

}  // namespace domainclock
