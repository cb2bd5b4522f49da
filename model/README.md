# Loop model

The loop model is an event-driven C++17 simulator of the domainclock loop, closed around the Verilated logic (`domainclock_ctrl` from `rtl/`). `make model` builds it into `build/model/`, and `make model-test` runs its own tests, which end with a line `N passed, N failed`. `make test` runs them as well.

## How it works

Nothing is integrated in small steps. Between two events (a clock edge, the end of the PFD's reset, a divider edge, vctrl passing a point of the band table, or reaching or leaving an edge of the pump window) the pump current is constant or holds vctrl on an edge, so the filter has a closed-form solution, and the oscillator's phase is the integral of its tuning curve along that solution, also in closed form. Divider edges are found by Newton's method on that phase. Every block is a short class:

| Block | What the model does |
|---|---|
| PFD | Tri-state. A ref_clk rise sets up and an fb_clk rise sets dn. Both reset pfd_reset_s after they are both high, and an edge inside the reset is lost. |
| Pump | icp_up_a flows while up is high and icp_dn_a while dn is high, both only with bias_en and pump_en. icp_leak_a flows always. |
| Hold | 10 kohm from vctrl to vdd/2 while hold is asserted, because the pump's hold divider is 20 kohm to each rail. |
| Filter | R1 in series with C1, C2 across both, and the varactor wells behind Rw with Cw to ground, solved exactly over each interval (with the hold resistor when it is on). |
| Oscillator | A cubic Hermite curve in the wells' voltage through each band's points (frequency and gain), straight beyond the end points and mixed linearly in temperature. It stops while vco_en or bias_en is low. |
| Dividers | div2 is never reset. div16 gives an fb_clk period every n_div core cycles and holds fb_clk low while div_rst_n is low. After release its first rise comes n_div/4 clk1g6 edges plus one (the retiming flop) later. Every fb_clk transition is delayed by div_delay_s. |
| Window comparator | vwin_hi is high above vdd/2 + 0.3 V and vwin_lo below vdd/2 - 0.3 V, and the outer pair vwin_far_hi and vwin_far_lo above vdd/2 + 0.42 V and below vdd/2 - 0.42 V (or at given thresholds), all only while track_en is high. |
| Logic | The Verilated RTL, clocked at every ref_clk and fb_clk edge. |

We use one compliance rule for the pump. A source that drives vctrl onto an edge of the window (vctrl_min_v to vctrl_max_v) holds it exactly there for the rest of the interval, giving only the current that this takes while C1's plate and the wells relax into the edge. It lets go when that would need more than its full current, and vctrl then moves back inside, or when the rest of the circuit (a leak, say) pulls vctrl out by itself, and the source then stays off until an interval starts inside the window again. Because C2 alone takes a pulse's charge at first, a 500 ps phase step at tt already carries vctrl to the window's edge, and so can the first pulse after the release from hold.

Every run is bounded by a count of events (`LoopOptions::event_limit`, several times what the model bench's longest runs take), so a run that stalls at one instant stops with an error instead of spinning until a bench's time limit.

ref_clk and fb_clk rising edges that fall within an aperture of each other reach the logic in random order (seeded), as the logic's synchronisers would resolve them either way. The scenarios use 20 ps. The analog blocks always see the true times.

## Parameter file

One `key = value` a line in SI units, and `#` starts a comment. Every key is required, and an unknown, missing, repeated or non-numeric key is an error naming the file and line.

| Key | Meaning |
|---|---|
| fref_hz | reference frequency |
| n_div | division ratio of the loop (32) |
| icp_up_a, icp_dn_a | pump up and down currents |
| icp_leak_a | leakage into vctrl, positive charges it |
| r1_ohm, c1_f, c2_f | filter (C2 includes the vctrl parasitics, but not the wells) |
| wells_r_ohm, wells_c_f | the wells' resistor from vctrl, and their capacitance to ground (the MIM capacitor and the wells themselves) |
| vdd_v | supply |
| f0_hz | oscillator frequency at vc0_v |
| vc0_v | vctrl where f0_hz and kvco_hz_v are taken |
| kvco_hz_v | oscillator gain at vc0_v |
| kvco2_hz_v2 | second-order term, so that f = f0 + kvco (v - vc0) + kvco2 (v - vc0)^2 |
| pfd_reset_s | width of the PFD's reset pulse |
| div_delay_s | fb_clk delay after the oscillator edge that ends the count |
| vctrl_min_v, vctrl_max_v | pump window |

`loopgain` and `step` use the single tuning curve of the parameter file. `run` takes the bands from a band table.

## Band table

The band table is a text file with one row a point, `band temp_c vctrl_v freq_hz gain_hz_v`, and `#` comments. Every band from 0 to 63 must be present at the same one or two temperatures, with the same vctrl points at both. Between two points the frequency is the cubic that matches both frequencies and both gains, so frequency and gain are continuous. At two temperatures each point's frequency and gain are mixed linearly. A ramp needs two temperatures.

`tests/cases/model/bands_tt.txt` is a synthetic table written by `band_table.py` beside it, from the typical figures (band 0 at 3.465 GHz, 8.57 MHz a step, 44 MHz/V, 35 MHz of drift from -40 C to 125 C). It serves the tests only.

## Commands

| Command | Prints |
|---|---|
| `loopgain PARAMS` | bandwidth_mhz, phase_margin_deg, crossover_mhz, peaking_db |
| `step PARAMS --phase-step-ps P --cycles C --trace OUT` | settled_error_ps, and writes OUT |
| `run PARAMS --bands TABLE --scenario NAME [options]` | the scenario's figures, below |
| `spur --kvco-hz-v K --ripple FILE [--tone-hz 100e6] [--division 2]` | ripple_mv, ref_spur_dbc |
| `jitter PARAMS --source NAME POINT FILE ... [--from 10e3] [--to 50e6] [--division 2]` | jitter_NAME_ps for each source, jitter_ps |

Every command exits with status 1 and a message on a bad input, and `step` and `run` also on a run that passes the event bound.

`loopgain` evaluates

    G(s) = Icp/(2 pi) Z(s) W(s) (2 pi Kvco / s) / N exp(-s div_delay_s)
    Z(s) = 1 / (s C2 + s C1 / (1 + s R1 C1) + s Cw / (1 + s Rw Cw))
    W(s) = 1 / (1 + s Rw Cw)

with Icp the mean of the two pump currents. The bandwidth is the closed-loop -3 dB frequency of G/(1+G), and the peaking is its largest gain (0 when it has none). Z is the filter's impedance at vctrl and W takes vctrl to the wells, which the varactors see. For `tests/cases/model/tt.params` it gives a crossover of 1.167 MHz, a bandwidth of 1.804 MHz, 61.97 degrees of margin and 1.54 dB of peaking. Without the wells' 8 ns pole, the same 1 pF all on vctrl gives 65.10 degrees.

`step` starts as the loop bench's settling run does: vctrl, C1's plate and the wells at vc0_v, the pump on, and the first fb_clk edge P ps after the first ref_clk edge. OUT gets one row a reference edge, `time_us phase_error_ps vctrl_v`, where the phase error is the fb_clk edge less its ref_clk edge. settled_error_ps is the last row's error.

`run` starts from reset, raises enable 100 ns in, and waits up to 200 us for a lock that holds. Lock time counts from enable to the last rise of lock, and only when lock then holds for another 20 us with lol_seen low. Then the scenario goes on:

| Scenario | What happens | Figures besides locked, cal_fail, band, lock_time_us, settled_error_ps |
|---|---|---|
| lock | nothing more | |
| selftest | 10 us later vctrl is pinned, the oscillator is scaled by 1 + offset and bist_start is written | selftest_detected, selftest_detect_us, selftest_by_window, selftest_window_detected, selftest_window_us, lock_dropped, lock_drop_us |
| quiet | bist_repeat and bist_start are written, then the loop runs on | selftest_false_flags, track_losses |
| ramp | the temperature moves linearly in 1 us steps from `--temp-c` to `--to-c` over the ramp, then 20 us more | track_losses, walks, track_limit, worst_phase_hit_ps, worst_period_change_ps, worst_period_change_pct, end_temp_c |

The self-test counts as flagged at the first ref_clk edge with bist_done high and bist_pass low, or with lock low, whichever comes first, since the switch sees the clock flagged either way. selftest_window_us gives the window's own detection (bist_done high with bist_pass low) apart from the lock detector's drop (lock_drop_us). LOST clears bist_done and bist_pass, so a window cut by a loss of lock never reports, and with a steady error the lock detector, which also trips at two counts, comes first. selftest_false_flags counts failed windows and drops of lock. walks counts band changes while lock is high. The phase hit is the largest fb_clk error against the settled error before the ramp, and the period change is the largest difference between two successive clk1g6 periods while out_en is high.

| Option | Default | Meaning |
|---|---|---|
| --temp-c | 27 | temperature of the calibration |
| --to-c | none | end of the ramp, required for ramp |
| --ramp-us | 2000 | length of the ramp |
| --quiet-us | 1000 | length of the quiet run |
| --offset-pct | 0.5 | clock error of the self-test scenario |
| --fault-delay-us | off | the fault comes this long after bist_repeat and bist_start instead of before bist_start |
| --aperture-ps | 20 | coincident edges resolve either way inside this |
| --seed | 1 | seed of that choice |
| --vwin-hi-v, --vwin-lo-v | vdd/2 + 0.3 V, vdd/2 - 0.3 V | thresholds of the window comparator |
| --vwin-far-hi-v, --vwin-far-lo-v | vdd/2 + 0.42 V, vdd/2 - 0.42 V | thresholds of the window comparator's outer pair |
| --lock-limit-us | 200 | longest wait for lock |

The injection points of `jitter` are `reference` (dBc/Hz at the PFD input, through N G/(1+G)), `pump_current` (A^2/Hz into vctrl), `r1_voltage` (V^2/Hz in series with R1), `vctrl_voltage` (V^2/Hz at vctrl), `oscillator` (dBc/Hz of the 3.2 GHz core, through 1/(1+G)) and `output` (dBc/Hz added at 1.6 GHz). `pump_current`, `r1_voltage` and `vctrl_voltage` reach the oscillator through W(s). A profile file has rows `freq_hz value` with rising frequencies that cover the integration band. dBc/Hz is interpolated linearly against log frequency and the others in log-log. Every source but `output` is divided by 2 on its way to the output. The spur is that of narrow-band FM, 20 log10(Kvco Vm / (2 fm)) at the core less 6 dB at the output, with Vm the amplitude of the ripple's 100 MHz component over the whole periods in the file.

## Library

A bench can build the loop itself. The headers are in `model/`, and a program links

    build/model/libdomainclock_logic.a build/model/verilated/Vdomainclock_ctrl__ALL.a \
    build/model/verilated/libverilated.a build/model/libdomainclock_model.a -lpthread

or only `libdomainclock_model.a` without the logic. For example:

```cpp
#include "logic.hpp"

domainclock::Logic logic;
domainclock::LoopOptions options;
options.aperture_s = 20e-12;
domainclock::Loop loop(params, domainclock::BandTable::read("bands.txt"), logic, options);
logic.set_rst_n(true);
logic.set_enable(true);
loop.refresh_controls();
loop.run_until(100e-6);
bool locked = logic.outputs().lock;
```

| Call | Effect |
|---|---|
| `Loop::run_until(t)` | runs to time t (s) |
| `Loop::stop_reference(bool)` | holds ref_clk at its level, and restarts it on the original grid |
| `Loop::remove_feedback(bool)` | holds fb_clk low |
| `Loop::pin_vctrl(optional<double>)` | holds vctrl, C1's plate and the wells at a voltage, or frees them |
| `Loop::scale_frequency(x)` | multiplies every band's frequency by x |
| `Loop::set_temperature(c)` | moves the band table's temperature |
| `Loop::set_filter(v, plate, wells)`, `set_next_fb_rise(t)` | start states |
| `Loop::events()` | events taken so far, against `LoopOptions::event_limit` |
| `on_ref_rise`, `on_fb_rise`, `on_output_rise` | callbacks with the edge time (clk1g6 edges are found only while `on_output_rise` is set) |
| `Logic::write(addr, data)`, `read(addr)` | register port, where a write is presented after a ref_clk rise and taken by the next one |
| `Logic::outputs()`, `Loop::controls()` | the logic's status pins and the block controls |
| `BandTable::curve(band, temp)` | the tuning curve, with `frequency(v)`, `gain(v)`, `vctrl_at(f)` and its expansion `vc`, `f0`, `k1`, `k2` at the middle point |

A bench may also give the loop its own `Controller`, as `FixedControls` does for the analog loop alone.
