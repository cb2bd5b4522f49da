// Count accuracy of the Gray counter sampled by ref_clk
#pragma once

#include <vector>

namespace domainclock {

struct CountRange {
    long low;
    long high;
};

// fb_clk rises inside (start, end]. A rise within aperture_s of either sample edge can be
// read on either side, and Gray coding keeps such a read to the old or the new count.
CountRange window_count(const std::vector<double>& fb_rises, double start, double end, double aperture_s);

struct CountAccuracy {
    double ideal;        // window * fb / ref
    double low_error;    // least count read, less the ideal
    double high_error;   // largest count read, less the ideal
    double worst_error;  // the one of the two with the larger magnitude, signed
};

// Over `phases` evenly spread start phases of fb_clk against ref_clk
CountAccuracy count_accuracy(double fb_hz, double ref_hz, int window_cycles, double aperture_s, int phases);

// Picks the signed error of larger magnitude; a tie keeps the first
double worst_of(double first, double second);

}  // namespace domainclock
