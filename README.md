# domainclock

domainclock is a 1.6 GHz integer-N clock PLL for the on-chip network of a switch ASIC, in SKY130 at 1.8 V (1.71 to 1.89 V) from -40 to 125 C. A 3.2 GHz LC oscillator with reactive-power cancellation (each side of the cross-coupled pair has its own tail, and a capacitor C1 joins the two sources) is locked to 32 times a 100 MHz reference. Its half drives a differential clock to the first buffer of the clock spine. A 6-bit capacitor bank sets the band and a varactor pair tunes within it. The logic picks the band with vctrl held at mid-supply, detects lock and loss of lock, runs a self-test that lets the switch prove its clock before traffic starts, and walks the band one code at a time in lock when a window comparator on vctrl shows the varactor running out of reach as the die heats or cools. The IP ships as a design: SPICE blocks, the SystemVerilog logic, a C++ loop model and benches, and the oscillator core drawn by a klayout.db script.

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

Every figure below is from a schematic simulation in ngspice 45 of the SKY130 transistor netlists in `spice/`, with junction areas and estimated wire loads, or from the C++ loop model with the Verilated logic where the row says so, fed by block simulations at the same corner, except `core_cover`, which is from the extracted drawn core. The osc, tail, walk, loopgain, model and logic figures come from one `.ci/run` on a clean clone of this landing's code, made before its last commit to the code (which runs the two sign-off configurations side by side) and before its docs; the drawn core's had not come out when the docs were written and are from single runs of this code. The loop bench's figures at ss_hot are from the CI run, and at ff_cold also, where the bench then fails its Kvco agreement (78.7 MHz/V from the fit against 73.8 from the other two decks); at tt the loop bench stops on the held run's check. CI repeats every row at every landing. Rows that are not met are listed in `signoff/pending`, with the reason.

