Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below is a failing case worked by hand
on the plan, with the fix that went into the design and the test or run that
covers it. Where that test does not exist yet, the row of ``signoff/pending``
that stands for it is named.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 32-cycle first trial resolves about 12 band steps, so the binary
       search can end four steps off and raise cal_fail.
     - blocks lock
     - Every trial counts 512 cycles, then the result and its neighbour are
       counted over 1024 cycles and the nearer one is kept.
     - Logic bench band-table sweeps (both tie rules, -6 to +6 % in 0.1 %
       steps) and ``lock_time`` in the model bench.
   * - R2
     - Logic clocked by ref_clk alone samples fb_clk inside its setup window
       in lock and aliases during search.
     - blocks lock and self-test
     - fb_clk domain with a free-running Gray counter, sampled into ref_clk
       through two flops at window boundaries.
     - Logic bench with fb_clk offsets of 0, +-20 ps and +-1 ns, and the
       reset test with fb_clk stopped; the flow report is pending
       (``flow``).
   * - R3
     - A loop pinned 0.2 % off passes a windowed frequency check while it
       slips a cycle every 5 us.
     - wrong pass
     - Lock and loss of lock judge the accumulated count difference;
       ``lock_time`` counts only a lock that holds.
     - Logic bench cases pinned 0.05, 0.2 and 0.35 % off, both signs, and a
       drift past the varactor's reach.
   * - R4
     - A beta-multiplier pump current makes Icp R1 rise 1.4 to 1.5 times at
       ss_hot, so bandwidth and margin fail.
     - blocks bandwidth
     - The pump's reference is a fixed fraction of vdd across a res_high_po
       resistor of R1's width, inside ``bias``. R1 = 28 kohm, C1 = 20 pF,
       C2 = 1.0 pF, Icp = 200 uA.
     - ``bias`` and ``pfdcp`` benches at three corners (Icp R1); the model
       ``loopgain`` bench (``bandwidth``, ``phase_margin``) at every
       corner.
   * - R5
     - A varactor span of two steps leaves no reach for drift after search.
     - blocks lock
     - Span of at least four steps at every corner; the oscillator bench
       measures drift over temperature.
     - ``osc_span`` row and the drift figures of the ``osc`` bench.
   * - R6
     - Drains and coupled gates peak near 2.6 V at ff_cold, and an off bank
       switch sees 2.44 V from gate to drain.
     - device stress
     - Stress defined over every terminal pair; varactors AC-coupled with
       their own bias, amplitude near 0.7 V, bank off-state drains biased
       near vdd/2.
     - ``osc_stress`` row at every corner.
   * - R7
     - Resetting div2 during a re-search stops the output with runts.
     - spine hazard
     - div2 is never reset; outdrv has a gate retimed by clk1g6; out_en is
       high only in LOCKED.
     - ``outdrv`` bench at ss_hot and ff_cold (narrowest pulse); the logic
       bench's re-search cases and its rule that no divider reset comes
       while out_en is high.
   * - R8
     - The two-run substitute for the transistor loop was not justified.
     - blocks lock rows
     - The loop bench runs the whole loop on transistors where that takes
       under 30 minutes a corner.
     - ``loop`` bench timing, recorded in the table below.
   * - R9
     - The spur budget's arithmetic was 28 dB off.
     - margin
     - The budget allows 8 mV of ripple at 50 MHz/V, and the reset overlap
       is held to 1.2 ns at ss_hot.
     - ``pfdcp`` bench (overlap); the ``spur`` bench is pending.
   * - R10
     - The pump's in-band jitter was about twice its budget line.
     - margin
     - The pump, R1 and bias get 0.55 ps at ss_hot, 0.62 ps in all.
     - The model's jitter integration and its tests exist; the row waits
       for the noise bench (pending, ``noise_bench``).
   * - R11
     - The CI time was understated.
     - margin
     - About 160 CPU minutes, near 30 minutes on 8 cores.
     - CI prints its wall time.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Calibrated at -40 C and heated to 125 C, the coil's Q falls from about
       15 to 8 and moves 3.2 GHz by about 18 MHz, more than the one band step
       of reach left on a side. No row measured it.
     - blocks lock in service
     - The coil's series resistance has the metal's temperature coefficient,
       and the oscillator bench measures the drift of one band between -40 C
       and 125 C and the reach left on each side.
     - ``drift_reach`` row of the project's configuration.
   * - S2
     - With the reference stopped, every ref_clk decision stops, so lock,
       out_en and bist_pass stay high while the oscillator runs away.
     - wrong pass
     - A watchdog on fb_clk clears lock, out_en and bist_pass asynchronously
       when ref_clk shows no edge for 16 fb_clk cycles.
     - Stopped-reference case of the logic bench.
   * - S3
     - An old self-test pass still shows after a re-lock, before the new
       window has run.
     - wrong pass
     - bist_done and bist_pass clear on leaving LOCKED and on bist_start; a
       lock lost inside a window records a fail.
     - Re-lock and 0.5 % self-test cases of the logic bench.
   * - S4
     - Stepping the tail current only upward can land both points either
       side of a turning point and report a false null.
     - wrong pass
     - The tail bench steps 10 % down as well as up and reports the larger
       ratio.
     - ``tail_ratio`` row.

