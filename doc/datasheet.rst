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
and a MOS varactor pair, AC-coupled to the tank, tunes within it. The coil is
a 2 nH centre-tapped pi model with Q = 11 at 3.2 GHz and is not part of the
drawn cell.

All figures here come from schematic simulations of the transistor netlists
in ngspice, with junction areas and estimated wire loads. Each table names its
bench and the run that made it. Nothing here is from an extracted layout or
the loop model, which do not exist yet.

Ports
-----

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
   * - ref_clk
     - output
     - the received reference, for the logic and its register port
   * - fb_clk
     - output
     - the divided clock, for the logic's counters
   * - bias_en, vco_en, pump_en, hold
     - input
     - block enables and the pump's hold, from the logic
   * - band0 to band5
     - input
     - capacitor band, a higher code is a lower frequency
   * - div_rst_n
     - input
     - resets div16 only; div2 is never reset
   * - out_en
     - input
     - output gate, retimed by clk1g6 inside outdrv
   * - vctrl
     - analog
     - control voltage, for test
   * - vdd, vss
     - supply
     - 1.8 V and ground

Loop
----

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Reference, N, oscillator, output
     - 100 MHz, 32, 3.2 GHz, 1.6 GHz
   * - Icp
     - 200 uA, from a fixed fraction of vdd across a res_high_po resistor of
       R1's width, so Icp R1 follows only the supply
   * - R1, C1, C2
     - 28 kohm, 20 pF, 1.0 pF (0.7 pF drawn, the rest on vctrl)
   * - Pump window
     - 0.40 V to vdd - 0.40 V

Performance
-----------

Oscillator
~~~~~~~~~~

From the ``osc`` bench in the sign-off run (schematic). Frequencies are read
from div2's output, so a band that div2 does not follow would show as wrong.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Lowest frequency (band 63, vctrl 0.40 V), GHz
     - 2.925
     - 2.829
     - 3.073
   * - Highest frequency (band 0, vctrl vdd - 0.40 V), GHz
     - 3.465
     - 3.309
     - 3.646
   * - Smallest overlap of adjacent bands, MHz
     - 28.1
     - 8.3
     - 35.3
   * - Largest device voltage over a cycle, V
     - 1.692
     - 1.694
     - 1.775
   * - Smallest varactor span, band steps
     - 4.65
     - 2.51
     - 5.47
   * - Band nearest 3.2 GHz at vdd/2
     - 26
     - 10
     - 47
   * - Drift of that band from -40 to 125 C, MHz
     - +46.2
     - +35.0
     - +60.2
   * - Single-ended amplitude over the bands, V
     - 0.44 to 0.73
     - 0.27 to 0.74
     - 0.40 to 0.68

The span at ss_hot and the reach left after the temperature drift are not
met, and stand on the pending list. The tuning curves at tt are in
``doc/plots/tuning.png``, and the bench prints Kvco and the step of every band
(``kvco_bNN``, ``step_bNN``).

Tail sensitivity
~~~~~~~~~~~~~~~~

From the ``tail`` bench in the sign-off run (schematic): the frequency change
of the core for a 10 % step of its tail current, up and down, over that of the
same core with C1 removed and the tails merged, at band 28 and vdd/2. The
amplitude control is opened in both cores so that the bench sets the tails'
current itself.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Ratio (the larger of the two steps)
     - 0.171
     - 0.237
     - 0.313
   * - Tail current, mA
     - 4.34
     - 5.92
     - 3.01
   * - Worst ratio of six mismatch seeds at tt
     - 0.434
     -
     -

Blocks at tt
~~~~~~~~~~~~

From the design benches, ``signoff sim ... BENCH --corner tt`` (schematic),
run on the blocks of this landing.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Value
     - Bench
   * - ref_rx
     - delay rise / fall, duty, supply
     - 0.48 / 0.60 ns, 51.1 %, 17 uA
     - refrx
   * - bias
     - ibias_vco, ibias_cp, Icp R1, supply
     - 50.3 uA, 20.0 uA, 5.64 V, 141 uA
     - bias
   * - pfd and cp
     - Icp up / dn at vdd/2, worst mismatch over the window
     - 201.7 / 201.7 uA, 0.12 %
     - pfdcp
   * - pfd and cp
     - net charge at zero phase offset, the static offset it implies
     - -1.3 fC, 5.9 ps
     - pfdcp
   * - pfd and cp
     - reset overlap, charge slope over +-100 ps
     - 0.32 ns, 222 uA
     - pfdcp
   * - cml2cmos, div2, div16, outdrv
     - supply
     - 0.46, 0.22, 0.10, 0.85 mA
     - div
   * - div16
     - ripple delay, retiming setup and hold margins
     - 277 to 334 ps, 234 and 265 ps
     - div
   * - outdrv
     - narrowest output pulse when out_en toggles, skew
     - 0.487 of 625 ps, 2.1 ps
     - outdrv

Closed loop
~~~~~~~~~~~

From the ``loop`` bench in the sign-off run. The settling run starts from
vctrl and C1 at vdd/2 with the reference 500 ps ahead of fb_clk, with the
Verilog-A oscillator and dividers fitted to the transistor oscillator at that
corner and every other block on transistors, and runs 3 us. The ten-cycle
runs put every block on transistors, start at the settled vctrl with fb_clk
50 ps late or early, and give the power. The lock transient at tt is in
``doc/plots/lock_transient.png``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Band picked at vdd/2
     - 26
     - 10
     - 46
   * - Fitted frequency at vdd/2, GHz, and Kvco, MHz/V
     - 3.197, 53
     - 3.199, 44
     - 3.196, 51
   * - Settled error, fb_clk minus ref_clk, ps
     - 7.6
     - 14.7
     - 3.0
   * - Settled vctrl, V
     - 0.966
     - 0.876
     - 1.018
   * - fb_clk edges in ten reference cycles, both runs
     - 10, 10
     - 10, 10
     - 10, 10
   * - Supply power of the analog blocks, mW
     - 11.5
     - 13.0
     - 10.4

Not yet measured
----------------

The reference spur, integrated jitter, bandwidth, phase margin, lock time and
the self-test rows need the spur bench, the C++ loop model and the logic,
which are not built yet. They stand on the pending list, as does everything
in the list of the README.