| Row | Figure | tt | ss_hot | ff_cold | Limit | Bench | Status |
|---|---|---|---|---|---|---|---|
| osc_fmin | lowest frequency of the bands that run, GHz | 2.893 | 2.863 (band 55; 2.813 with the dead bands read as running) | 3.022 | at most 3.12 | osc | met |
| osc_fmax | highest frequency, GHz | 3.489 | 3.332 | 3.656 | at least 3.28 | osc | met on the schematic core; fails with the drawn core at ss_hot, whose band 0 reaches 3.176 GHz (see core_cover) |
| osc_overlap | smallest overlap of adjacent bands, MHz | 41.8 | 21.4 | 50.0 | at least 0 | osc | met |
| osc_stress | largest device voltage, V | 1.631 | 1.492 | 1.607 | at most 1.95 | osc | met |
| osc_span | smallest varactor span, band steps | 5.07 | 4.34 (4.28 with the dead bands) | 4.46 | at least 4 | osc | met |
| osc_*_ss_cold | fmin, fmax GHz; overlap MHz; stress V; span, at ss, 1.71 V, -40 C, passives high | | 2.727, 3.311; 30.4; 1.656; 4.41 | | as above | osc | met on the schematic core; fails with the drawn core at ss_hot and ss, 1.71 V, -40 C (see core_cover). The drawn core's fmax is 3.149 GHz at the crossing and 3.176 at ss_hot |
| osc_*_ff_hot | the same at ff, 1.89 V, 125 C, passives low | | | 3.107, 3.700; 45.8; 1.667; 5.19 | as above | osc | met (3.1255 GHz and 2.056 V with the previous set point) |
| osc_dead_bands | band runs whose swing falls with the tails at full current | 0 | 8 (bands 56 to 63 at the window's low end) | 0 | at most 0 | osc | open at ss_hot (project row) |
| osc_dead_bands_ss_cold, osc_dead_bands_ff_hot | the same at ss, 1.71 V, -40 C, high and at ff, 1.89 V, 125 C, low | | 0 | 0 | at most 0 | osc | met (project rows) |
| osc_unsettled_runs | band runs whose amplitude loop is still moving when read (integrator over 1.5 mV in 4 ns, tails not at full current) | 30 of 138 | 61 of 130 | 7 of 138 | at most 0 | osc | open (project row) |
| osc_unsettled_runs_ss_cold, _ff_hot | the same at ss, 1.71 V, -40 C, high and at ff, 1.89 V, 125 C, low | | 32 of 138 | 7 of 138 | at most 0 | osc | open (project rows) |
| drift_reach | varactor reach left after drift from -40 to 125 C, MHz | -33.4 | -30.0 | -47.3 | at least 0 | osc | open (project row) |
| tail_ratio | tail sensitivity, split over merged, band nearest 3.2 GHz | 0.203 | 0.308 | 0.206 | at most 0.5 (stretch 0.333) | tail | met, stretch met |
| tail_ratio_ss_cold, tail_ratio_ff_hot | the same at ss, 1.71 V, -40 C, high and at ff, 1.89 V, 125 C, low | | 0.224 | 0.474 | at most 0.5 | tail | met (the ff_hot run gave no value with the previous set point) |
| tail_ratio_mismatch | worst of six seeds at tt | 0.206 | | | at most 0.5 | tail | met |
| bandwidth | closed-loop -3 dB bandwidth, MHz (model, with the settled Kvco) | 3.24 | 2.66 | 3.12 | 1 to 4 | loopgain | met (2.48, 2.31, 2.46 with the start-up Kvco) |
| phase_margin | phase margin, degrees (model) | 59.0 | 62.7 | 58.6 | at least 55 | loopgain | met |
| lock_time | enable to lock, band search included, us (model) | 64.17 | 53.85 | 53.85 | at most 80 | model | met on the schematic core; fails with the drawn core at ss_hot and ss, 1.71 V, -40 C (see core_cover) |
| selftest_detect | a divided clock 0.5 % off flagged after, us (model) | 4.05 | 4.05 | 4.05 | at most 10 | model | met on the schematic core; fails with the drawn core at ss_hot and ss, 1.71 V, -40 C (see core_cover) |
| selftest_quiet | flags over 1 ms of lock (model) | 0 | 0 | 0 | at most 0 | model | met on the schematic core; fails with the drawn core at ss_hot and ss, 1.71 V, -40 C (see core_cover) |
| temp_track | lock or out_en drops over both ramps (model) | 0 | 0 | 0 | at most 0 | model | met |
| walk_period_model | period change margin during walks, % (model) | 0.103 | 0.071 | 0.060 | at least 0 | model | met (project row) |
| walk_period | period change margin, worst of 31 to 32, 32 to 31 and 31 to 30, one switching phase a walk, % | -0.049 | -0.595 | -0.477 | at least 0 | walk | out of reach for a binary bank (locked, with three recorded attempts), printed; no pulse lost |
| lock_typical, lock_corners | closed loop reaches and holds lock (`locked`) | no value | 1 | 1, but the bench fails its Kvco agreement (6.56 %) | at least 1 | loop | open: the tt run stops at the held run's settled check (see below and `signoff/pending`) |
|  | settled error before the step, last and worst of 50 cycles, ps |  | -15.4 | -6.6 (single run) | within 20 | loop, settling run |  |
|  | drift the two transistor runs share, ps a cycle |  | 0.22 | -0.03 | within 2 | loop, transistor runs |  |
|  | opening error of the late and early runs, ps |  | -0.98, -0.98 | +0.21, +0.20 | within 5 | loop, transistor runs |  |
|  | Kvco at the lock band: loop fit, loopgain's and the model bench's measurement, MHz/V | loopgain 80.2 alone | 68.9, 69.1, 69.1 | 78.7, 73.8, 73.8 | within 5 % of each other | loop |  |
|  | C1 charged more in the late run, mV |  | 3.71 | 7.20 (single run) | above 0 | loop, transistor runs |  |
|  | the logic's lock flag through d_cosim | 1 | 1 | 1 |  | loop, settling run |  |
| model_agreement | largest step-response difference from the model, % of the step | no value | 8.07 | 10.7 (bench failed) | at most 20 | loop | met |
| power | supply power of the analog blocks in lock, mW | no value (14.4 in a single run) | | | at most 30 at tt | loop, transistor runs | met |
| logic_failures, logic_cases, reset_unknowns | failed checks, cases, unknown outputs after reset | 0, 60, 0 (3 cases listed as misses, 6 checks) |  |  | 0, at least 6, 0 | logic | met; the listed misses are in `signoff/pending` |
| core_cover | margin by which the extracted drawn core covers 3.12 to 3.28 GHz, MHz (merged extraction) | +30.7 | no value (band 63 decays; band 0 gives -103.5) | +171.8 | at least 0 | core, vco_core configuration | open |
| ref_spur rows, jitter | | | | | | spur, noise | not built |
| flow rows, power_total_mw | | | | | | flow | not built |

Every short transistor run of the core starts from a settled amplitude state and checks it before it measures (design review Y17 and Y18). The integrating amplitude loop takes 50 to 100 ns to settle after a kick, and runs that ended before it acted read Kvco 25 to 38 % low and opened the ten-cycle runs 26 ps late at ff_cold. `benches/settled.py` makes a state from a run of the oscillator alone at the band and vctrl, with the integrator preset to 0.6 V and run again from the state it reached until it rests (at most three runs), and writes its integrator, steal node, tail gate, peak, replica, sources and varactor nodes as `.ic` lines with a kick scaled to its swing. A state is regulated when the peak sits within 20 mV of the replica and neither the integrator nor the swing moved over its last 5 ns, and its swing there is the set point. A run started from it must hold its swing within 2 % of the set point, and its integrator must move less than would shift the swing by 1 %, at the sensitivity read from the settled run's own trajectory (less the part that follows vctrl in the ten-cycle runs); a run that fails fails its bench. Every state at another vctrl is made the same way from the operating point, because the varactor bias recovers from the swing's push over about 150 ns behind 280 kohm, and states of different ages read a false curvature that the fit refused at ff_cold. The loop bench's held run and both ten-cycle runs start this way (the ten-cycle runs from the held run's end state), and `locked` also bounds each ten-cycle run's opening error at 5 ps. At the previous landing the ten-cycle runs at ff_cold opened with the swing still falling from its start-up level and drifted -2.25 ps a cycle together; the pump, which had been suspected, was not the cause. loopgain, the model bench and the loop's fit take Kvco at the lock band from settled states, and the loop bench also runs loopgain's and the model bench's own measurements at its band and fails when any two differ by more than 5 %. The model bench scales its band table about vdd/2 to the settled Kvco at the lock band. The osc bench, the walk bench and the core bench of the drawn configuration hold a run to the loop's rest point read from the integrator's rate (under 1.5 mV in 4 ns, about 2 % of the swing, with the peak within 20 mV of the replica) or accept it at full current. The osc bench cannot settle each of its 138 band runs within its budget yet, because each band runs 7 to 10 ns from the presets its neighbour left and the chain lags the bands' need, so it counts the runs still moving in `osc_unsettled_runs`, which is open.

