Crossings
=========

The kit's corners pair the process with the passives and the temperature in one
way only. ss_hot has slow transistors with high resistance and capacitance at
125 C and 1.71 V, and ff_cold has the reverse. The specification's ranges also
hold the other pairings, and the oscillator is sensitive to them because the
bias block's current goes as 1/(mu Cox R^2). Hot with low resistance gives the
most ibias_vco (93 uA) and the least tank Q, and cold with high resistance gives
the least (31 uA). The locked rows already run the oscillator and tail benches at
the two crossings that temperature alone can reach (ss_hot at -40 C and ff_cold
at 125 C). A row's ``at`` sets temperature and supply but not the kit's res and
cap corners, so the four crossings below are run by hand and recorded here.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply, V
     - Temperature, C
     - res and cap
     - What it stresses
   * - H1
     - ss
     - 1.89
     - 125
     - low
     - most ibias_vco at the highest supply, the pair's drain-source voltage
   * - H2
     - ss
     - 1.71
     - 125
     - low
     - most ibias_vco with the least headroom
   * - H3
     - ff
     - 1.89
     - -40
     - high
     - least ibias_vco with fast transistors
   * - H4
     - ff
     - 1.71
     - -40
     - high
     - least ibias_vco at the lowest supply

Running a crossing
------------------

We start from a deck that ``signoff sim`` wrote under ``build/signoff/``, which
holds the corner's kit sections, the cells and the bench. ``benches/crossing_deck.py``
moves its process, res and cap sections, temperature and supply, copies the
cells beside it and writes a ``.spiceinit`` with one thread and the kit's hsa
mode. For example, H1 of the oscillator bench:

.. code-block:: sh

   signoff sim -j 1 signoff/domainclock.toml osc --corner ff_cold --at temp=-40 --out build/signoff/osc_ff_cold
   python3 benches/crossing_deck.py build/signoff/osc_ff_cold/spec/osc/ff_cold_temp_-40.0/run.sp \
       build/crossings/osc_h1 --process ss --res low --cap low --temp 125 --vdd 1.89
   cd build/crossings/osc_h1 && ngspice -b run.sp > run.log

The tail runs start from the tail bench's deck at ff_cold, 125 C in the same way.
Without the hsa mode the ff models fail their parameter check at -40 C.

Results
-------

All figures are from schematic runs of the oscillator and tail benches, on a
machine shared with other simulations, so the CPU times are loaded figures. The limits are those of the
oscillator and tail rows: fmin at most 3.12 GHz, fmax at least 3.28 GHz, overlap
at least 0, stress at most 1.95 V, span at least 4 steps and tail ratio at most
0.5. The swing is the single-ended peak amplitude, worst low and worst high over
every run of the oscillator bench.

First integrating set point
~~~~~~~~~~~~~~~~~~~~~~~~~~~

These runs are on the design of the commit that added this page, whose set
point was 0.545 of the Vgs of a 2/0.5 nfet diode fed ibias/8.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Figures
     - CPU, min
     - Result
   * - H1
     - osc
     - fmin 3.098 GHz, fmax 3.702 GHz, overlap 37.9 MHz, stress 2.131 V, span 4.14, swing 0.736 to 0.792 V, lock band 51, ibias_vco 93.3 uA
     - 6.9
     - stress missed
   * - H1
     - tail
     - ratio 0.330 in band 51 (3.200 GHz), swing 0.757 V, tail 9.50 mA
     - 3.1
     - met
   * - H2
     - osc
     - fmin 3.097 GHz, fmax 3.691 GHz, overlap 35.7 MHz, stress 2.008 V, span 3.80, swing 0.504 to 0.793 V, lock band 51, ibias_vco 82.0 uA
     - 7.9
     - stress and span missed
   * - H2
     - tail
     - ratio 0.188 in band 51 (3.197 GHz), swing 0.744 V, tail 9.46 mA
     - 2.8
     - met
   * - H3
     - osc
     - fmin 2.706 GHz, fmax 3.316 GHz, overlap 38.3 MHz, stress 1.780 V, span 5.50, swing 0.570 to 0.767 V, lock band 7, ibias_vco 31.5 uA
     - 8.2
     - met, swing below 0.6 V in bands 53 to 63 at vctrl = 0.40 V
   * - H3
     - tail
     - ratio 0.437 in band 7 (3.195 GHz), swing 0.692 V, tail 4.43 mA
     - 2.7
     - met
   * - H4
     - osc
     - fmin 2.706 GHz, fmax 3.303 GHz, overlap 31.9 MHz, stress 1.618 V, span 4.43, swing 0.559 to 0.751 V, lock band 6, ibias_vco 30.7 uA
     - 7.7
     - met, swing below 0.6 V in bands 50 to 63 at vctrl = 0.40 V
   * - H4
     - tail
     - ratio 0.392 in band 6 (3.201 GHz), swing 0.662 V, tail 4.22 mA
     - 3.0
     - met

At H1 the stress is the pair's drain-source voltage in band 63. A run of the
core alone there showed 2.11 V at 0.73 V of swing, with the sources pulled down
to 0.39 V by the larger tail current. The loop holds the swing in the lowest
bands, where the calibrated core's swing sagged, and in the design review that
core gave 1.994 V at H1 and 1.797 V at H2. At the least bias current (H3 and H4)
the swing falls below 0.6 V in the lowest bands at the low end of the pump
window, where the integrator reaches its floor. Both are open and are described
in the design failures under Oscillator.

