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

PERFORMANCE_TABLES

Not yet measured
----------------

The reference spur, integrated jitter, bandwidth, phase margin, lock time and
the self-test rows need the spur bench, the C++ loop model and the logic,
which are not built yet. They stand on the pending list, as does everything
in the list of the README.