Bench CPU time a run in the CI run above, against the plan's budgets. This machine ran identical decks at 2.1 to 2.8 times the CPU time of the previous landing's CI run: the tail bench, unchanged, took 3.4 to 4.6 CPU minutes a run against 1.27 to 1.66, and the loop bench's settling run, unchanged, 21.7 to 25.9 in single runs against 9.4 to 9.8. The whole CI run is therefore far over 200 CPU minutes on this machine, and every bench is over its line. The settled starts cost the walk bench a settling run of band 31 (about 40 % more simulated time), loopgain and the model bench three settled states each, and saved the loop bench one of its two held runs and about a third of each ten-cycle run.

| Bench | CPU minutes a run | Budget | Source |
|---|---|---|---|
| osc | not printed (a plain deck); 13 to 25 in single runs on this machine | 5 | single runs |
| tail | 3.4 to 4.6 (eleven runs) | 1.5 | CI run |
| walk | 6.3, 5.9, 6.4 | 3 with its phases | CI run |
| loop | 46.8 at ss_hot; 48.6, 42.4, 54.3 in single runs during the work (settling run 24.0, 21.7, 25.9 of it) | 18 | CI run and single runs |
| loopgain | 8.9, 8.0, 9.0 | 2.5 | CI run |
| model | 36.7, 27.8, 38.2 | 5 | CI run |
| logic | about 2 | 1 | single run |
| core (drawn core) | 2 to 4 in single runs | 3 | single runs |