Review of the first loop
------------------------

The first landed loop was reviewed by reading its netlists and the loop
bench's waveforms at tt, by running every block bench at the four crossings of
the specification's ranges, and by taking the oscillator's drift over
temperature apart by source. T3, T5, T6 and T9 concern the pump's ripple and
offset, and are repaired together with the spur bench.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The Verilog-A fit read div2 before the amplitude settled and came out
       0.17 % fast, so fb_clk walked 17 ps a cycle in both ten-cycle runs
       while ``locked`` read 1.
     - wrong pass
     - The fit comes from the settled transistor oscillator at the settled
       vctrl, with the ten-cycle runs' own time step and options.
     - ``lock_typical`` and ``lock_corners``: the loop bench fits the level of the Verilog-A oscillator from a held run of the ten-cycle deck itself and prints ``shared_drift_ps_per_cycle``.
   * - T2
     - pump_en's edge couples into the vbn filter and holds the pump near
       half current for about a microsecond.
     - margin
     - pump_en steers the mirrors' drain currents to the switches or to a dump device, so the mirrors' sources and gates no longer move.
     - ``cp_enable`` design bench at tt, ss_hot and ff_cold: vbn moves 1.5 to 1.8 mV and the current is within 1.7 % 50 ns after pump_en.
   * - T3
     - The up and down switch drivers differ by one inverter stage, which
       gives an 11.7 mV spike on vctrl each cycle and about 9 ps of offset.
     - margin
     - Equal stages on both sides.
     - Comes with the spur bench; pending (``spur_bench``).
   * - T4
     - The varactor wells put 64 mV peak to peak at 6.4 GHz on vctrl.
     - margin
     - A resistor and 0.5 pF between vctrl and the varactor wells inside vco_core (10 kohm at first, about 4 kohm since the loop gain took the wells' pole); the loop bench's Verilog-A top takes the same lines and a measured stand-in for the wells.
     - ``osc`` bench figure ``vctrl_ripple_mv`` (0.6 to 1.0 mV at the five conditions with 10 kohm, 1.4 to 1.9 mV with about 4 kohm).
   * - T5
     - The dummy buffer has about 35 degrees of margin and its 16 uA tails
       let the dummy node sit 225 mV from vctrl during acquisition.
     - margin
     - Compensation and tail current for the pump window's slew.
     - Comes with the spur bench; pending (``spur_bench``).
   * - T6
     - The pfdcp bench reads the offset on one edge and the charge on the
       next, and feeds an ideal 20 uA reference.
     - cosmetic
     - One edge for both, and the real bias block.
     - Comes with the spur bench; pending (``spur_bench``).
   * - T7
     - At ss, 1.71 V, -40 C with high passives the top band reached only
       3.266 GHz with 2.073 V of stress and 1.98 steps of span, and hot with
       low passives the bottom band stayed at 3.136 GHz.
     - breaks rows
     - The bank is about 10 % wider, bits 3 to 5 are enlarged to binary weight, C1 is 0.62 pF and the varactor 1.5 times larger.
     - The oscillator's rows at both crossings (``osc_*_ss_cold``,
       ``osc_*_ff_hot``).
   * - T8
     - The osc bench fed an ideal 50 uA, while the bias block gives 31.5 to
       79 uA at the crossings; with the real block the stress at ss, 1.71 V,
       125 C, low passives was 2.275 V.
     - breaks a row
     - The amplitude loop compares peak followers on the tank with a replica set from a res_high_po ladder on vdd, and ibias_vco only sets the tail's range. The osc and tail benches take the real bias block.
     - ``osc_stress`` rows at every corner and both crossings; at ss, 1.71 V, 125 C, low passives (a hand run, not a row) the stress is 1.796 V.
   * - T9
     - At ss, 1.71 V, -40 C the pump leaves +12.1 fC at zero phase error and
       a static offset of -40.8 ps.
     - margin
     - The switch-over timing at slow and cold.
     - ``ref_spur_ss_cold``, with the spur bench; pending.
   * - T10
     - The bias bench judged start-up against a fixed 45 uA, while the bias
       settles at 31.5 to 33.7 uA at two crossings.
     - cosmetic
     - Start-up is judged against the block's own settled current.
     - ``bias`` design bench at the three corners and both crossings.
   * - T11
     - The osc bench read the lowest bands before their amplitude settled
       (band 63 at ss_hot 2829.2 MHz after 2.5 ns, 2821.3 MHz after 16 ns).
     - margin
     - Every run settles 5.5 ns from the neighbouring band's state with its kick rescaled, and the first far-end run settles 25 ns.
     - ``osc`` bench; 25 ns runs of bands 0, 31, 32 and 63 at ss_hot moved the figures by at most 0.85 MHz.
   * - T12
     - A band drifts 34 to 59 MHz from -40 C to 125 C at fixed vctrl, more
       than the varactor reaches.
     - blocks lock in service
     - The band walk of the plan's "Temperature tracking". ``drift_reach``
       stays as the varactor's own figure.
     - ``temp_track`` (model bench ramps at every corner) and ``drift_reach``, which stays pending.
   * - T13
     - The same open core gave a tail ratio of 0.171 in the tail bench and
       0.42 in a deck that stepped each core by 10 % of its measured current.
     - margin
     - Each open core is stepped by 10 % of its own measured tail current and the currents are printed. The split core sits at its frequency peak, so the ratio depends steeply on the operating current (0.135 at 4.3 mA, 0.94 at 3.9 mA at tt), and the first bench ran the open cores about 2 % above the regulated current. The deck that gave 0.42 was not reproduced.
     - ``tail_ratio`` rows; the ``tail_check`` design bench steps the tail gate instead and agrees within 0.01.

