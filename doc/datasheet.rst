domainclock datasheet
=====================

domainclock multiplies a 100 MHz reference by 32 in a 3.2 GHz LC oscillator
and drives half of that, 1.6 GHz, differentially into the first buffer of a
clock spine. It runs from one 1.8 V supply (1.71 to 1.89 V) from -40 to 125 C
in SKY130.

The oscillator is an NMOS cross-coupled pair whose two sides each have their
own tail source, with a capacitor C1 between the two sources. C1's negative
reactive term cancels the growth of the pair's gate-drain capacitance with
amplitude (reactive-power cancellation, after Koukab, "Reactive Power
Imbalances in LC VCOs and Their Influence on Phase-Noise Mechanisms",
Section III-E), so the frequency depends less on the tail current than in a
core with one shared tail. A 6-bit binary bank of MIM capacitors sets the band
and a MOS varactor pair, AC-coupled to the tank, tunes within it. The swing is
held by an integrating amplitude loop whose set point is a share of the Vgs of
a wide nfet diode in weak inversion, so it follows neither the supply nor the
bias current and falls about 28 % from slow and cold to fast and hot. The coil is a 2 nH centre-tapped pi
model with Q = 11 at 3.2 GHz and is not part of the drawn cell.

The logic picks the band with vctrl held at mid-supply, releases the loop,
qualifies lock on the accumulated count difference of fb_clk against ref_clk,
and then runs a self-test window. In lock a window comparator (vwin) on vctrl
tells the logic when the varactor is running out of reach, and the logic walks
the band one code toward it, so the loop follows the band's drift over
temperature.

Every figure here names its bench and says where it comes from: a schematic
simulation in ngspice of the transistor netlists with junction areas and
estimated wire loads, or the C++ loop model with the Verilated logic, fed by
block simulations at the same corner. Only the drawn core's own section
gives figures of an extracted layout. Unless a table says otherwise, the figures are from
``signoff run signoff/domainclock.toml`` in the clean-clone CI run of this
landing (2721 s of wall time and 191.3 CPU minutes on 8 cores).

Ports
-----

The analog top (``spice/domainclock.sp``):

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ref_in
     - input
     - 100 MHz reference, about 1 V peak-to-peak through 50 ohm, AC-coupled
       on chip
   * - clk_out_p, clk_out_n
     - output
     - 1.6 GHz differential clock, gated by out_en, for a
       sky130_fd_sc_hd__clkbuf_16 input and 50 fF of wire each
   * - ref_clk, fb_clk
     - output
     - the received reference and the divided clock, to the logic
   * - bias_en, vco_en, pump_en, hold
     - input
     - block enables and the pump's hold to vdd/2, from the logic
   * - band0 to band5
     - input
     - capacitor band; a higher code is a lower frequency
   * - div_rst_n
     - input
     - resets div16 only; div2 is never reset
   * - out_en
     - input
     - output gate, retimed by clk1g6 inside outdrv
   * - track_en
     - input
     - enables vwin (no static current when low)
   * - vwin_hi, vwin_lo
     - output
     - vctrl above vdd/2 + 0.3 V, or below vdd/2 - 0.3 V
   * - vwin_far_hi, vwin_far_lo
     - output
     - vctrl above vdd/2 + 0.42 V, or below vdd/2 - 0.42 V; releases a held walk
   * - vctrl
     - analog
     - control voltage, for test
   * - vdd, vss
     - supply
     - 1.8 V and ground

The logic (``rtl/domainclock_ctrl.sv``) drives the block inputs above and
gives the integrator these ports:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - enable, rst_n
     - input
     - asynchronous enable and reset (active low)
   * - reg_addr[2:0], reg_wdata[15:0], reg_write
     - input
     - register port, synchronous to ref_clk
   * - reg_rdata[15:0]
     - output
     - read data of reg_addr
   * - lock, cal_fail, bist_done, bist_pass
     - output
     - status, also in STATUS

Registers
---------