The crossing rows run the oscillator bench at ss, 1.71 V, -40 C with high passives and at ff, 1.89 V, 125 C with low passives. `drift_reach` and `walk_period_model` are the project's own rows. The oscillator's tuning curves are in `doc/plots/tuning.png` and the lock transient in `doc/plots/lock_transient.png`, both drawn from the tt runs of the previous landing's CI run (the osc figures are unchanged; the lock transient was made with the start-up swing and has not been redrawn), and the datasheet gives Kvco, the step and the amplitude at every corner and crossing.

The band drifts 39 to 70 MHz from -40 to 125 C at a fixed vctrl, more than the varactor reaches, so in lock the logic walks the band one code when vwin shows vctrl more than 0.3 V from mid-supply. The model's ramps (165 C in 1 ms, both ways, at each corner's process and supply) lose no lock. The model sees a walk only as a change of tuning curve, so its `walk_period_model` row judges the loop's response alone, and the transistor walk bench judges the hit on the tank. Each bank bit has a pull device on each switch drain, gated with its switch, that takes the drains to a regulated on-state rail (von, near 0.6 V) within an output period, and two nmos return the bit's bias resistors to von when it is on and to voff (near 0.39 V) when it is off, so no DC current flows through them. A switch's gate edge moves its drains by about the two rails' difference, so the drains land near their new rail by themselves. With this bank a walk across the major carry (31 to 32 and back) loses no output pulse, where the calibrated loop's bank lost pulses at ss_hot. What remains is the binary bank's carry: the closing capacitors draw their charge from the tank, so one period moves by about the closing capacitance over twice the tank's, times the tank voltage across the switch at that instant, up to about 6 ps (1 % of clk1g6) at the worst switching phase (design review Y6 and Y8). The locked limits mark `walk_period` out of reach for a binary bank, with its three recorded attempts, and the row stays printed with its worst figure. A walk across a major carry should be expected to move one output period by up to 1 %, and CTRL.track_hold lets the integrator choose when a walk happens. The walk bench settles the amplitude loop first: a 100 ns run of band 31 at the walk's vctrl, run again from its own end state until the loop rests (at most three runs), gives the state (integrator, steal node, tail gate, peak, replica, sources, varactor gates and wells) that the walk and the single-band runs start from; the bench checks it before the first walk and prints the peak against the replica at each walk. With the loop settled the worst margins read -0.049, -0.595 and -0.477 % at tt, ss_hot and ff_cold (band 31 runs at full current at ss_hot), against -0.328, -0.512 and -0.228 % before. The bench still walks at one switching phase a walk, and the eight or more phases over two tank periods that the worst case needs come with the redrawn core. Each run is a deck of its own that goes through the varactor retry that the tail bench also uses (the whole deck again with every step limit 0.8 times finer, at most three times), and every deck of a run takes the step level that the walk itself needed, because the step alone moves band 31's period by about 0.035 %.

