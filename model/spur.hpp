// Reference spur from the ripple on vctrl
#pragma once

#include <vector>

namespace domainclock {

// Amplitude of the component at frequency_hz, over the whole periods the samples span.
// Throws when the samples are too short, unordered or not finite.
double tone_amplitude(const std::vector<double>& time_s, const std::vector<double>& value, double frequency_hz);

// Narrow-band FM: sideband = Kvco Vm / (2 fm) at the oscillator, less 20 log10(division) at the output
double reference_spur_dbc(double kvco_hz_v, double ripple_peak_v, double fm_hz, double output_division);

}  // namespace domainclock