Review of the tracking change
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - A walk across the major carry switches all six bank lines, and 100 ps
       of skew between them shortens one output period by about 8 ps.
     - hazard
     - Band-line drivers inside vco_core, two inverters a bit tapered to each switch, hold the skew at the switch gates to 2 to 6 ps. A walk across the major carry still changes one period by 2 to 7 %, because 32 units of MIM close with their drains at vmid and kick the tank's phase.
     - ``walk`` bench and row ``walk_period`` (pending), and the model's ``walk_period_model`` row; STATUS.walk_request and CTRL.track_hold in the logic bench.
   * - U2
     - A temperature-flat varactor bias raises the tail ratio at ss_hot by
       1.42 times, which would break the mismatch row.
     - blocks a row
     - Three varactor biases were compared on span and tail ratio at every corner, both crossings and the six seeds. The two stacked diodes (-1.4 mV/C) gave the lowest tail ratio at every condition and were kept.
     - ``tail_ratio``, ``tail_ratio_mismatch`` and the ``osc_span`` rows.
   * - U3
     - Requiring the error to move toward zero in both ten-cycle runs fails a
       working loop, since ten cycles correct only about 25 ps of 50 ps.
     - false fail
     - The runs print the drift they share, which must stay under 2 ps a
       cycle, and the sign is read from C1's charge.
     - ``lock_corners``; the loop bench requires the shared drift under 2 ps a cycle and C1 charged more in the late run.
   * - U4
     - With two crossings, a 64-band model table and the fault reruns, CI
       would take 186 to 271 CPU minutes.
     - margin
     - The loop-gain rows move to a short loopgain bench, the model builds
       its band table from a few fitted bands, and CI stays under 200 CPU
       minutes.
     - CI prints its wall time; the loopgain bench (``bandwidth``, ``phase_margin``) and the model bench's fitted band table.

Review of the calibrated loop
-----------------------------