Every register is 16 bits wide. Writes take effect on the ref_clk edge that
samples reg_write.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Access
     - Reset
   * - 0
     - CTRL
     - 0 recal, 1 bist_start (both self-clearing); 2 manual_band,
       3 auto_recal, 4 bist_repeat, 5 track_en, 6 track_hold
     - W for bits 0 and 1 (self-clearing, read as 0), RW for the rest
     - 0x0028 (auto_recal and track_en set)
   * - 1
     - STATUS
     - 0 lock, 1 cal_done, 2 cal_fail, 3 bist_done, 4 bist_pass,
       5 lol_seen, 6 ref_lost, 7 track_limit, 8 walk_request, 9 out_en
     - R; bits 5 to 7 write 1 to clear
     - 0
   * - 2
     - BAND
     - [5:0] band in use (read), [13:8] manual band (written at [5:0])
     - R / RW
     - 32, 32
   * - 3
     - BIST_WINDOW
     - [15:0] self-test window in units of 16 ref_clk cycles
     - RW
     - 32 (512 cycles)
   * - 4
     - BIST_TOL
     - [7:0] tolerance in counts; a write below 2 is raised to 2
     - RW
     - 2
   * - 5
     - BIST_ERROR
     - [15:0] signed count error of the last window
     - R
     - 0
   * - 6
     - LOCK_WINDOW
     - [3:0] log2 of the lock qualification length, clamped to 4 to 14,
       used from the next qualification
     - RW
     - 10
   * - 7
     - TRACK
     - [7:0] walks since lock (saturating), [15:8] walk hold-off in units of
       256 ref_clk cycles; a write of 0 is raised to 1
     - R / RW
     - 0, 4

Registers are cleared by rst_n only, never by enable. The sequence, the band
search and the lock, self-test, watchdog and walk rules are described with the
logic (``rtl/README.md``).

Bring-up
--------

Hold rst_n low until the supply and the reference are up, release it, then
raise enable. The logic powers the bias and the oscillator, waits 2 us, searches
the band with vctrl held at mid-supply and releases the pump. About 54 us after
enable (model, tt) lock and out_en rise together, and the self-test's first
window ends 5.12 us later with bist_done. Traffic should wait for bist_pass.

.. list-table::
   :header-rows: 1

   * - Event
     - What the pins and STATUS show
     - What to do
   * - Calibration fails
     - cal_fail high, lock and out_en low
     - Write CTRL.recal to search again, or write a band to BAND and set
       CTRL.manual_band, then write CTRL.recal
   * - Loss of lock after 655 us or more of lock
     - lock, out_en, bist_done and bist_pass low, STATUS.lol_seen set
     - With CTRL.auto_recal (the default) nothing: the logic searches again
       and a new lock runs a new self-test. Without it, write 1 to
       STATUS.lol_seen to requalify, or write CTRL.recal
   * - Loss of lock sooner after lock
     - the same, and the logic waits
     - Write 1 to STATUS.lol_seen to requalify, or write CTRL.recal. The
       wait keeps a slipping loop from raising lock and out_en again and
       again
   * - Reference lost
     - lock, out_en and bist_pass low, STATUS.ref_lost set
     - Restore the reference. It is treated as a loss of lock, with the same
       wait after a short lock
   * - Walk wanted while CTRL.track_hold is set
     - STATUS.walk_request high
     - Clear track_hold when the output can take the hit. A held walk goes
       by itself once vctrl passes vdd/2 +- 0.42 V, before the loop can
       slip

In manual band (CTRL.manual_band) a loss of lock re-acquires on the band in
use when lock was lost, which band walks may have moved from the written one.
BAND shows it. Write CTRL.recal outside LOST to start again from the written
band.

Power the PLL down with enable falling before rst_n. out_en falls first and
the oscillator and bias follow 10 to 20 ns later (16 to 32 clk1g6 periods), so
the output gate closes on live edges. This works with the reference stopped
too, because the hold is also counted on fb_clk and the divider is not reset
until it ends: in the logic bench with the loop model the oscillator went off
17.0 ns after enable fell for every reference stop from 0 to 30 ns after the
fall. rst_n powers down in the same order. Where out_en was never high, as in
CAL_FAIL, the oscillator and bias go off with enable at once.

