# domainclock

domainclock is a 1.6 GHz integer-N clock PLL for the on-chip network of a switch ASIC, in SKY130 at 1.8 V (1.71 to 1.89 V) from -40 to 125 C. A 3.2 GHz LC oscillator with reactive-power cancellation (each side of the cross-coupled pair has its own tail, and a capacitor C1 joins the two sources) is locked to 32 times a 100 MHz reference. Its half drives a differential clock to the first buffer of the clock spine. A 6-bit capacitor bank sets the band and a varactor pair tunes within it. The logic picks the band with vctrl held at mid-supply, detects lock and loss of lock, runs a self-test that lets the switch prove its clock before traffic starts, and walks the band one code at a time in lock when a window comparator on vctrl shows the varactor running out of reach as the die heats or cools. The IP ships as a design: SPICE blocks, the SystemVerilog logic, a C++ loop model and benches, and later one drawn block.

```
ref_in --50R--> ref_rx --ref_clk--+-----------------> pfd --up/dn--> cp --vctrl--+--> vco_core <--> coil
                                  |                    ^              |  lpf ----+      | band[5:0]
                                  |                    | fb_clk       | hold     |      v
enable, rst_n, registers --> ctrl <---- fb_clk <-- div16 + retime <-- div2 <-- cml2cmos
                              ^  |  band, hold, pump_en, vco_en,       |
                              |  |  bias_en, div_rst_n, out_en         +--> outdrv (gated by out_en) --> clk_out_p/n
           vwin_hi, vwin_lo   |  v  track_en
                vwin <-- vctrl   lock, cal_fail, bist_done, bist_pass
bias --> ibias_cp (fraction of vdd over an R1-matched resistor), ibias_vco
```

## Results

Every figure below is from a schematic simulation in ngspice 45 of the SKY130 transistor netlists in `spice/`, with junction areas and estimated wire loads, run by `signoff sim` or `signoff run` on the bench named. Nothing is extracted from a layout yet, and the loop model does not exist yet. Rows that are not met are listed in `signoff/pending`.

The table gives the figures of `signoff run signoff/domainclock.toml` in a clean clone by `.ci/run` before this landing (schematic, all three corners); CI repeats the run at every landing. The loop's figures are from its settling run with the Verilog-A oscillator and dividers, and from its ten-cycle runs on transistors alone, as each row says.

| Row | Figure | tt | ss_hot | ff_cold | Limit | Bench | Status |
|---|---|---|---|---|---|---|---|
| osc_fmin | lowest frequency, GHz | 2.925 | 2.829 | 3.073 | at most 3.12 | osc | met |
| osc_fmax | highest frequency, GHz | 3.465 | 3.309 | 3.646 | at least 3.28 | osc | met |
| osc_overlap | smallest overlap of adjacent bands, MHz | 28.1 | 8.3 | 35.3 | at least 0 | osc | met |
| osc_stress | largest device voltage, V | 1.692 | 1.694 | 1.775 | at most 1.95 | osc | met |
| osc_span | smallest varactor span, band steps | 4.65 | 2.51 | 5.47 | at least 4 | osc | open at ss_hot |
| drift_reach | varactor reach left after drift from -40 to 125 C, MHz | -29.5 | -27.2 | -40.2 | at least 0 | osc | open |
| tail_ratio | tail sensitivity, split over merged | 0.171 | 0.237 | 0.313 | at most 0.5 (stretch 0.333) | tail | met, stretch met |
| tail_ratio_mismatch | worst of six seeds at tt | 0.434 | | | at most 0.5 | tail | met |
| lock_typical | closed loop reaches and holds lock (`locked`) | 1 | | | at least 1 | loop | met |
| lock_corners | the same at every corner | 1 | 1 | 1 | at least 1 | loop | met |
| | settled ref_clk to fb_clk error, ps | 7.6 | 14.7 | 3.0 | within 20 | loop, settling run | |
| | pump's answer to 100 ps between the two transistor runs, mV on C1 | 3.3 | 2.3 | 4.9 | above 0 | loop, transistor runs | |
| power | supply power of the analog blocks in lock, mW | 11.5 | 13.0 | 10.4 | at most 30 at tt | loop, transistor runs | met |
| | loop bench CPU time, minutes | 23.0 | 22.6 | 23.5 | at most 30 | loop | |
| ref_spur, jitter, bandwidth, phase_margin, lock_time, selftest rows, model_agreement | | | | | | spur, model, logic | not built |
| logic and flow rows | | | | | | logic, flow | not built |

`drift_reach` is the project's own row (second review, case 1). The band nearest 3.2 GHz at vdd/2 at tt is band 26 (3.202 GHz, Kvco 44 MHz/V averaged over the window, step 8.4 MHz), and the oscillator's tuning curves are in `doc/plots/tuning.png`.

The closed loop at each corner runs in two parts, because the whole loop on transistors takes far more than 30 CPU minutes a corner (see the design review's run-time table). The settling run uses the Verilog-A oscillator and dividers (`benches/va/vco_div.va`) fitted at that corner to the transistor oscillator, with ref_rx, pfd, cp, lpf and bias on transistors. Then ten reference cycles run on transistors alone, started in lock at the settled vctrl, once with fb_clk 50 ps late and once 50 ps early. `locked` is 1 only when the settling run holds every edge within 20 ps over its last 50 reference cycles, with no fb_clk edge gained or lost and vctrl (averaged over each cycle) moving less than 2 mV, and both transistor runs show exactly ten fb_clk edges, with C1 charged more in the run where fb_clk is late. Comparing the two runs takes out any frequency error of the fit that they share.

## Use

These are the commands:

| command | what it does |
|---|---|
| `make check` | builds everything from source, runs the project's own tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `make lock` | builds everything, runs the closed loop at typical, and writes `doc/plots/lock_transient.png` |
| `make plots` | runs the oscillator bench at typical and redraws `doc/plots/tuning.png` |
| `make build` | the Verilog-A model, the tail bench's open cores, the C++ model, the Verilated logic for the logic bench and the d_cosim library for the loop bench |
| `make test` | the model's own tests (`make model-test`) and the pytest tests of the bench measurements |
| `make rtl-lint`, `make reset-test` | Verilator and Yosys lint of `rtl/`, and the Icarus reset test |
| `make logic-sweep` | the logic bench with the band sweep at 20 reference phases a point (about 5 CPU minutes, outside CI) |

`make check` is the test command, and `.ci/run` runs it after installing what it needs (gnuplot-nox, g++, make, Icarus and Verilator where missing, and pytest). While designing, one bench runs at one corner with `signoff sim signoff/domainclock.toml BENCH --corner tt`.

The project needs the `signoff` command, which judges every row of the specification against the benches. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means everything that failed is on the pending list. The other tools are ngspice 45, OpenVAF, Verilator 5, Icarus Verilog, g++ with C++17, Python 3 with pytest, gnuplot and the SKY130 kit under `$PDK_ROOT`.

## Files

| folder | contents |
|---|---|
| `spice/` | one flat subcircuit a block, and the top `domainclock.sp` |
| `rtl/` | the logic, `domainclock_ctrl` and its synchroniser, with its description and register map in `rtl/README.md` |
| `model/` | the C++ event-driven loop model around the Verilated logic, its commands and tests (`model/README.md`) |
| `benches/` | ngspice decks, the command benches (loop, loopgain, model, logic) and their measurements, the Verilog-A model, the d_cosim wrapper |
| `signoff/` | the configuration, the copies of the locked limits, the pending list |
| `tests/` | tests of the project's own measurement code, their cases, and the planted faults |
| `doc/` | datasheet, design review, failure notes, plots |