The loop with its logic, model and band walk was reviewed by reading its
netlists, benches, RTL and model, by rerunning the walk bench with probes and
variants at ss_hot and tt, the loopgain, model and loop benches at tt, the logic
bench with 21 added cases and a trial stock flow of the logic, and by running the
osc, tail, bias and vwin benches at conditions that CI does not run. V11 to V14
concern the model and are repaired together with the spur and noise benches,
and V10 (the logic's power) with the flow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A walk from band 31 to 32 at ss_hot: bit 5 closes with its drains at
       vmid, stays half on for tens of ns, the swing falls from 0.86 to
       0.11 V and clk1g6 loses pulses (-95.1 %; -4.1 % at tt).
     - breaks a row
     - A pull device on each switch drain, gated with its switch and 5 % of
       the switch's width, takes the drains to the on-state rail von (about
       0.6 V) within an output period. The carry walk then loses no pulse,
       and walk_period reads -0.250, -0.532 and -0.214 % at tt, ss_hot and
       ff_cold: the bank's drains settle in a few ns, and the tank's own
       response to the carry (4 to 5 ps on one period, then a 0.2 to 0.3 %
       overshoot of the new band for about 5 ns) still misses the 0.05 %
       allowance.
     - ``walk`` bench, row ``walk_period`` at every corner.
   * - V2
     - In the same walk vlow rose from 0.154 to 0.298 V and vmid sagged from
       0.862 to 0.70 V, both recovering over more than 100 ns.
     - breaks a row
     - vmid and vlow are replaced by two regulated rails, voff (a flipped
       voltage follower, about 0.39 V) and von (a super source follower,
       about 0.6 V), each on its own ladder tap less a replica Vgs, with 3.2
       pF each. In the walks voff moves 4 to 5 mV and von 26 to 28 mV for a
       few ns, which misses the 10 mV aim.
     - ``walk`` bench, which prints the references' worst excursion.
   * - V3
     - The walk bench took the step's share from a period that had not
       settled: 0.466 % one way and 0.297 % back at tt.
     - margin
     - The walk bench runs bands 30, 31 and 32 alone at the same vctrl and
       takes each step's share from their settled last eight periods (drift
       under 0.014 %).
     - ``walk`` bench.
   * - V4
     - The model switches tuning curves, so its period change during a walk
       is at most one step by construction and cannot see a hit on the tank.
     - false assurance
     - The model's walk rows judge the loop's response only, and the
       documents say so; ``walk_period`` on transistors judges the hit.
     - ``walk_period_model`` (model), ``walk_period`` (transistors).
   * - V5
     - At ss, 1.89 V, 125 C with low passives the pair's drain-source
       voltage reaches 1.994 V, because the set point is a fraction of vdd.
     - breaks a row
     - An integrating amplitude loop whose set point is 0.545 of the Vgs of
       an nfet diode fed with ibias/8, so the swing follows neither vdd nor
       the bias current. It holds the swing in the lowest bands too, where
       the old loop let it sag, so the stress at this crossing rose to 2.131
       V (hand run) and osc_stress_ff_hot to 2.043 V. The set point now
       comes from a 512/0.5 nfet diode in weak inversion, fed nominally
       ibias/32, tapped at 0.73, so it falls about 28 % from slow and cold to
       fast and hot. osc_stress_ff_hot reads 1.667 V and the hand crossing
       1.808 V.
     - ``osc_stress`` at every corner and both crossings, and the recorded
       run in the crossings record.
   * - V6
     - At ss, 1.71 V, -40 C with high passives the swing regulates to
       0.528 V, the merged-tail reference sits on its own peak and the tail
       ratio reads 2.49; the bench measured band 28 at 3.016 GHz there.
     - breaks a row
     - The same loop, and the tail benches search the band nearest 3.2 GHz at
       their own condition. tail_ratio_ss_cold reads 0.270 (band 7);
       tail_ratio_ff_hot missed at 1.091 (band 51, swing 0.735 V) until the
       falling set point of V5, with which it reads 0.482 (band 53, swing
       0.527 V) and tail_ratio_ss_cold 0.221 (band 7).
     - ``tail_ratio_ss_cold``, ``tail_ratio_ff_hot``.
   * - V7
     - vctrl pinned 0.05 % off: lock rose 35 times in 1 ms, with a self-test
       pass after each relock and no cal_fail.
     - hazard
     - A loss of lock moves the sequencer to LOST, with lock, out_en,
       bist_done and bist_pass low. out_en returns only after a new search
       (auto_recal, now default 1, or recal) or after software clears
       lol_seen, each followed by a full qualification and a new self-test.
     - Logic bench cases slip_hold at 0.05 and 0.09 % both ways (lock rises
       at most once in 1 ms) and slip_research (every later lock follows a
       search).
   * - V8
     - enable low drops out_en, vco_en and bias_en on the same reference
       edge, while outdrv's gate needs live clk1g6 edges to close cleanly.
     - hazard
     - vco_en and bias_en are held until out_en's fall has passed two fb_clk
       or two ref_clk flops, 16 to 32 clk1g6 periods, in every power-down.
     - A rule in every logic bench case: vco_en and bias_en never fall while
       out_en is high or less than 5 ns after it fell.
   * - V9
     - With the reference stopped and enable low for 10 us, bias_en, vco_en
       and pump_en stayed high (about 12 mA).
     - hazard
     - enable's fall clears the sequencer, flags and counts asynchronously,
       and the power-down delay is counted on fb_clk while the oscillator
       runs.
     - Logic bench cases ref_stop_enable_fall_3 and ref_stop_enable_fall_12
       (oscillator off 14.1 and 14.6 ns after enable falls).
   * - V10
     - A trial stock flow drew 3.58 mW at its default activity, mostly in the
       clock network of 329 flip-flops, against 0.18 mW planned.
     - budget
     - Comes with the flow: power from an activity the logic bench records,
       and the counters idle in lock gated.
     - ``flow`` and ``power_total_mw`` (pending).
   * - V11
     - A 500 ps step drives vctrl into the pump window's typed floor, so
       ``model_agreement`` scores a pump 1.4 times too strong at 8.0 %.
     - false pass
     - Comes with the spur and noise benches: a step of at most 50 ps,
       natural frequency and damping scored, window and delay measured.
     - ``model_agreement`` (to be rescored).
   * - V12
     - The model is compared with a Verilog-A loop that shares its fit, and
       a pump at a fifth of its current would still read locked.
     - false pass
     - Comes with the spur and noise benches: the two ten-cycle runs'
       half-difference compared with the model cycle by cycle.
     - ``lock_corners``, ``model_agreement`` (to be rescored).
   * - V13
     - The model bench's band table puts Kvco 22 % low at tt (65.4 against
       83.8 MHz/V).
     - margin
     - Comes with the spur and noise benches: gains from the varactor's
       capacitance at vdd/2 and at the vwin thresholds.
     - model bench (to be repaired).
   * - V14
     - Bandwidth and margin are judged at vdd/2 only, while tracking holds
       vctrl anywhere between the vwin thresholds.
     - margin
     - Comes with the spur and noise benches: both figures at all three
       points, each judged.
     - ``bandwidth``, ``phase_margin`` (to be extended).
   * - V15
     - Smaller findings of the same review: the self-test's 0.5 % detection
       came from the lock detector; the spare trial phase had no exit and
       SEARCH no time-out; BIST_TOL of 0 and a walk hold-off of 0 were
       accepted; a LOCK_WINDOW write acted at once; ``make build`` left out
       two model commands.
     - margin
     - The model bench prints the self-test window's own detection apart from
       the lock detector's. The spare trial phase goes to OFF, a search
       longer than 10,376 cycles ends in CAL_FAIL, BIST_TOL writes below 2
       read as 2 and a hold-off of 0 as 1, LOCK_WINDOW is taken at the next
       qualification, and ``make build`` builds every model command. The
       window itself cannot flag the 0.5 % clock before the lock detector,
       because both act on two counts of the same sample (listed as
       ``selftest_window``).
     - Logic bench cases search_spare_phase, search_timeout, registers and
       register_floors_lock_window; the model bench's selftest_window_misses
       and selftest_lock_drop_us.