Loop
----

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Reference, N, oscillator, output
     - 100 MHz, 32, 3.2 GHz, 1.6 GHz
   * - Icp
     - 200 uA at tt, from a fixed fraction of vdd across a res_high_po
       resistor of R1's width, so Icp R1 follows only the supply
   * - R1, C1, C2
     - 28 kohm, 20 pF, 0.16 pF (0.07 pF drawn, the rest from the pump and
       vwin) at tt, and the varactor wells behind 4.7 kohm with 0.9 pF
       (0.5 pF MIM and the wells) inside vco_core
   * - Pump window
     - 0.40 V to vdd - 0.40 V
   * - vwin thresholds
     - vdd/2 +- 0.3 V from a res_high_po ladder on vdd

From the ``loopgain`` bench of this landing's CI run: the pump's currents, the band nearest 3.2 GHz with its Kvco and step, the divider and pfd delays and the filter, each measured on transistors at the corner (schematic), then the model's loop gain (model).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Closed-loop bandwidth, MHz
     - 3.24
     - 2.66
     - 3.12
   * - Phase margin, degrees
     - 59.0
     - 62.7
     - 58.6
   * - Band, step (MHz)
     - 24, 8.31
     - 11, 8.76
     - 41, 7.63
   * - Kvco at vdd/2, settled, MHz/V
     - 80.2
     - 69.0
     - 72.7
   * - Icp up / down at vdd/2, uA
     - 200.4 / 200.4
     - 159.4 / 159.4
     - 251.7 / 251.7
   * - R1 kohm, C1 pF, C2 pF
     - 28.0, 20.0, 0.23
     - 33.5, 22.4, 0.18
     - 23.3, 17.8, 0.29
   * - Divider delay, pfd reset, ps
     - 379, 315
     - 483, 460
     - 297, 228

Kvco is read at the lock band from settled amplitude states of the oscillator
alone at vdd/2 and vdd/2 +- 0.1 V. Read at the start-up swing, as before this
landing, it came out 25 to 38 % low, and the bandwidth was 2.48, 2.31 and
2.46 MHz.

Oscillator
----------

From the ``osc`` bench (schematic). Frequencies are read from div2's output,
so a band that div2 does not follow would show as wrong. The bias comes from
the bias block, and every band is read after its amplitude has settled.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss, 1.71 V, -40 C, high
     - ff, 1.89 V, 125 C, low
   * - Lowest frequency (lowest band that runs, vctrl 0.40 V), GHz
     - 2.893
     - 2.863
     - 3.022
     - 2.727
     - 3.107
   * - Highest frequency (band 0, vctrl vdd - 0.40 V), GHz
     - 3.489
     - 3.332
     - 3.656
     - 3.311
     - 3.700
   * - Smallest overlap of adjacent bands, MHz
     - 41.8
     - 21.4
     - 50.0
     - 30.4
     - 45.8
   * - Largest device voltage over a cycle, V
     - 1.631
     - 1.492
     - 1.607
     - 1.656
     - 1.667
   * - Smallest varactor span, band steps
     - 5.07
     - 4.34
     - 4.46
     - 4.41
     - 5.19
   * - Band runs that do not sustain oscillation (osc_dead_bands)
     - 0
     - 8
     - 0
     - 0
     - 0
   * - Band nearest 3.2 GHz at vdd/2
     - 25
     - 11
     - 41
     - 6
     - 53
   * - Kvco of that band at vdd/2, MHz/V
     - 83.3
     - 66.4
     - 79.8
     - 85.2
     - 59.2
   * - Step of that band, MHz
     - 8.60
     - 8.43
     - 7.79
     - 9.13
     - 6.22
   * - Drift of that band from -40 to 125 C, MHz
     - +61.1
     - +45.8
     - +78.9
     - +40.4
     - +89.6
   * - Reach left after the drift and one step (drift_reach), MHz
     - -33.4
     - -30.0
     - -47.3
     - -24.2
     - -59.7
   * - Single-ended amplitude over the bands, V
     - 0.50 to 0.70
     - 0.27 to 0.81
     - 0.52 to 0.71
     - 0.47 to 0.80
     - 0.50 to 0.70
   * - ibias_vco from the bias block, uA
     - 50.5
     - 52.0
     - 51.0
     - 33.8
     - 82.9
   * - Ripple on vctrl from the wells, mV
     - 1.47
     - 1.53
     - 2.04
     - 1.64
     - 1.21

