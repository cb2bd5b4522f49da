Design failures
===============

Each entry is a failure met while designing, with its cause and fix. Figures are
from schematic runs of the block's own bench.

Dividers and output
-------------------

div16 too slow for the retiming window
   The first div16 used small standard-threshold stacks and took about 120 ps
   a stage, 450 to 500 ps for four at tt, which would overrun 625 ps less the
   flop's setup at ss_hot. Low-threshold 2 um pull-down stacks and 2 um output
   pull-ups brought the ripple to 334 ps at tt and 449 ps at ss_hot.

div2 duty cycle
   qb falls in one stage of the TSPC flop but rises in two, which gave clk1g6
   43 % duty and output pulses of 59 and 39 %. A weaker qb pull-down, a
   stronger pull-up, a low-threshold discharge of the precharged node and a
   balanced buffer brought the duty to 50 +- 1 %.

outdrv keepers skewed the complement
   Keepers on the pass-gate node overpowered the pass gate and left the
   complement output at 37 % duty. Alignment now sits only at the second
   level, and the NAND's PMOS was resized to bring the duty back to about 50 %.

cml2cmos too weak at slow and cold
   The first cml2cmos reached only 1.26 V on clk3g2 at ss, 1.71 V, -40 C with
   a 0.5 V tank swing, and div2 miscounted at 3.6 GHz. Larger inverters and
   coupling capacitors (still 0.5 mA) fixed it up to 3.8 GHz.

A search measure voided its run
   An expected failing ``.meas`` at the end of the divider's speed search
   voided the whole run under signoff. The search now checks the remaining
   swing before each measure.

Pump and bias
-------------

mult on kit MOSFETs scaled nothing
   In the kit's combined models, ``mult`` on a MOSFET scales only its
   mismatch. A pump mirror written as one device with ``mult=5`` carried a
   fifth of the intended current, and Icp came out at 40 uA. Wide devices are
   now written with ``w`` and ``nf``, or as repeated instances.

Enable switch in the pump's source lost 15 % of Icp
   A 20 mV drop across the source-side enable switch at 200 uA and low
   overdrive cost 15 % of the current. A one-tenth copy of the switch now sits
   in the source of the reference diode, so both see the same drop.

Bias drew 88 uA with bias_en low
   The disabled divider pulled the gates of the amplifier's PMOS pair to
   ground, and current ran from the pulled-up output node through the pair.
   The divider's switch moved to the foot, so the tap rises and the pair turns
   off.

Pump bench started in the up state
   At ss_hot the operating point let the detector start with up asserted, so
   vctrl began at 1.54 V, outside the pump window, and the charge figures were
   wrong. The bench now sets vctrl and the filter's inner node with ``.ic``.

Pump switches both off at every switch-over
   The detector's latched outputs crossed at mid-rail, where neither switch of
   a pair conducts, so the drain of the up source rose by 0.13 V and its
   charge went into vctrl on every pulse. That gave +12.8 fC a cycle at zero
   phase offset at tt, about 56 ps of static offset in lock. Local gate
   drivers in cp with unequal edges now make each pair's gates cross near the
   rail where both switches conduct, and each pair is timed by the rising
   edges of its two inputs, which brought the charge within 2 fC at every
   corner.

Pump current collapsed after pump_en
   The pump was enabled by switches in the mirrors' sources. When pump_en
   rose, the sink's source node fell by 0.59 V and pulled vbn from 0.768 to
   0.695 V through the mirror's gate capacitance, and the 100 kohm, 2 pF
   filter took 340 ns to recover, so the pump ran near half current for about
   a microsecond. Both mirrors now sit on the rails and pump_en steers their
   drain currents between the switches and a dump device that holds the drain
   near the middle of its working range. On the pump's enable bench vbn moves
   under 2 mV and both currents are within 1.7 % of their settled values
   50 ns after pump_en, at every corner and across the pump window.

Pump charge slope above Icp (open)
   The pump's charge against phase offset is 6 to 16 % steeper than its DC
   current (222 uA against 202 uA at tt). The dummy buffer follows vctrl
   several nanoseconds late and overshoots after each one-sided pulse, so the
   source drains move at switch-over by an amount that grows with the offset.
   A faster, well-damped buffer that can source and sink the full 200 uA is
   the fix. A 0.5 pF dummy node with twice the buffer current gave only
   216 uA and was not kept. The loop runs with the steeper slope, which raises
   its bandwidth by about the same share.

Oscillator
----------

Forcing the tank with .ic drove amps through the coil
   The operating point shorts the coil between the tank nodes and vdd, so an
   ``.ic`` of a few hundred millivolts on the tank put about 0.2 A through the
   inductor. The first time step then overflowed the varactor model's cosh
   and ngspice stopped. Benches now start the oscillator with a short current
   pulse across the tank.

Frequencies read before the tank settled
   Frequencies read 1.5 to 4 ns after the start were 3 to 8 MHz off between
   div2 and the tank, because cml2cmos's self-bias and the varactor gate bias
   were still settling. The oscillator bench now starts each run from the
   state of the previous one and reads after 2.5 ns, and the varactor bias
   resistors are smaller.

Oscillator bench voided by failing measures
   When div2 dropped edges at ss_hot, its ``when`` measures failed and the
   errors after them voided the whole run. Edges are now counted over a fixed
   window, and a band that div2 does not follow fails the overlap row by its
   frequency error.