Review of the repairs' plan
---------------------------

The repairs' plan was reviewed by one reviewer, who worked its changes by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - After a loss of lock with out_en alone held low, lock requalifies in
       10.24 us and the old bist_pass stands, so the pins read locked and
       tested with the clock gated.
     - hazard
     - The LOST state of V7, with all four flags low, out_en in STATUS, and a
       held walk that goes once the lock detector's difference has stood at
       one count for 64 cycles.
     - The slip cases, the rule in every case that lock and bist_pass are
       never high while out_en is low, and walk_held_to_pump_edge (band 28 to
       27, vctrl peak 1.400 V, lock held).
   * - W2
     - Taking vdd out of the set point still leaves swings of 0.556 to
       0.82 V, because the loop's static error follows the bias current.
     - blocks rows
     - The integrating loop of V5, with its range sized at the least bias
       current; the osc bench prints the swing (0.36 to 0.85 V over the
       corners and crossings). With the falling set point of V5 the held
       swing runs 0.44 to 0.81 V over the corners and crossings, except the
       lowest bands at ss_hot (X2). The set point and swing settle within
       0.75 us of bias_en at ss, 1.71 V, -40 C (power-up bench), before the
       first band count at 2.1 us. The drawn core carries the new diode.
     - osc and tail rows at the corners and crossings, and the crossings
       record.
   * - W3
     - Drain resistors returned to vmid while the drains sit at the low rail
       draw about 30 uA a node, and a switch turning off from a ground rail
       conducts on troughs of -0.45 to -0.72 V for 7 to 10 periods.
     - margin
     - Two nmos return each bit's bias resistors to von when the bit is on
       and to voff when it is off, so no DC current flows in either state.
       The off rail sits about 0.22 V below the on rail, the size of a
       switch's gate feedthrough, so an opening switch lands its drains near
       voff rather than below ground. Bits 3 to 5 have 28, 14 and 7 kohm. A
       brief pull to the off rail at turn-off was tried and dropped, because
       it lengthened periods by 1.2 %. The off switches' worst gate-source
       voltage in the walks is 0.30, 0.18 and 0.52 V, just after opening.
     - ``walk`` bench, which prints the off switches' worst gate-source
       voltage.
   * - W4
     - The model comparison as first written needs 1.2 to 2 us after a
       linear step and did not fit the CPU budget.
     - blocks a row
     - Comes with the spur and noise benches: a second, linear step inside
       the settling run, and the ten-cycle half-difference.
     - ``model_agreement`` (to be rescored).
   * - W5
     - If the reference stops and enable falls within 16 fb_clk cycles, the
       watchdog never fires and lock and bist_pass stay high with the PLL
       off; enable toggled while the reference is stopped is never seen.
     - hazard
     - enable's fall puts the sequencer in OFF asynchronously and clears the
       flags and counts, its rise is released through the ref_clk
       synchroniser and starts from START, and the power-down order of V8
       holds with the reference stopped.
     - Logic bench cases enable_toggle_ref_stopped_locked,
       enable_toggle_ref_stopped_search, enable_chatter_from_lock and
       enable_chatter_from_off.