At ss_hot bands 56 to 63 at vctrl 0.40 V do not sustain oscillation with the
tails at full current. The bench calls a run dead when its swing falls more
than 3.3 % over the last 4 ns with the detected peak 80 mV or more under the
replica, and leaves it out of the range, overlap, span, reach and amplitude
figures above, so at ss_hot the lowest frequency is band 55's. The calibration
never reaches these bands at ss_hot. They stay open as ``osc_dead_bands`` and
``start_margin``.

The tuning curves at tt are in ``doc/plots/tuning.png``, drawn from the tt osc
run of this landing's CI run, and the bench prints
Kvco and the step of every band (``kvco_bNN``, ``step_bNN``). The reach left
after the drift over temperature (``drift_reach``) is not met: the band walk
follows the drift in lock instead, as the model's ramps below show.

Drawn core
~~~~~~~~~~

The oscillator core is drawn by ``layout/vco_core.py`` and measures 82.3 by
689.3 um (56,727 um2, from the layout's bounding box in the drawn
configuration's run). The coil joins it at the top of two met4 trunks, tank_p
on the left and tank_n on the right, and the bank halves are mirrored about the
axis between them. The pair is twelve interdigitated two-finger units in a
common-centroid pattern. The layout is shown in ``doc/plots/layout.png``.

Magic and netgen match it to its schematic less the estimated wire loads, with
the varactors' vm written out as repeated units, and
the kit's KLayout deck finds nothing. Magic's full rules mark every varactor
finger (licon.16), as they do on the kit's own generated varactor cell, which
stands on the pending list. Extracted wiring (Magic, capacitance only):

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring, fF
     - Of which to vss, fF
   * - tank_p, tank_n
     - 154, 164
     - 48, 57
   * - tank_p to tank_n
     - 28.5
     -
   * - src_p, src_n
     - 104, 109
     - 47, 52
   * - var_p, var_n
     - 57 each
     -
   * - gate0 to gate5
     - 35 to 72
     -
   * - whole core
     - 3168
     -

The extracted core runs lower than its schematic, by 5.4 % in band 0 and 2.9 %
in band 63 at tt, so the drawn core's range is narrower. The ``core`` bench of
the drawn configuration (the extracted core with the coil, the bias block,
cml2cmos and div2, one ``signoff sim`` run a corner) reads 2.823 to
3.311 GHz at tt and 2.943 to 3.452 GHz at ff_cold. At ss_hot band 0 reaches
only 3.176 GHz, and band 63 at the window's low end does not oscillate: with
the tails at full current its swing decays with a time constant of 38 to
52 ns, on the schematic as well, and div2 stops dividing once it has fallen.
The drawn core also falls short at ss, 1.71 V, -40 C with high passives,
where band 0 reaches only 3.149 GHz (one ``signoff sim`` run of the ``core``
bench at ss_hot and -40 C) against 3.311 GHz on the schematic. Band 0 is the
fastest band and vdd - 0.40 V its fastest point, so at vdd/2, where the search
holds vctrl, it runs more than CAL_LIMIT (12.5 MHz) under 3.2 GHz in both
conditions. With the drawn core the band search therefore ends on band 0 and
the logic goes to CAL_FAIL, and the PLL does not lock at ss_hot or at ss,
1.71 V, -40 C with high passives. The ``core`` bench simulates Magic's
netlist with its identical parallel fingers merged into one instance each
(316 devices for 573), which gives the same figures as the unmerged netlist
at a third of its CPU time. The PLL's other figures in this datasheet are
from the schematic with estimated wire loads, so the oscillator, model and
closed-loop figures at those two conditions hold for the schematic core only.

Tail sensitivity
~~~~~~~~~~~~~~~~

From the ``tail`` bench (schematic): the frequency change of the core for a 10 % step of its own measured tail current, up and down, over that of the same core with C1 removed and the tails merged, at the band nearest 3.2 GHz at the run's own condition and vdd/2, at the current that the regulated core draws from the bias block. The step is made on ibias_vco through the core's own mirror with the amplitude loop opened, so the tail gate keeps its diode, pass device and capacitor. A repeat of the measurement must not hold the tail gate from a source. The bench runs the regulated core and the two open cores as two decks, and cuts the open cores by net from the netlist of the core that it is given.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss, 1.71 V, -40 C, high
     - ff, 1.89 V, 125 C, low
   * - Band nearest 3.2 GHz
     - 25
     - 11
     - 41
     - 7
     - 53
   * - Ratio, the larger of the up and down steps
     - 0.203
     - 0.308
     - 0.206
     - 0.224
     - 0.474
   * - Tail current, mA
     - 5.47
     - 5.93
     - 4.87
     - 3.44
     - 7.77
   * - Held single-ended swing, V
     - 0.606
     - 0.504
     - 0.692
     - 0.587
     - 0.527
   * - Worst ratio of six mismatch seeds at tt
     - 0.206
     - 
     - 
     - 
     - 

Band walk
---------

A walk moves the band one code while the loop is locked. The loop then pulls
vctrl back by about one step. Lock, out_en and the self-test stay up through
it, but the output's time error against the reference takes a hit of a few
hundred picoseconds that settles in about a microsecond, so a jitter figure
taken across a walk is not the steady-state one. CTRL.track_hold lets the
integrator hold a wanted walk (STATUS.walk_request) until the hit is
acceptable.

From the ``walk`` bench of this landing's CI run (schematic): the core with its real loads and bias, walked from band 31 to 32, back, and from 31 to 30 with vctrl held at vdd/2. The amplitude loop is settled first: a 100 ns run of band 31, run again from its own end state until the loop rests, gives the state that the walk starts from. Each walk is made at one switching phase of the tank.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Skew of the six switch gates, 31 to 32 and 32 to 31, ps
     - 2.8, 6.3
     - 9.1, 5.9
     - 4.7, 8.0
   * - Period change of clk1g6, 31 to 32 and 32 to 31, %
     - 0.42, 0.49
     - 0.94, 0.51
     - 0.82, 1.02
   * - Band step's share, 31 to 32, %
     - 0.388
     - 0.292
     - 0.491
   * - Margin of the worst walk (walk_period), %
     - -0.049
     - -0.595
     - -0.477
   * - Margin of the ordinary walk, 31 to 30, %
     - 0.029
     - -0.025
     - 0.046
   * - Output pulses lost or gained
     - 0
     - 0
     - 0
   * - Detected peak against the replica at the carry, mV
     - -4.7
     - -21.7 (band 31 at full current)
     - -2.2
   * - Worst excursion of von and voff, mV
     - 24.1, 4.1
     - 27.7, 5.3
     - 26.6, 4.3
   * - Off switches' worst gate-source voltage, V
     - 0.32
     - 0.32
     - 0.42

A walk across the major carry closes 31 or 32 units of the binary bank, whose
capacitors draw their charge from the tank, so one period moves by about the
closing capacitance over twice the tank's, times the tank voltage across the
switch at that instant. At the worst phase that is about 6 ps, 1 % of a
clk1g6 period, against a step's share of 0.3 to 0.5 %. A binary bank cannot
meet the walk_period row, whose locked limit marks it out of reach, so a
walk across a major carry should be expected to move one output period by up
to 1 %. The figures above are at one switching phase each and are not that
bound.

Model figures
-------------

From the ``model`` bench of this landing's CI run: the band table fitted to a few transient bands at
the corner, at its own temperature and at -40 and 125 C, the pump, filter,
pfd and divider figures from block runs, then the C++ loop model with the
Verilated logic (model).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Lock time from enable, us
     - 64.2
     - 53.9
     - 53.9
   * - Self-test detection of a 0.5 % error, us
     - 4.05
     - 4.05
     - 4.05
   * - Self-test flags over 1 ms of lock
     - 0
     - 0
     - 0
   * - Lock or out_en drops over both ramps
     - 0
     - 0
     - 0
   * - Band walks, warming and cooling ramp
     - 5, 6
     - 2, 3
     - 11, 11
   * - Worst phase hit of a walk, ps
     - 235
     - 279
     - 233
   * - Worst output period change, %
     - 0.205
     - 0.281
     - 0.168
   * - Margin against one step's share plus 0.05 %, %
     - 0.103
     - 0.071
     - 0.060

The model's oscillator takes Kvco at the lock band from settled amplitude
states (80.2, 68.9 and 71.9 MHz/V), and the band table, fitted to transient
bands, is scaled about vdd/2 to it.

Closed loop
-----------

From the ``loop`` bench. The settling run has the Verilog-A oscillator and
dividers fitted at that corner to the transistor oscillator, every other
block on transistors and the Verilated logic through d_cosim, preset to the
band and in ACQUIRE with LOCK_WINDOW at 4. It acquires from vctrl at
mid-supply and takes a 500 ps phase step of the reference at 3.5 us. The
Verilog-A fit takes its slope and curvature from settled amplitude states of
the oscillator alone at vdd/2 and vdd/2 +- 0.1 V, and its level and fb_clk
edge from one held run of the ten-cycle deck itself, started settled. The two
ten-cycle runs put every block on transistors, start from the held run's end
state at vctrl and C1 just before the step with fb_clk 50 ps late and early
against the settled error, and give the power. Each checks its swing against
the set point before it is judged, and ``locked`` bounds its opening error at
5 ps.

The ss_hot figures below are from this landing's CI run, and the tt and
ff_cold ones from single runs during the work, on earlier ways of making the
settled states. On this landing's code the bench stops at tt on
the held run's check: the swing holds within 0.2 % of the set point, but the
integrator moves 1.44 mV over the 40 ns judged against 1.36 mV allowed,
because the judged window opens inside the restart's recovery. The loop's
rows at tt have no value until that is mended.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - locked
     - 1
     - 1
     - 1
   * - Band
     - 24
     - 11
     - 41
   * - Settled error before the step, fb_clk minus ref_clk, ps
     - -9.8
     - -15.4
     - -6.6
   * - Opening error of the late and early runs, ps
     - -0.10, -0.09
     - -0.98, -0.98
     - +2.15, +2.13
   * - Drift the ten-cycle runs share, ps a cycle
     - -0.46
     - 0.22
     - -0.16
   * - C1 charged more in the late run, mV
     - 5.11
     - 3.71
     - 7.20
   * - Kvco: the fit, loopgain's and the model bench's measurement, MHz/V
     - 81.8, 78.3, 78.3
     - 68.9, 69.1, 69.1
     - 75.8, 75.5, 75.5
   * - Largest step-response difference from the model, % of the step
     - 6.8
     - 8.1
     - 8.8
   * - Supply power of the analog blocks, mW
     - 14.4
     - 14.4
     - 14.4
   * - Bench CPU time, minutes
     - 48.6
     - 46.8
     - 54.3

The lock transient at tt in ``doc/plots/lock_transient.png`` is from the
previous landing's CI run, with the start-up swing; it has not been redrawn.

Not yet measured
----------------

The reference spur, the integrated jitter and the logic's flow figures need
the spur bench, the noise bench and the OpenROAD flow, which are not built
yet. They stand on the pending list.
