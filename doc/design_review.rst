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
     - Logic bench band-table sweep and ``lock_time``; pending (``logic``,
       ``model``).
   * - R2
     - Logic clocked by ref_clk alone samples fb_clk inside its setup window
       in lock and aliases during search.
     - blocks lock and self-test
     - fb_clk domain with a free-running Gray counter, sampled into ref_clk
       through two flops at window boundaries.
     - Logic bench with fb_clk offsets, flow report of fb_clk paths, reset
       test with fb_clk stopped; pending (``logic``, ``flow``).
   * - R3
     - A loop pinned 0.2 % off passes a windowed frequency check while it
       slips a cycle every 5 us.
     - wrong pass
     - Lock and loss of lock judge the accumulated count difference;
       ``lock_time`` counts only a lock that holds.
     - Logic bench cases pinned 0.05, 0.2 and 0.35 % off; pending
       (``logic``).
   * - R4
     - A beta-multiplier pump current makes Icp R1 rise 1.4 to 1.5 times at
       ss_hot, so bandwidth and margin fail.
     - blocks bandwidth
     - The pump's reference is a fixed fraction of vdd across a res_high_po
       resistor of R1's width, inside ``bias``. R1 = 28 kohm, C1 = 20 pF,
       C2 = 1.0 pF, Icp = 200 uA.
     - ``bias`` and ``pfdcp`` benches at three corners (Icp R1); the model
       bench at every corner is pending (``model``).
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
       bench check of out_en is pending (``logic``).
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
     - Pending (``model``).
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
     - Stopped-reference case of the logic bench; pending (``logic``).
   * - S3
     - An old self-test pass still shows after a re-lock, before the new
       window has run.
     - wrong pass
     - bist_done and bist_pass clear on leaving LOCKED and on bist_start; a
       lock lost inside a window records a fail.
     - Re-lock case of the logic bench; pending (``logic``).
   * - S4
     - Stepping the tail current only upward can land both points either
       side of a turning point and report a false null.
     - wrong pass
     - The tail bench steps 10 % down as well as up and reports the larger
       ratio.
     - ``tail_ratio`` row.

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