cml2cmos keepers latched on small swings
   Keepers a quarter the size of the main stage formed a latch that a 0.25 V
   single-ended swing at ss_hot could not flip, so div2 lost edges in the low
   bands. Halving the keepers lets 0.12 V toggle at every corner from 2.8 to
   3.7 GHz.

Drift changed sign with amplitude control
   With the amplitude held flat by the control loop, the core drifted
   -17 MHz from -40 to 125 C at ss, so a varactor bias rising with
   temperature would have doubled the error. A bias from two stacked nfet
   diodes, falling about 1.4 mV/C, brought the drift to -1.8 and +5.1 MHz at
   ss_hot and ff_cold with C1 = 2 pF.

Tail ratio ill-conditioned at the regulated amplitude
   With the amplitude control holding about 0.44 V single-ended, the
   merged-tail reference core sat on its own peak of frequency against tail
   current, so the ratio's denominator was near zero and the ratio swung
   between 0.17 and 8 with small design changes. Shunt capacitors at the
   detector gates now make the control hold 0.55 to 0.6 V, which puts the
   merged core on its falling slope, and C1 (0.55 pF) places the split core's
   own peak at the operating current.

Varactor bias drifted the wrong way
   The varactor bias from two stacked diodes falls by 1.4 mV/C and was meant
   to offset the coil's drift, but with the amplitude held the core's
   frequency rises with temperature, so the bias added about 10 MHz of drift.
   A bias that rises with temperature cut the drift at tt but collapsed Kvco
   at ss and moved the tail ratio, so it was not kept. The drift stays open.

Lowest bands barely oscillated at ss_hot
   With a 0.6 pF C1 and a 40 um pair, the lowest bands at ss_hot settled at
   0.15 V single-ended and the varactor span fell to 1.6 steps. A 48 um pair
   raised the swing to 0.3 V. A larger C1 would help start-up further but
   worsens the tail ratio at ff_cold.

Loop benches
------------

Edge times in .control lost their last digits
   ``meas`` inside ``.control`` returns seven significant digits, so past
   1 us absolute edge times resolve to only 1 ps, which first showed a false
   0.5 ps model error. The model bench now measures short intervals between
   edges, and the loop bench reads edges from the waveform with its own
   interpolation.

Receiver started off its running charge
   A reference source starting at its low level leaves ref_rx's coupling
   capacitor away from its running charge, and the receiver's delay then
   drifts from 200 to 531 ps over the first 20 cycles with its 80 ns time
   constant. In the ten-cycle transistor runs this moved the reference edges
   by 120 ps. The reference now starts in the phase a running wave would
   have, and the runs set the coupling node to its settled value.

Long time steps moved the settled phase error
   With long maximum steps, the settling run's final phase error moved by
   about 10 ps between 50, 100 and 200 ps steps, and vctrl wandered by 4 to
   8 mV from cycle to cycle, because the pump's pulses were integrated
   coarsely. The model now bounds its own time step near each fb_clk rising
   edge, and the settling run sets ``trtol=1``. At tt, runs at 50, 100 and
   200 ps steps then ended at 7.5, 6.6 and 7.1 ps with vctrl held within
   1 mV, against 10.0 ps for a run at 20 ps steps with the default
   tolerance.

Whole loop on transistors too slow
   The whole loop on transistors runs about 30 to 40 CPU minutes for each
   microsecond, so the 3 us settling would take 90 to 120 minutes a corner.
   The loop bench runs the settling with the Verilog-A oscillator and
   dividers, then ten cycles on transistors alone.

Ten-cycle runs did not start in lock
   The Verilog-A oscillator was fitted to div2's edges 6 to 14 ns after the
   kick, before the amplitude settled, and ran about 0.2 % slow. fb_clk then
   walked 15.6 ps a cycle in both ten-cycle runs at tt while the edge count
   still passed. The fit now takes its level from a held run of the
   ten-cycle deck itself, over the span those runs judge, and the runs print
   the drift they share, which must stay under 2 ps a cycle. The first such
   run still read 2.3 ps a cycle, of which the fit gave about 0.1. The rest
   came from the pump's enable transient, which pulls vctrl about 20 mV below
   C1 for some 50 ns after pump_en, so the judged cycles now start three
   cycles after pump_en.

Logic
-----

Reference watchdog fired in lock
   The first watchdog brought ref_clk across to fb_clk as a toggle. With fb_clk
   edges on top of ref_clk edges, a sample that resolves to the old value
   followed by one that resolves to the new value skips a whole toggle cycle,
   so twelve quiet samples in a row came up within a few hundred microseconds
   and dropped lock (logic bench, offset_0ns with random outcomes at
   coincident edges). ref_clk now comes across as a 2-bit Gray count, whose
   samples can stand still for at most one cycle.

First search trial counted short
   fb_clk's reset synchroniser releases only on fb_clk's own edges, and fb_clk
   first runs in the first trial, after START. Two edges were lost, so the
   first trial read about two counts low and could clear the top bit wrongly.
   Band 32 at +1.2 steps was rejected, and the search ended 1.17 steps from the
   target (logic bench, band sweep with ties to the faster band, scale
   1.014). The first trial now waits eight cycles after its divider reset
   rather than four.