The amplitude loop integrates, so the swing has no static error that follows the bias current. Its set point is 0.73 of the Vgs of a 512/0.5 nfet diode held in weak inversion by a feed of nominally ibias/32, so it holds over supply and falls about 28 % from slow and cold to fast and hot. That fall is what the crossings that pair temperature against the passives need: cold and slow, the swing must stay above the level where the merged-tail reference sits on its own peak of frequency against current, and hot and fast it must be low enough for the tail ratio and the pair's stress. The held swing runs from 0.59 V at ss, 1.71 V, -40 C to 0.53 V at ff, 1.89 V, 125 C (tail bench). After bias_en the set point and the swing settle within 1 % in 0.75 us at ss, 1.71 V, -40 C with high passives (`powerup` bench, schematic, run by hand), before the calibration's first band count at 2.1 us. The four crossings that the corners can't pair (the kit's res and cap corners against process and temperature) are run by hand and recorded in `doc/crossings.rst`; every osc and tail row holds at all four on this set point. At ss_hot the lowest bands (56 to 63) at the pump window's low end do not sustain oscillation with the tails at full current; the calibration never reaches them there, and the item is listed as `start_margin`.

The osc bench counts such bands in `osc_dead_bands`. Each band run starts from a kick scaled to the previous band's swing and lasts 7 or 8 ns, too short to see a slow decay end, so the deck records each run's swing over the first and the last nanosecond of its last 5 ns and the detected peak against the replica, and `benches/osc_bands.py` counts a run as dead when that swing falls by more than 3.3 % with the peak 80 mV or more under the replica (the integrator near its floor, so the tails take full current). A dead run's frequency and swing stay out of fmin, fmax, the overlap, the span, the reach and the swing, which are judged on what ran, and the count row fails. In single runs tt counts none and reads as before; ss_hot counts bands 56 to 63 at the low end and reads fmin 2.863 GHz (band 55), the smallest swing 0.271 V and the span 4.34 steps (2.813 GHz, 0.115 V and 4.28 with them). 100 ns runs of the bench's circuit at 1.71 V with the tails at full current hold band 53, slow band 54 near 0.64 V peak to peak and decay from band 56 on.