Falling set point
~~~~~~~~~~~~~~~~~

These runs are on the set point that falls with temperature and fast process
(a 512/0.5 nfet diode in weak inversion fed nominally ibias/32, tapped at 0.73),
started from decks of ``signoff sim`` at ff_cold, -40 C (osc) and ff_cold,
125 C (tail) on the same design.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Figures
     - CPU, min
     - Result
   * - H1
     - osc
     - fmin 3.111 GHz, fmax 3.689 GHz, overlap 41.6 MHz, stress 1.808 V, span 4.32, swing 0.553 to 0.732 V, lock band 53, ibias_vco 93.3 uA
     - 8.9
     - met
   * - H1
     - tail
     - ratio 0.124 in band 53 (3.203 GHz), swing 0.568 V, tail 7.82 mA
     - 3.4
     - met
   * - H2
     - osc
     - fmin 3.1198 GHz, fmax 3.681 GHz, overlap 39.1 MHz, stress 1.747 V, span 4.13, swing 0.516 to 0.766 V, lock band 54, ibias_vco 82.0 uA
     - 8.6
     - met, fmin 0.2 MHz inside its limit
   * - H2
     - tail
     - ratio 0.240 in band 54 (3.200 GHz), swing 0.554 V, tail 8.02 mA
     - 3.3
     - met
   * - H3
     - osc
     - fmin 2.711 GHz, fmax 3.314 GHz, overlap 40.4 MHz, stress 1.472 V, span 5.82, swing 0.460 to 0.696 V, lock band 6, ibias_vco 31.5 uA
     - 8.2
     - met
   * - H3
     - tail
     - ratio 0.395 in band 6 (3.201 GHz), swing 0.636 V, tail 4.19 mA
     - 3.9
     - met
   * - H4
     - osc
     - fmin 2.713 GHz, fmax 3.301 GHz, overlap 34.1 MHz, stress 1.442 V, span 4.69, swing 0.440 to 0.690 V, lock band 5, ibias_vco 30.7 uA
     - 8.6
     - met
   * - H4
     - tail
     - ratio 0.322 in band 6 (3.195 GHz), swing 0.609 V, tail 4.03 mA
     - 3.3
     - met

The falling set point mends both of the first set point's misses. At H1 the
pair's stress falls from 2.131 to 1.808 V and at H2 from 2.008 to 1.747 V,
and H2's span rises from 3.80 to 4.13 steps. Every tail ratio is lower than
on the first set point, the highest being 0.395 at H3. The lowest swings of
the oscillator bench fell at H3 and H4, to 0.46 and 0.44 V from 0.57 and
0.56 V. These runs don't tell how much of that fall comes from the set
point, because the first set point's runs were made on an earlier core. H2's fmin is now the nearest
of all the oscillator figures to its limit.

The power-up bench, started from its deck at ss_hot, -40 C, ran at H4, the
crossing with the least ibias_vco (30.7 uA). vtap came within 1 % of its final
0.890 V 0.66 us after enable and the held swing within 1 % of its final
0.533 V after 0.51 us, against 0.75 us at ss_hot, -40 C, so both are well
before the first band count at 2.1 us (24.4 CPU minutes).

Window comparator
~~~~~~~~~~~~~~~~~

vwin gained its outer pair at vdd/2 +- 0.42 V, so its bench was run at the
three corners, at the pairings below and at H1 (single ``signoff sim`` runs of
the ``vwin`` bench and decks rewritten by ``benches/crossing_deck.py``,
schematic, 0.7 to 1.0 CPU minutes each). Thresholds are vctrl at which a flag
rises on a sweep toward it and falls on the way back. The margin is the
nearer outer threshold's distance to the pump window (0.40 V to vdd - 0.40 V).

.. list-table::
   :header-rows: 1

   * - Condition
     - vwin_far_hi rise, fall (V)
     - vwin_far_lo rise, fall (V)
     - Margin to the pump window (mV)
     - vwin_hi, vwin_lo rise (V)
   * - tt
     - 1.3208, 1.3170
     - 0.4768, 0.4851
     - 76.8
     - 1.2016, 0.5966
   * - ss_hot
     - 1.2556, 1.2507
     - 0.4530, 0.4621
     - 53.0
     - 1.1423, 0.5666
   * - ff_cold
     - 1.3863, 1.3833
     - 0.5013, 0.5083
     - 101.3
     - 1.2612, 0.6269
   * - ss, 1.71 V, -40 C, high
     - 1.2537, 1.2518
     - 0.4527, 0.4610
     - 52.7
     - 1.1410, 0.5657
   * - ff, 1.71 V, 125 C, low
     - 1.2550, 1.2510
     - 0.4536, 0.4612
     - 53.6
     - 1.1418, 0.5672
   * - H2 (ss, 1.71 V, 125 C, low)
     - 1.2558, 1.2499
     - 0.4541, 0.4621
     - 54.1
     - 1.1428, 0.5674
   * - H3 (ff, 1.89 V, -40 C, high)
     - 1.3866, 1.3836
     - 0.5008, 0.5083
     - 100.8
     - 1.2612, 0.6266
   * - H1 (ss, 1.89 V, 125 C, low)
     - 1.3886, 1.3810
     - 0.5020, 0.5103
     - 101.4
     - 1.2634, 0.6272

The thresholds follow vdd, because the ladder is on vdd, so at 1.71 V the
outer pair sits at about +-0.399 V from mid-supply and keeps at least 52.7 mV
to the pump window. The inner pair moved by less than 0.1 mV at tt.