Found while repairing and drawing the core
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The model bench's least-squares bank fit put band 63's misfit (its
       swing out of regulation at ss_hot) on band 0, so the table's steps
       near the lock band alternated between 5.9 and 17.6 MHz and
       walk_period_model read -0.155 % at ss_hot.
     - breaks a row
     - The fit passes through band 0 and the single bits at each vctrl, and
       band 31 sets the exponent. The table's steps over the bands walked
       agree with transient runs within 0.5 MHz.
     - ``walk_period_model`` at every corner, and the tank fit's tests.
   * - X2
     - At ss_hot bands 56 to 63 at vctrl 0.40 V do not sustain oscillation
       with the tails at full current. The osc bench counts them, and 100 ns
       runs of its circuit at 1.71 V from about 1.1 V peak to peak decay
       from band 56 on while bands 53 and 54 hold. Earlier hand runs named
       61 to 63, but a deck cut above its control section keeps the deck's
       own 1.8 V, and at 1.8 V bands 56 and 58 still run. The calibration
       never reaches these bands at ss_hot.
     - margin
     - Open. The split tails bound the pair's negative conductance near
       omega C1. A trial core with C1 at 0.80 pF, wire loads taken from the
       extraction and a retrimmed bank held band 63 at ss_hot (0.70 mS to
       spare in AC, 1.23 V peak to peak on the extracted core) and met
       ``core_cover`` at the three corners, but raised the tail ratio to
       0.41 at ss_hot and 0.634 at the hand crossing H4, stopped the tail
       deck at ss, 1.71 V, -40 C on the varactor's overflow, and took
       ``walk_period`` at ss_hot to -1.209 %. It was not taken into the
       core.
     - ``osc_dead_bands`` at ss_hot and ``core_cover`` at ss_hot; listed as
       ``start_margin``.
   * - X3
     - The oscillator bench read each band over 7 to 8 ns from a kick
       scaled to the neighbouring band's swing, so a decaying band still
       gave a frequency and the ss_hot swing minimum (0.115 V) came from
       one.
     - false assurance
     - The deck records each run's swing over the first and last
       nanosecond of its last 5 ns and the detected peak against the
       replica. ``benches/osc_bands.py`` calls a run dead when its swing
       falls more than 3.3 % there with the peak 80 mV or more under the
       replica, keeps it out of the range, overlap, span, reach and swing
       figures, and counts it. A band that decays while the amplitude loop
       still steals current is caught only once the chain of bands has
       pulled the loop to its floor.
     - ``osc_dead_bands`` at every corner and both osc crossings, and the
       script's tests.
   * - X4
     - The tail bench, a plain deck, lost its run whenever the varactor
       model's cosh overflowed on one stepped level (ff, 1.89 V, 125 C and
       a mismatch seed), because any error line voids a deck's run.
     - blocks a row
     - The tail deck runs through its own script, which reruns only the
       stopped transient with a finer step limit (three tries at most) and
       accepts the overflow lines only when they match the reruns.
     - ``tail_ratio_ff_hot``, ``tail_ratio_mismatch``, and the script's
       tests.
   * - X5
     - On the falling set point the loop bench's two ten-cycle runs at
       ff_cold shared a drift of -3.9 ps a cycle (limit 2); vctrl rises in
       both over the judged cycles. A side run with the held and both
       ten-cycle runs at one 5 ps step limit read -3.4, so the lead run's
       retry at a finer step is not the cause.
     - breaks a row
     - Partly mended. The held run lay 50 mV from the whole top's lock
       point at ff_cold, and the oscillator-alone runs read the slope
       56 MHz/V against 76 MHz/V between two held runs. The held run is now
       made again at the lock point it shows, the slope comes from the two
       held runs, and all three runs share one step limit. The drift reads
       -2.25 ps a cycle at ff_cold (0.50 at tt, -0.04 at ss_hot, in the CI run of the landing that made the tail and walk benches command benches). Both
       ten-cycle runs still opened about 14 ps late and drifted together. The
       cause was the unsettled amplitude loop (Y17), not the pump after
       pump_en, and the settled starts mend it.
     - ``lock_corners`` at ff_cold, and the loop bench's tests of the held
       runs.
   * - X6
     - Magic's netlist of the drawn core is flat and finger by finger (573
       devices against the schematic's 167 instances) and costs 4.1 times
       the schematic's CPU in the osc and walk benches at tt. The osc bench
       ran past its 20 minutes on it.
     - blocks rows
     - ``layout/merge_parallel.py`` merges parallel devices that agree in
       model, nodes, size and junction areas into one instance with m=N
       (316 devices), the same circuit. The core, osc and walk figures at tt
       agree with Magic's netlist to 2e-6 and 1.2e-4 of their values, and
       the cost falls to 1.25 to 1.44 times the schematic's (loopgain 2.6).
     - ``core`` bench of the drawn configuration, which now simulates the
       merged netlist, and the script's tests.
   * - X7
     - On the merged extraction at tt (single runs) ``osc_span`` reads 3.09
       band steps (the major carry steps 17.4 MHz against 12.3 on the
       schematic), the loop bench reads locked 0 (shared drift 3.1 ps a
       cycle) and ``model_agreement`` 300 %, and the tail bench's open
       cores are still written from the schematic's tagged lines. With the
       extraction in every bench CI would take about 215 CPU minutes.
     - blocks rows
     - Partly mended. The tail bench cuts its open cores by net from the
       netlist it is given. The 300 % came from a fit whose three
       oscillator-alone runs ended at different step limits, which read as
       a curvature that turned the fitted oscillator over inside the pump
       window. They now share one limit, and a fit that turns inside the
       window fails the bench. At tt the settling run then held lock
       through the step and agreed with the model within 10.0 %, but the
       bench ran past its 60 minutes (55 CPU minutes at tt and ff_cold), and
       at ss_hot the extracted core reaches 3.2 GHz only above the pump
       window. The osc bench takes 11.2 CPU minutes on the extraction. A
       trial bank sized on the extraction evened the carry (6.46 band steps
       at tt) but failed at ss, 1.71 V, -40 C (failure notes), so it was
       kept out. Run time must come down and the slow and cold crossing be
       understood before the PLL's benches simulate the extraction.
     - Listed as ``extracted_core``.