The oscillator core is drawn by `layout/vco_core.py` (`make build` writes `build/layout/vco_core.gds`, and `make layout-plot` redraws `doc/plots/layout.png`) and checked by `signoff/vco_core.toml`. It matches its schematic in Magic and netgen (the schematic less its estimated wire loads, with each varactor's vm written out as repeated units), and KLayout's deck finds nothing. Magic's full rules mark every varactor finger with licon.16, as they do on the kit's own generated varactor cell. The core measures 82.3 by 689.3 um (56,727 um2) and carries 3168 fF of extracted wiring, of which the 512 um set point diode and its longer ladder add about 160 fF on DC nodes, and the tank nodes keep 154 and 164 fF. Its extraction runs 5.4 % low in band 0 and 2.9 % low in band 63 at tt against the schematic (hand runs of the oscillator bench's circuit), because the tank's routing, the MIM rims and the switches' finger coupling add about 150 fF to each tank node against the 20 fF estimated. The `core` bench of the drawn configuration judges `core_cover` on the extracted core. It runs band 0 at the pump window's high end and band 63 at its low end. Each end starts from a preset amplitude loop, runs for 30 ns and is run again from the state it reached, for twice as long each time and at most three runs, until its frequency, swing and integrator hold still. In single `signoff sim` runs, with the machine's load average at 4 to 6 on 8 cores, it took 2.2, 4.0 and 3.4 CPU minutes at tt, ss_hot and ff_cold. At ss_hot band 63 decays with the tails at full current (time constant 38 to 52 ns), on the extracted core and on the schematic alike, so that corner gives no value. The benches of `signoff/domainclock.toml` still simulate the schematic with its estimated wire loads, because on the merged extraction neither the core nor the run time is ready (design review, X7). There the osc bench reads a span of 3.09 band steps at tt and takes 11.2 CPU minutes against its 5, and the loop bench ran past its 60 minutes at tt and ff_cold (55 CPU minutes each) and cannot lock at ss_hot, where the drawn core puts 3.2 GHz at vctrl 1.72 V, above the pump window. A trial bank sized on the extraction evened the carry (span 6.46 steps at tt) and met `core_cover` at tt and ff_cold, but failed at ss, 1.71 V, -40 C, so it was kept out (failure notes). The earlier reading of 300 % for `model_agreement` on the extraction came from the loop bench's fit: its three oscillator-alone runs ended at different step limits after varactor retries, which read as a false curvature that turned the fitted oscillator over inside the pump window. They now run at one step limit, and a fit whose slope turns inside the pump window fails the bench. The tail bench cuts its open cores from whichever vco_core it is given, by net, so on the extraction all three of its cores are drawn. In one ss_hot run of the core bench on each, the extracted core took 2.4 times the schematic's CPU time.

Magic's netlist of the core is flat and finger by finger, with 573 devices (239 nfet, 92 pfet, 56 varactor units, 32 MIM and 154 resistor segments) against the schematic's 167 instances. `make pex`, part of `make build`, has `signoff extract` write it into `build/layout/magic/`, and `layout/merge_parallel.py` then merges each group of parallel devices that agree in model, nodes, size and junction areas into one instance with m=N, which ngspice evaluates once. That leaves 316 devices and moves no node and no capacitance. A MOSFET's source and drain may be exchanged along with their areas, and so may a resistor's ends. A merged MOSFET, MIM or resistor also gets mult=N, so that its mismatch spread is that of N devices. The varactor model takes no mult, so under mismatch samples a merged group of 28 units would move as one unit with one unit's spread. No mismatch row simulates the drawn core yet. `signoff/vco_core.toml` names the merged netlist as the core's `extracted` netlist, and signoff matches it to the schematic and finds all 3168 fF of Magic's wiring in it. The core bench since runs on it. Single `signoff sim` runs at tt, with the machine's load average at 5 to 7 on 8 cores, gave these CPU minutes (the osc bench at 27 C):

| Bench | schematic | Magic's netlist | merged | Magic's netlist against merged |
|---|---|---|---|---|
| core | | 1.21 | 0.43 | all 19 printed values identical, core_cover 30.6847 MHz |
| osc | 5.93 | 24.5 | 8.17 | every row identical, 7 of 274 figures differ by at most 2e-6 of their value |
| walk | 1.24 | 5.11 | 1.79 | walk_period -0.490394 % on both, 37 figures within 1.2e-4 of their value |
| loopgain | 2.19 | not run | 5.72 | |
| loop | 18.0 | not run | 25.7 | |
| model | 8.82 | not run | 11.02 | |
| tail, two decks, all three cores extracted | 1.71 | not run | 2.46 | band 25 on the schematic, band 8 on the merged extraction |

The tail bench on the merged extraction (single `signoff sim` runs of `signoff/domainclock.toml` with the drawn core's block added, not committed) meets every tail row:

| Condition | band | swing (V) | tail ratio | CPU minutes |
|---|---|---|---|---|
| tt, 27 C | 8 | 0.635 | 0.050 | 2.46 |
| ss_hot | 0 | 0.526 | 0.313 | 1.97 |
| ff_cold | 26 | 0.729 | 0.015 | 2.99 |
| ss, 1.71 V, -40 C, passives high | 0 | 0.649 | 0.465 | 2.56 |
| ff, 1.89 V, 125 C, passives low | 35 | 0.556 | 0.197 | 2.14 |
| six seeds at tt | 8 and 9 | 0.598 to 0.669 | 0.014 to 0.053 | 2.2 to 3.8 |

The slow crossing misses the stretch goal of 0.333. The same decks on the schematic read 0.203, 0.308, 0.206, 0.224 and 0.474 at those five conditions, within 1.4 % of the CI run's figures above. At ss_hot and its crossing the band nearest 3.2 GHz is band 0, the highest, at 3.158 and 3.119 GHz. The third seed's regulated deck ran at a step limit two levels finer.

On Magic's netlist the osc bench ran past its 20 minutes, so its figures come from a rerun with a longer time-out in a local configuration. The merged netlist is the same circuit evaluated as fewer devices, some with source and drain exchanged, so the two differ only by rounding, which the adaptive time step carries into the last digits.

The closed loop at each corner runs in two parts, because the whole loop on transistors takes far more than 30 CPU minutes a corner (see the design review's run-time table). The settling run uses the Verilog-A oscillator and dividers (`benches/va/vco_div.va`) with every other block on transistors and the Verilated logic through d_cosim, preset to the band and in ACQUIRE with LOCK_WINDOW at 4. It acquires from vctrl at mid-supply, and at 3.5 us the reference's edges move 500 ps later, which is the phase step that the model is compared on. The Verilog-A frequency is fitted to a held run of the ten-cycle deck itself, with its time step and options, and its fb_clk edge takes div16's rise time measured there, because the detector's delay depends on that edge. Then ten reference cycles run on transistors alone, started at vctrl and C1 of the settling run just before the step, once with fb_clk 50 ps late and once 50 ps early against the settled error; vctrl is held at its start value while the tank starts. `locked` is 1 only when the settling run holds every edge within 20 ps over the 50 reference cycles before the step, with no edge gained or lost and vctrl (averaged over each cycle) moving less than 2 mV, no edge is gained or lost after the step, both transistor runs show exactly ten fb_clk edges, C1 is charged more in the late run, and the drift the two runs share is under 2 ps a cycle. The step waits until 3.5 us because at ss_hot the acquisition leaves a tail in the loop's zero near 200 kHz, which still creeps by about 2 ps from 2.5 to 2.9 us. The model compared with it has the varactor wells behind their resistor as a branch of the filter, read by its oscillator, and its pump stops at the instant vctrl leaves the pump window.

## Use

These are the commands:

| command | what it does |
|---|---|
| `make check` | builds everything from source, runs the project's own tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `make lock` | builds everything, runs the closed loop at typical, and writes `doc/plots/lock_transient.png` |
| `make plots` | runs the oscillator bench at typical and redraws `doc/plots/tuning.png` |
| `make build` | the Verilog-A model, the open cores of the schematic for the tail_check deck, the C++ model and its commands, the Verilated logic for the logic bench, the d_cosim library for the loop bench, and the drawn core's GDS with its LVS netlist |
| `make layout-plot` | redraws `doc/plots/layout.png` from the drawn core |
| `make test` | the model's own tests (`make model-test`) and the pytest tests of the bench measurements |
| `make rtl-lint`, `make reset-test` | Verilator and Yosys lint of `rtl/`, and the Icarus reset test |
| `make logic-sweep` | the logic bench with the band sweep at 20 reference phases a point (about 5 CPU minutes, outside CI) |

`make check` is the test command, and `.ci/run` runs it after installing what it needs (gnuplot-nox, g++, make, Icarus and Verilator where missing, and pytest). While designing, one bench runs at one corner with `signoff sim signoff/domainclock.toml BENCH --corner tt`.

The project needs the `signoff` command, which judges every row of the specification against the benches. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means everything that failed is on the pending list. The other tools are ngspice 45, OpenVAF, Verilator 5, Icarus Verilog, g++ with C++17, Python 3 with pytest, gnuplot and the SKY130 kit under `$PDK_ROOT`.

## Files

| folder | contents |
|---|---|
| `spice/` | one flat subcircuit a block, and the top `domainclock.sp` |
| `layout/` | the oscillator core's klayout.db script |
| `rtl/` | the logic, `domainclock_ctrl` and its synchroniser, with its description and register map in `rtl/README.md` |
| `model/` | the C++ event-driven loop model around the Verilated logic, its commands and tests (`model/README.md`) |
| `benches/` | ngspice decks, the command benches (loop, loopgain, model, logic, tail, walk) and their measurements, the Verilog-A model, the d_cosim wrapper |
| `signoff/` | the configurations (the PLL's models and the drawn core), the copies of the locked limits, the pending list |
| `tests/` | tests of the project's own measurement code, their cases, and the planted faults |
| `doc/` | datasheet, design review, failure notes, crossings record, plots |