Review of the drawn core
------------------------

The drawn core, its extraction, the repaired bank's walk, the integrating set
point and the logic's re-lock and power-down were reviewed by reading the
netlists, the layout script and the benches, and by rerunning the core, walk
and logic benches with probes, held probes of the loop bench's transistor
decks at ff_cold, model-only runs and added logic cases. The rows below are
those repaired with the settled starts and the logic; the layout, range,
start-up and walk findings (Y1 to Y10, Y22, Z1, Z5) follow with the redrawn
core, Y16 with the flow and Y19 with the model's comparison.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y11
     - Stopping the reference 0 to 30 ns after enable falls in lock left
       vco_en and bias_en high for good in 10 of 31 cases, because the first
       ref_clk edge reset the divider and fb_clk gave at most one more edge
       where both hold chains needed two.
     - hazard
     - The hold that keeps vco_en and bias_en up after enable falls starts only when
       out_en falls, counts fb_clk, and keeps div_rst_n released in OFF until it
       ends, so fb_clk alone ends it with the reference stopped.
     - Logic bench ref_stop_after_enable_fall_0_to_30ns (31 stop times, the
       oscillator off 17.0 ns after enable fell in each).
   * - Y12
     - With a static fb_clk offset of 100 ps or 1 ns the lock detector's sum
       rests at one count with no slip, so track_hold let every held walk go
       10 ns after it became due.
     - hazard
     - vwin gains an outer pair at vdd/2 +- 0.42 V (vwin_far_hi, vwin_far_lo), and
       a held walk goes when the flag on its side rises. The lock detector's
       count no longer releases a held walk.
     - Logic bench walk_held_fb_early_100ps, walk_held_fb_late_100ps and
       walk_held_fb_late_1ns (vctrl rising through the outer threshold, each
       walk within 40 ns of the flag, no loss); the vwin bench at the three
       corners and five hand crossings. With vctrl falling, two cases
       (fb_clk late by 100 ps and 1 ns) never see the outer flag in the
       bench, whose flags sample vctrl at the clock edges, and are listed
       misses.
   * - Y13
     - rst_n in lock dropped out_en, vco_en, bias_en and div_rst_n on one
       edge and moved the band, which can put runts on the spine.
     - hazard
     - rst_n clears the sequencer through the enable path, so out_en falls at
       once and vco_en and bias_en wait for the hold; div_rst_n and the band
       clear only after the hold ends.
     - Logic bench rst_n_in_lock, rst_n_mid_walk and rst_n_mid_selftest
       (oscillator off 17.0, 10.0 and 17.0 ns after rst_n fell, band and
       div_rst_n unchanged before it); the Icarus reset test (0 unknowns).
   * - Y14
     - With the default auto_recal, vctrl pinned 0.05 % off for 1 ms raised
       lock 14 times (19 at 0.09 %), high 29 % of the time with a passing
       self-test each time.
     - hazard
     - A loss within 65,535 reference cycles of the last re-lock waits in LOST
       instead of searching again.
     - Logic bench slip_research_fast_0.05pct and slip_research_slow_0.09pct
       with the default registers (lock rose once in 1 ms) and
       late_losses_recover.
   * - Y15
     - Manual band 30 re-locked on band 28 after a loss, with manual_band
       still set.
     - register behaviour
     - Every exit from LOST in manual band re-acquires on the band in use at the
       loss.
     - Logic bench manual_band_walked_then_lost (band 30 walked to 26, relocked
       on the band in use with no search).
   * - Y17
     - The loop bench's ten-cycle runs started before the amplitude loop had
       settled. At ff_cold the swing stayed at 1.98 V differential peak
       until about 37 ns and fell to 1.385 V by 60 ns, the tank ran 5 to
       7 MHz slow and the wells pulled vctrl from 0.9606 to 0.9435 V, so
       fb_clk opened 26 ps late and the loop's pull-back read as -2.25 ps a
       cycle of shared drift. The pump after pump_en, blamed in X5, was not
       the cause.
     - false miss
     - The held run and both ten-cycle runs start from a settled amplitude state:
       integrator, tail gate, peak, replica, sources and varactor nodes from the
       end of a settled run at the band and vctrl. Every such run checks its
       swing within 2 % of the set point and its integrator stopped before it
       measures, the ten-cycle runs start from the held run's end state, and
       ``locked`` bounds each run's opening error at 5 ps.
     - ``lock_typical`` and ``lock_corners``; the loop bench prints the opening
       errors and the shared drift (single runs on the schematic during the work:
       -0.10, -1.21 and +2.15 ps, -0.46, -0.14 and -0.16 ps a cycle at tt,
       ss_hot and ff_cold, against -2.25 ps a cycle at ff_cold before). On
       this landing's code the bench stops at tt on the held run's check, whose
       window opens inside the restart's recovery, and the loop's rows are
       listed in the pending list..
   * - Y18
     - loopgain, the model bench and the loop's oscillator-alone runs read
       Kvco at the start-up swing: 57.05, 47.8 and 56.2 MHz/V at ff_cold
       against about 77 MHz/V settled, which every model row uses.
     - every model row
     - loopgain, the model bench and the loop's fit read Kvco at the lock band
       from settled states. The loop bench also runs loopgain's and the model
       bench's own Kvco measurement at its band and fails when any two differ
       by more than 5 %. The model bench scales its band table about vdd/2 to
       the settled Kvco at the lock band (1.41 times at tt).
     - The loop bench's ``kvco_difference_pct`` (single runs: 4.55, 0.66 and 0.39 %, with Kvco
       near 78, 69 and 75.5 MHz/V against 61, 60 and 57 before); ``bandwidth`` and
       ``phase_margin`` now read the settled Kvco.
   * - Y20
     - With R1 doubled at tt the model's step stuck with vctrl at exactly
       0.400000 V and dn high, time advancing about 3e-24 s an event, and no
       bench bounded the model's run.
     - hangs a bench
     - A pump source that drives vctrl onto a window edge holds it there with
       only the current that takes, and lets go when the rest of the circuit
       pulls vctrl back in or out. Every loop run stops with a message after
       10 million events (the longest real run, a 2 ms ramp, takes 4.3
       million).
     - Model tests test_pump_edge (R1 doubled at tt with a 500 ps step, and the
       case that hung the old model) and the event bound's own test.
   * - Y21
     - The loop bench took 22.5 to 27.6 CPU minutes a corner, most of it
       re-settling: every corner needed a second held run because the anchor
       was measured at the wrong swing.
     - budget
     - One held run of 57 ns replaces two of 162 ns, the ten-cycle runs hold
       vctrl for 5 ns and are judged from one cycle after pump_en (about 110 ns
       in all), and the fit's oscillator-alone points come from the settled
       runs.
     - The loop bench's printed ``cpu_minutes`` (42 to 54 minutes a corner in single runs, on a
       machine that took 2.3 to 2.7 times the previous landing's CPU time for
       the unchanged settling run). The 18-minute budget is
       not met: the settling run, unchanged, is about half of the bench, and
       its linear step and shortening come with the model's comparison.

.. list-table:: Review of the repairs' plan for the drawn core
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z2
     - A power-down hold that counts clock edges never ends with the
       oscillator off: with rst_n low at power-up, or after CAL_FAIL for a
       missing fb_clk, no edge comes, so the band, div_rst_n and the
       synchronisers are never reset or vco_en and bias_en stay on.
     - hazard
     - The hold of Y11 applies only when out_en was high. With out_en low
       (reset, START, SEARCH, CAL_FAIL) vco_en and bias_en fall at once.
     - Logic bench enable_fall_cal_fail_no_fb_clk and
       rst_n_at_power_up_no_oscillator; the Icarus reset test with fb_clk
       stopped.
   * - Z3
     - A held walk released on a one-count change is released by the same
       count that declares loss of lock, so out_en goes down for about 70 us
       instead of taking a 6 ps hit.
     - hazard
     - The outer vwin pair of Y12 releases a held walk before any slip.
     - As Y12.
   * - Z4
     - A manual band written cold and walked four codes re-acquired on the
       written band after a loss and ended in CAL_FAIL; with lol_seen never
       cleared, a loss weeks later waits in LOST for good.
     - register behaviour
     - In manual band LOST's exits re-acquire on the band in use (Y15), and a
       second loss waits in LOST only within 65,535 cycles of the last
       re-lock (Y14).
     - Logic bench manual_band_walked_then_lost and late_losses_recover (two
       losses 660 us apart, lol_seen never cleared, both recovered).

Loop run times
--------------

The first whole-transistor loop runs were timed with the ``loop_timing``
bench (``benches/loop.py --mode whole --timing-only --stop-us 0.2``): the band
search, a 42 ns probe, then 0.2 us of the closed loop with every block on
transistors, at a 6.25 ps maximum step. CPU time is for the 0.2 us run alone,
on a machine shared with five other ngspice runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU minutes for 0.2 us
     - Scaled to the 3 us run
   * - tt
     - 7.9
     - 119
   * - ss_hot
     - 7.3
     - 109
   * - ff_cold
     - 8.1
     - 122

Every corner is far over the 30 minutes above which the plan allows two runs,
so the loop bench runs the settling with the Verilog-A oscillator and dividers
fitted at that corner, then ten reference cycles on transistors alone. The
split run's own CPU time is printed by the loop bench as ``run_minutes``.
