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

dn pulse stretched by its extra driver stage
   The nfet sink switch needs one inverter more than the pfet source switch,
   and that first dn stage had a 0.6 um pull-up. It delayed the trailing edge
   of every dn pulse by about 60 ps more than the leading edge, so the sink
   stayed on after the source had turned off and the pump sank 1.7 fC a cycle
   at zero offset at ss_hot (about 13 ps of static phase offset). A 1.5 um
   pull-up in that stage and in its dummy-side twin moves the zero-offset
   charge up by 1.5 to 2.0 fC at tt and ss_hot, which brought the loop's
   settled error from 29 to 13 ps at ss_hot and from 22 to 6 ps at tt. The
   pump's own bench now reads near +2 fC at tt, so the stage still wants
   trimming. Swapping the sink drivers onto
   the complementary detector outputs did not help (-2.7 fC), because the
   detector's complementary path has two stages of its own.

Pump charge per pulse short of Icp with the small C2 (open)
   With 0.07 pF of C2 drawn, vctrl sees only about 0.2 pF within a pump
   pulse, since the varactor wells sit behind their 10 kohm resistor. vctrl
   then moves by up to 0.3 V during a 500 ps pulse, and the switch and mirror
   drains follow it, so part of the mirror current charges the pump's own
   drain nodes and never reaches the filter. At ss_hot a cycle delivers 70
   to 80 % of Icp times the offset at 500 ps and about 86 % at 50 ps, on both
   sides alike. With 0.6 pF more on vctrl the settled cycles came within 5 %
   of Icp times the offset. A cascode between each mirror and its switches,
   or a larger fast capacitance on vctrl, is the fix.

Oscillator
----------

Tail bench ran the open cores off the operating current
   The tail bench copied the regulated core's tail current into the open
   cores through a mirror gain measured late in a 25 ns run, but read the
   stepped levels from 7 to 12 ns, where the open cores still drew 2 % more
   (4.44 mA against 4.34 mA at tt). The regulated core also took an ideal
   50 uA. The split core sits at the peak of its frequency against tail
   current, so its ratio at tt moves from 0.14 at the operating current to
   0.17 with 5 % more and 0.23 with 5 % less. The bench now feeds the
   regulated core from the bias block, sets each open core from its own
   measured current, steps it by 10 % of that current within a few tenths of
   a percent, and reads every level over the same window.

A stepped tail gate read the tail ratio too early
   A check that stepped the open cores' tail gate voltages within one run,
   30 ns a level, gave a ratio of 0.74 at ss_hot against 0.22 from settled
   levels. The tail gate sits behind the vco_en pass device and settled with
   about 20 ns there, and the split core's frequency swings past its new value
   for 10 to 20 ns after each step while the merged core's does not. Each
   level of the check now starts from rest.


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

Swing followed the bias current
   The first amplitude control took current away from the tail's bias diode,
   so it settled where the detectors carried most of ibias_vco and the swing
   rose with that current. The bias block gives 31.5 to 79 uA over the
   crossings, and at ss, 1.71 V, 125 C with low passives the swing reached
   0.97 V and the pair's drain-source voltage 2.275 V. The detector is now a
   pair of source followers compared with a replica follower on a res_high_po
   ladder, and ibias_vco only sets the range of the tail current.

Major carry step a quarter of the others
   The bank's MIM areas were binary, but the MIM's perimeter term makes the
   small bits relatively larger. Bits 3, 4 and 5 came out 3.3, 4.3 and 5.4 %
   short, and the step from band 31 to 32 was 2.2 MHz at ss_hot against about
   8 MHz for its neighbours, which cut the span of the bands beside it. Those
   bits were enlarged by the same shares.

Lowest bands lost span at ss_hot
   With split tails the pair's negative conductance is bounded near omega C1.
   At ss_hot (coil Q near 8) the lowest bands ran near their start-up margin
   with 0.2 V of swing, and the pair's amplitude-dependent reactance cancelled
   part of the varactor's tuning, so band 63 spanned only 2.56 steps. A wider
   pair or capacitance from the sources to ground did not help. C1 went from
   0.55 to 0.62 pF and the varactor from vm=19 to vm=28, which gave 4.78 steps
   at ss_hot.

Far end of the window read from another band's state
   The first run at vdd - 0.4 V started from band 63's tail gate and swing,
   and the next ones from that, so bands 0 and 1 at ss, -40 C read about 6 MHz
   low and their span 3.65 steps. Each run at the far end now starts from its
   own band's settled state at the near end.

Tail ratio spread over the seeds at 0.52 V of swing
   The new amplitude loop first held 0.52 V single-ended at tt, where the
   merged-tail reference core sits near its own peak of frequency against
   current. The tail ratio over the six seeds then reached 1.01. Raising the
   set point to about 0.6 V brought the seeds to 0.17 to 0.21.

Set point followed the supply and the loop's error followed the bias
   The calibrated core's set point was a share of vdd from a res_high_po
   ladder, and its proportional loop settled with an error that grew with
   ibias_vco. In the design review's runs at ss, 1.89 V, 125 C with low
   passives the swing reached 0.80 to 0.86 V and the pair's drain-source
   voltage 1.994 V. At ss, 1.71 V, -40 C with high passives it fell to
   0.528 V, where the merged-tail reference sits on its own peak of
   frequency against current, and the tail bench read 2.49 in band 28
   (3.016 GHz). The loop now integrates on 1 pF, and its set point is 0.545
   of the Vgs of an nfet diode fed with ibias/8, which holds within 4 % over
   process, temperature and bias current. The tail bench now searches the
   band nearest 3.2 GHz at its own condition. At ss, 1.71 V, -40 C with
   high passives the tail bench then read 0.270 in band 7 (3.204 GHz), and
   the oscillator bench held 0.72 V in its settled bands.

A held swing overstressed the pair at 1.89 V and 125 C
   With the integrating loop the lowest bands hold the same swing as the
   highest, where the old loop let them sag. At 1.89 V and 125 C the lowest
   band's sources dip to about 0.39 V under the larger tail current, so the
   pair's drain-source voltage reached 2.043 V in the oscillator bench at
   ff, 1.89 V, 125 C with low passives (swing 0.71 to 0.78 V) and 2.131 V in
   the hand run at ss, 1.89 V, 125 C with low passives (0.74 to 0.79 V).
   At ff, 1.89 V, 125 C the same swing leaves the split core below its own
   peak of frequency against current, so the tail bench read 1.09 in band 51
   at 0.735 V. Lower set points gave 0.71 at 0.677 V and 0.49 at 0.625 V,
   but the lowest of them read 0.79 at ss, 1.71 V, -40 C (0.583 V). A set
   point that falls with temperature and with fast process, by about 15 %
   from ss, -40 C to ff, 125 C, is the next step.

Set point fell too little from cold and slow to hot and fast
   The tail ratio at ff, 1.89 V, 125 C with low passives needs the held
   swing near 0.53 V, because the split core sits below its own peak of
   frequency against current there. At ss, 1.71 V, -40 C with high passives
   the merged reference core nears its own peak as the swing falls, and the
   ratio rose from 0.34 at 0.68 V to 2.32 at 0.56 V. The old 2/0.5 diode's
   Vgs held within 4 %, and the detector's offset makes the swing fall less
   than the set point, so a set point that falls 28 % was needed. With a
   32 um diode on ibias/8 (a 10 % fall) the tail bench read 1.03 at 0.630 V
   hot and 2.32 at 0.561 V cold. A 512 um diode fed nominally ibias/32
   through a 4 um long pfet, with a 0.73 tap, gave 0.482 at 0.527 V hot and
   0.221 at 0.587 V cold, and 0.203 at 0.606 V at tt. That set point is
   now in the core. With the same diode on a 2 um feed and a 0.667
   tap, the oscillator bench hot held 0.51 to 0.69 V and read 1.687 V of
   stress.

Set point fell too little from cold and slow to hot and fast
   The tail ratio at ff, 1.89 V, 125 C with low passives needs the held
   swing near 0.53 V, because the split core sits below its own peak of
   frequency against current there. At ss, 1.71 V, -40 C with high passives
   the merged reference core nears its own peak as the swing falls, and the
   ratio rose from 0.34 at 0.68 V to 2.32 at 0.56 V. The 2/0.5 diode's Vgs
   holds within 4 %, and the detector's offset makes the swing fall less
   than the set point, so a set point that falls about 28 % is needed. With
   a 32 um diode on ibias/8 (a 10 % fall) the tail bench read 1.03 at
   0.630 V hot and 2.32 at 0.561 V cold. A 512 um diode fed through a 4 um
   long pfet, with a 0.73 tap, gave 0.482 at 0.527 V hot, 0.221 at 0.587 V
   cold and 0.203 at tt (schematic, tail bench at those three conditions
   alone). That set point is not in the core yet: it was found after the
   core was drawn, its oscillator bench hot, the plain corners, the mismatch
   seeds, the crossings and its settling at power-up (about 2 pF of gate on
   a 1 uA feed) were not run, and the drawn core must take the wide diode.

Lowest bands at ss_hot out of tail range
   At ss_hot the lowest bands at the low end of the pump window need more
   than the 80 ibias_vco a side that the tail mirror gives when nothing is
   stolen. The swing there falls to 0.36 V in band 63, with the integrator
   at its floor. In a run of the core alone, a mirror of 4 ibias in place
   of 2.5 raised band 63's swing after 30 ns from 0.32 to 0.43 V, and the
   pair's negative conductance, bounded near omega C1, limits it further.
   The mirror was not changed.

Lowest bands at ss_hot do not start by themselves
   On the falling set point the oscillator bench at ss_hot read its lowest
   swing at 0.115 V, with every row met. Hand runs of the bench's circuit in
   bands 63, 62 and 61 at vctrl = 0.40 V, each started from a 4 mA, 40 ps
   kick and run for 150 ns, ended at 0.14 mV, 0.68 mV and 3.7 mV, with the
   integrator at its floor and the tails fully on. The first integrating set
   point gave 0.63 mV, 3.2 mV and 16.9 mV in the same runs, so these bands
   have no start-up margin on either set point. The bench's kick, scaled from
   the neighbouring band's swing, starts them near their amplitude, and the
   band is read within 8 ns, so its fmin in band 63 may come from a
   decaying oscillation. The search does not reach these bands at ss_hot.
   It is still open.

Oscillator bench read decaying bands as running
   The oscillator bench starts each band from a kick scaled to the previous
   band's swing and reads it within 7 or 8 ns, so at ss_hot a chain of
   decaying bands still gave frequencies, the range rows were met and the
   smallest swing (0.115 V) came from band 63. The deck now records the
   swing over the first and the last nanosecond of each run's last 5 ns and
   the detected peak against the replica, and ``benches/osc_bands.py`` counts
   a run as dead when its swing falls by more than 3.3 % there with the peak
   80 mV or more under the replica, that is with the tails at full current.
   A dead run's frequency and swing stay out of the range, overlap, span,
   reach and swing figures, and the ``osc_dead_bands`` row fails. At ss_hot
   the bench's low end fell 2.2, 2.6, 3.1, 3.7 and 4.2 % in bands 53 to 57,
   and 100 ns runs of the bench's circuit at 1.71 V with the tails at full
   current, started from about 1.1 V peak to peak, held band 53 at 0.78 V,
   slowed band 54 near 0.64 V, left band 55 still falling at 0.45 V and
   decayed from band 56 on. So bands 56 to 63 are counted, five more than
   the hand runs above found. On what ran, ss_hot now reads fmin 2.863 GHz
   (band 55), the smallest swing 0.271 V and the span 4.34 steps (4.28 with
   the dead bands), and tt reads as before.

A linear start-up probe misjudged the bands
   A first version ran each suspect band again for 4 ns from a kick of about
   0.1 V peak to peak with the steal device off, and called it dead if that
   swing fell. The answer depended on the kick and the presets. Band 55 grew
   9 % in 1.25 ns from 0.12 V and 1 % from 0.10 V, and band 63 fell 2.6 % in
   the bench against 10 % in a side run from 0.09 V. The pair's negative
   conductance seems to grow with the swing over this range, so a linear start does
   not tell whether the band holds its oscillation. The probe was dropped,
   which also spared the 55 extra runs it took at ss_hot.

Side decks cut from a bench's run ran at 1.8 V
   A deck cut from a bench run's ``run.sp`` above its control section keeps
   the deck's own ``.param vdd=1.8`` after signoff's ``.param vdd=1.71``, and
   loses signoff's second supply line after the control section, so it runs
   at 1.8 V. At ss_hot such runs kept bands 56 and 58 running and decayed
   bands 60 to 62 only slowly (time constant about 140 ns in band 60), where
   the same runs at 1.71 V decay from band 56 on (about 20 ns in band 60). A
   side deck now sets the corner's supply on the deck's own line and prints
   the supply it ran at.

Tail bench varactor overflow at 3 mA a side
   With the tails at 3 mA a side at tt, one stepped level of the merged core
   stopped with "out of range for cosh" at 5 ps steps and voided the run.
   The stepped levels now step at most 4 ps. That did not hold for the
   fourth mismatch seed at tt (6.45 mA), whose +10 % level stopped the same
   way, so tail_ratio_mismatch is still voided by that seed. The other five
   seeds read 0.225 to 0.240.

Tail bench voided at ff, 125 C by the varactor model
   At ff, 1.89 V, 125 C with low passives the merged core's +10 % level
   stopped at 3.8 ns with "out of range for cosh" and a time step too small,
   and the run gave no ratio. Any error in a deck bench's log voids its run,
   so a rerun inside the deck alone could not save it. The tail deck now runs
   through ``benches/tail.py`` as a command bench. The deck runs a stopped
   transient again, that transient alone, with its step limit 0.25 % finer
   each time and at most three times, and the script allows the overflow
   lines only where every stopped transient has its rerun. A finer limit
   shifts the tank frequency by under 10 kHz a try, where the steps move it
   by 0.6 to 6 MHz. At ff, 1.89 V, 125 C the +10 % level then stopped once,
   on the product after the cosh, ran on its second try at 3.99 ps, and the
   ratio read 1.907 (the open tail_ratio_ff_hot row).

Tail script ran every corner at 1.8 V
   The first run of the tail deck through its script set the corner's supply
   in the header ahead of the deck's own ``.param vdd=1.8`` line, which then
   won, so ss_hot and ff_cold ran at 1.8 V (ss_hot read 7.73 mA of tail
   current against 7.38 mA at 1.71 V). The script now sets the header's
   supply again after the deck's line, as signoff does for a deck bench.

Tail bench read the mirror far from the operating point
   The operating-point run read the open cores at 27 uA, about 40 % below
   their operating current at tt, so the nominal level set from that mean
   gain landed 2.7 % low and was run again. The search runs now carry the
   open cores at 27 uA, which costs nothing since a core switched off costs
   as much as one running, and their current and the regulated core's put
   the operating-point run's bias within about 3 %. The nominal level then
   lands within 0.3 % and needs no second run.

Tail bench kept the schematic's open cores on the extracted core
   The open cores were written at build time from the tagged lines of the
   core's schematic, so with the extraction in the configuration only the
   regulated core was drawn. The bench now cuts both open cores from the
   vco_core that it is given, and finds what it removes by net: the tails
   (nfets from src_p or src_n to vss gated by tail_gate), C1 (the MIM
   between src_p and src_n) and the amplitude control (every element reached
   from its own nets without crossing the ports, pbias or ntail, which takes
   the pieces of its extracted resistors along). On the schematic this
   removes exactly the 37 lines tagged as the amplitude control, and on the
   merged extraction 82 devices and 540 coupling capacitors. The extracted
   core runs slow, so the band nearest 3.2 GHz moves from 25 to 8 at tt
   and to band 0 at ss_hot.

Tail deck's own retry barely moved the failing step
   The deck ran a stopped transient again with its step limit 0.25 % finer,
   at most three times. On a trial core at ss, -40 C the same transient
   stopped all four times and the run gave no value. The bench now uses the
   retry of the other command benches: the whole deck runs again with every
   step limit 0.8 times finer, at most three times, so the levels that are
   compared always share one limit. An overflow line in a transient that ran
   to its end is allowed, because ngspice then cut its step and went on.

Tail deck carried three cores in every transient
   The band search and the operating-point run need the regulated core alone,
   and the stepped levels the two open cores alone, but every transient
   carried all three. They are now two decks, and the open cores' deck saves
   only the four tank nodes and two currents it reads. At tt on the schematic
   the bench took 3.76 CPU minutes before and 1.71 after, with the machine's
   load average near 7 in both, and the ratio moved from 0.2033 to 0.2032.

Open cores' first level set from the mirror at rest
   Without the regulated core in their deck, the open cores' first bias comes
   from the mirrors' gain at rest. A running core draws 0.4 to 0.7 % more at
   tt, but 17 % more at ss, -40 C on the extracted core, where a nominal
   level rerun once at the mean gain still landed 1.8 % high and read a
   ratio of 0.413 for 0.465 at the right current. The nominal level is now
   rerun on the line through its last two runs, and the lower level, which
   runs first, is run again when it does not lie 8 to 12 % under the nominal
   current.

Extracted mismatch seed stopped every transient at its end
   With the third mismatch seed at tt on the merged extraction, every
   transient of the regulated deck stopped at its last time point on too
   small a time step, at the varactor's inner node and with no overflow line,
   and the run gave no value. The bench now runs a deck again with finer
   steps when a transient stopped this way too.

Osc bench band runs read an unsettled amplitude
   The osc bench runs each band for 7 to 10 ns from the presets its
   neighbour left. The integrator moves about 1 mV a run while the bands'
   need moves about 1.4 mV a band, so the chain lags. Judged by the
   integrator's rate (over 1.5 mV in 4 ns is more than about 2 % from the
   loop's rest point, with the tails not at full current), 30 of 138 runs at
   tt and 61 of 130 at ss_hot had not settled. A Newton correction of the
   integrator preset from the last run's error overshot (7 mV of preset moved
   the error by 7 %, against 2.5 % expected) and was withdrawn. The bench now
   counts such runs in ``osc_unsettled_runs``, and a fix must settle each
   band, or predict its integrator level, within the bench's CPU budget.

Amplitude loop's rest point 2.3 % under its set point at ss_hot
   Settled for 100 ns, band 0 at ss_hot rests with its detected peak 2.36 %
   of the set point under the replica on the schematic (2.2 to 2.3 % on the
   extraction), with its integrator still, against about 1 % at tt. The
   integrator's finite gain puts its rest point off by an amount that follows
   its output level. A first settled check that held the peak within 2 % of
   the replica called that band unsettled, so the check now holds a run to
   the loop's rest point, read from the integrator's rate, and the static
   error is printed beside it.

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

Phase step taken while the pump's bias was starting
   The settling run took its 500 ps step at the first comparison after
   pump_en, about 250 ns into the run. The logic holds bias_en low through
   its reset, so the bias block starts again there whatever the run's
   initial state, and the pump's 200 ns bias filter follows it. At ss_hot
   vbn stood at 0.643 V at 0.3 us against 0.708 V settled, and the pump
   sank 40 to 50 uA where its own bench gives 159 uA, so the transistor loop
   took the step back at about a third of the model's rate (46 % apart at
   ss_hot, 80 % at tt). The step is now taken in lock at 2.5 us by moving
   the reference's edges, with vbn within 3 mV of its final value, and the
   transistor response is read from its own settled error before the step.

Tank start-up charge and a slow fb_clk edge in the ten-cycle runs
   The ten-cycle runs at ss_hot shared a drift of 2.3 ps a cycle. Two causes
   were found. The tank's start-up pushes about 20 mV onto vctrl through the
   varactor wells, which R1 returns to C1 only with a 30 ns time constant,
   well into the judged cycles. The runs now hold vctrl at its start value
   through a bench switch for the first 29 ns and release the dividers at
   30 ns. Second, the Verilog-A divider drove fb_clk with a 30 ps edge where
   div16 gives about 98 ps (20 to 80 %), and the detector's delay depends
   on the edge, so the transistor loop settles at another static phase
   error than the settling run, and the runs did not start centred on it.
   The Verilog-A edge now takes the rise time measured in the held run.

Lock judged before the acquisition tail had died away at ss_hot
   With the step at 2.5 us, the settling run at ss_hot judged lock over
   2.0 to 2.5 us and its error crept from -22.8 to -18.1 ps there, in the
   slow tail of the loop's zero near 200 kHz, against the bench's bound of
   20 ps. The loop was still settling, not held off lock. With the step at
   3.0 us the worst error over the 50 cycles before it was 18.1 ps at ss_hot,
   and 19.5 ps once the well resistor was cut to about 4 kohm, while the
   error still crept by about 2 ps over 2.5 to 2.9 us. The step now comes at
   3.5 us in a 4.5 us run.

Model slower than the transistors after the phase step
   The model's oscillator followed vctrl at once, while the wells follow it
   through their resistor, about 9 ns at tt, and the transistor response
   lagged the model's by about two reference cycles (27.9 % at tt). With
   the wells in the model and C2 measured without them (0.16 pF), the
   500 ps step pulls vctrl down by about 0.38 V within one pulse, and the
   model applied its pump window only at the start of each interval, so
   vctrl fell to 0.28 V and the down current then stayed cut while up ran
   through the reset overlap (47.3 % at tt). A pump source now stops at the
   instant vctrl leaves the window, and the difference fell to 5.2, 8.9 and
   6.8 % at tt, ss_hot and ff_cold with the step at 3.0 us.

Varactor model overflowed in single runs
   The kit's varactor charge holds log(cosh(v / 0.125)), and with the second
   core a Newton iterate now and then put some 90 V across a varactor, so
   ngspice stopped on "out of range for cosh". It hit one tail sample, one
   loopgain run and one loop-bench oscillator run at tt in a whole sign-off
   run, and a 5 ps step limit or a source impedance on vctrl each cleared
   the case at hand. The tail benches now step at most 5 ps, and the
   command benches run such a deck again with the step limit cut by 0.8,
   at most three times, and print the count (``varactor_retries``).

Ten-cycle runs drifted together at ff_cold
   With the falling set point in the core the loop bench's two ten-cycle
   runs at ff_cold shared a drift of -3.9 ps a cycle, against 2 allowed,
   and lock_corners read 0 there (the pre-landing CI run); tt read 1.05 and
   ss_hot -0.09. The lead run had been run again at a 5 ps step limit after
   the varactor model's overflow, while the held run and the lag run stayed
   at 6.25 ps, and a hand estimate of the trapezoidal rule's phase error
   made that step change worth about the drift seen. A side run with the
   held run and both ten-cycle runs at 5 ps and no retry still read -3.4
   (0.14 at tt, -0.93 at ss_hot), so the step was not the cause. vctrl
   rises in both runs over the judged cycles, the lag run ending about
   9 mV above its start, which the held run with the pump off does not
   see. The fit is part of the cause. Its held run sits where the
   oscillator-alone runs put 3.2 GHz, which at ff_cold is 50 mV from where
   the whole top runs at 3.2 GHz, and the oscillator-alone runs read the
   slope as 56 MHz/V against 76 MHz/V between two held runs, so the
   settling run locks where the transistors do not run at 3.2 GHz. A held
   run moved to its own lock point read -2.7 ps a cycle, and with the
   slope taken from two held runs -2.2. It is still open.

Loop fit read a step-limit change as curvature
   On the merged extraction at tt the loop bench lost an fb_clk edge in the
   settling run after the phase step (an earlier run of the bench read
   model_agreement 300 %). The oscillator-alone runs at 0.8 and 1.0 V had
   overflowed the varactor model and ended at a 4 ps step limit, while the
   run at 0.9 V stayed at 6.25 ps and read 2.8 MHz lower for the step alone.
   The three points then gave 296 MHz/V^2 of curvature, so the fitted
   oscillator turned over at 0.82 V, 115 mV under the lock point. The step
   pumped vctrl below it, the Verilog-A oscillator sped up again, and vctrl
   ran to ground. The three runs are now made at one step limit (19 MHz/V^2
   at tt, and the step answer agreed with the model within 10.0 % of the
   step), and a fit whose slope falls anywhere in the pump window fails the
   bench. At ss_hot band 0 of the extracted core reaches 3.2 GHz only near
   vctrl 1.72 V, and the held runs had been made at 1.72 and 2.20 V. A lock
   point outside the pump window now fails the bench before any held run.
   With both held runs at 4 ps and the ten-cycle runs started at 6.25 ps,
   every pass was to be made twice, and the tt run stopped at the bench's
   60 minute limit in its first pass (54.8 CPU minutes). The ten-cycle runs
   now start at the held runs' step limit.

Ten-cycle runs opened before the amplitude loop settled
   At ff_cold the ten-cycle runs held the swing at 1.98 V differential peak
   until about 37 ns, falling to 1.385 V by 60 ns, with the tank 5 to 7 MHz
   slow and the wells pulling vctrl down 17 mV. fb_clk opened 26 ps late and
   the loop's pull-back read as -2.25 ps a cycle of shared drift, which had
   been blamed on the pump after pump_en. With the amplitude loop, wells and
   sources started from a settled state the opening error is 2.2 ps and the
   shared drift -0.16 ps a cycle at ff_cold.

Settled states took 180 to 420 ns from the operating point
   The first settled run started the integrator at its operating point, near
   0.15 V, against 0.65 to 0.73 V in regulation, and it slewed for 60 to
   240 ns while the swing stayed flat at 2.5 to 3.9 V pp. The first run now
   starts the integrator at 0.6 V, below its settled value at every corner,
   and all three corners regulate within that 60 ns run.

Varactor nodes held at their operating point read false curvature
   The varactor bias vvar, behind about 280 kohm, is pushed about 24 mV by
   the swing and takes about 150 ns to come back. States made with the
   varactor nodes held at their operating point, and their frequency from a
   second run, left that run 4 mV high at ff_cold, which read 93 MHz/V2 of
   curvature and the fit refused the band. Repeating runs until the bias came
   within 1 mV never got closer than 5 mV in three runs. The states keep the
   nodes' late means, and a state made from the operating point or from one
   at another vctrl gets a second run of its own.

Oscillator-alone runs and the held run at different time steps
   The fit's oscillator-alone runs used 6.25 ps and the held and ten-cycle
   runs 5 ps, which moves the tank by about 0.047 % (1.5 MHz), so the held
   run put the lock point 25 mV from its anchor at tt and ss_hot and every
   corner needed a second held run. The alone points now come from the
   settled runs at the ten-cycle step, and one held run lands within 10 mV.

A restarted run moves the integrator for its first 15 ns
   A run started from a settled state sees vpeak dip about 9 mV within half a
   nanosecond of the kick, so the integrator falls about 2 mV and the swing
   overshoots about 2 % before both recover near 15 ns. Runs from another
   deck's state at the same vctrl now last 26 ns.

The stopped rule counted the integrator following vctrl
   In the ten-cycle runs the pump moves vctrl by about 20 mV, and the
   integrator follows the tank's loss at about 57 mV/V. At ss_hot the rule
   read 1.97 mV against 1.52 allowed with the swing 0.25 % from its set point.
   The check now takes off the move that vctrl explains, at the slope between
   the settled states at vdd/2 -+ 0.1 V.

The held run at tt judged inside the restart's recovery
   With the held run shortened to a 5 ns hold and judged from one cycle
   after pump_en, its judged window opens 11 ns into the run, inside the
   about 15 ns that a run restarted from a settled state takes to recover
   from the kick. At tt, at 0.8415 V, the swing held within 0.2 % of the set
   point but the integrator moved 1.44 mV over the 40 ns judged against
   1.36 mV allowed, and the bench stopped. A second held run from the first
   one's own regulated end moved 1.47 mV again, so the state was not the
   cause, and that retry was taken out. ss_hot and ff_cold pass. The check's
   window must open after the restart has recovered.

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

Self-test fail lost with the lock
   Leaving LOCKED cleared bist_done and bist_pass even when a self-test window
   was running. A divided clock 0.5 % off trips the lock detector 2 to 4 us in,
   before the 5.12 us window ends, so the window's fail was cleared on the same
   edge and the self-test never reported the fault (model scenario selftest,
   which reported only the drop of lock). A loss of lock while a window is
   running or waiting for its judgement now sets bist_done with bist_pass low
   and holds them until bist_start or the next entry to LOCKED. The logic
   bench checks this in relock_old_selftest, selftest_fast_0.5pct and
   selftest_slow_0.5pct.

Lock and out_en cycled on a slipping loop
   After a loss of lock the sequencer went straight back to ACQUIRE and
   qualified again, so a loop whose varactor had run out of reach raised lock
   and out_en again every few tens of microseconds with a new self-test pass.
   With vctrl pinned 0.05 % off, lock rose 34 times in 1 ms (logic bench,
   slip_hold_fast_0.05pct, run on the RTL before the fix). A loss of lock now
   goes to LOST, where lock, out_en, bist_done and bist_pass are low, and the
   only ways out are a new search or software clearing lol_seen, each with a
   full qualification and a new self-test. Since LOST clears the flags, the
   fix above for a window cut by the loss no longer shows a fail. The cut
   window's sum stays in BIST_ERROR, and the lock detector, not the window,
   flags a clock 0.5 % off.

Oscillator stopped with out_en
   enable low took out_en, vco_en and bias_en down on the same ref_clk edge,
   so outdrv's gate had no clk1g6 edges left to close on while the tank
   decayed in about 1 ns (logic bench, enable_drop_mid_walk and
   enable_chatter_from_lock, run on the RTL before the fix). vco_en and
   bias_en are now held until out_en's register has passed two flops on
   fb_clk or two on ref_clk, 10 to 20 ns.

enable ignored with the reference stopped
   enable went through a plain two-flop synchroniser on ref_clk, so with the
   reference stopped the PLL stayed on, and if enable fell within 16 fb_clk
   cycles of the last ref_clk edge the tank stopped before the watchdog fired
   and lock and bist_pass stayed high (logic bench, ref_stop_enable_fall_3 and
   ref_stop_enable_fall_12, run on the RTL before the fix). When the
   reference came back, every block came on at once from LOCKED. enable now
   clears the sequencer asynchronously and is released through ref_clk's
   synchroniser into START. The power-down hold counts on fb_clk too, and
   div_rst_n is left out of enable's clear so that the divider keeps fb_clk
   running until the oscillator stops.

Held walk released by the count's dither
   The first release of a held walk on a lock detector sum of one count let
   every held walk go at once. A loop whose fb_clk edges fall on ref_clk's
   dithers between two samples of the Gray count, so the sum sits at one
   count about half the time (logic bench, walk_held). The sum must now stand
   at one count or more for 64 cycles, which a real slip does within a
   microsecond of its first count and dither does not.

Power-down hold with a reset made from itself
   rst_n first cleared the power-down hold's own synchronisers once the hold
   had ended, through a clear made from the hold. Yosys found a logic loop
   through the flops' asynchronous loads. The hold's four flops now have no
   reset: out_en's register is low from reset, so each chain clears on its
   own clock, and rst_n clears div_rst_n and the band through ref_clk's reset
   ORed with the hold.

Held walks on a rippling vctrl
   The outer vwin pair did not release a held walk with vctrl drifting down
   in two logic bench cases. The bench's flags sample vctrl at the clock
   edges, and the leak that sets a static offset drops 56 mV (100 ps) or
   0.56 V (1 ns) across R1, so with fb_clk late the flags see the peak and the
   walk waits, with no slip. The cases stay as listed misses. vwin's own
   response to such a ripple was not simulated.

Cut self-test window's sign depends on the seed
   In ``selftest_slow_0.5pct`` the window that the loss of lock cuts short
   can leave 0 in BIST_ERROR instead of a negative sum, because the random
   order of coincident ref_clk and fb_clk edges in lock moves the count
   before the window starts. The model's pump-window edge rule moved vctrl
   by about 1e-12 V at the fault and the case read 0; logic seeds 63 and 64
   read 0 on the model before it too. The case is a listed miss until the
   check, or what BIST_ERROR holds for a cut window, is settled.

Window comparator
-----------------

Low comparator's hysteresis too wide
   With the cross-coupled loads 1.3 times the diodes, as in the high
   comparator, the PMOS-input low comparator showed 42 to 48 mV of hysteresis
   at tt on a 20 mV/us ramp, against 9 mV for the high one. Its NMOS loads
   switch far more steeply with that ratio. At 1.05 the low comparator has
   7 to 9 mV and the high one 4 to 6 mV at the three corners, on a 6 mV/us
   ramp. The high comparator read 8.9 mV on the faster ramp and 4.9 mV on the
   slower one, so the slower ramp's delay leaves about 0.6 mV on each
   threshold.

Loop gain bench
---------------

Oscillators sharing band lines pulled each other
   The first band run drove the band inputs of three oscillators from one
   buffer per logic level. The tanks coupled through the bank switches'
   gate-drain capacitance, and band 32 read 3.15380 GHz against 3.15587 GHz
   with its own drivers at tt. Every oscillator in a run now has its own
   buffers.

Varactor charge overflowed in the band runs
   At ss_hot a run of four oscillators with 6.25 ps maximum steps stopped at
   19.4 ns, when a Newton step drove the varactor's charge equation past the
   range of cosh. At 5 ps that run finished, but the same failure came back
   at ss, -40 C. In both runs vctrl was held by a bench source alone. It is
   now held through 1 kohm and 1 pF, as the oscillator bench holds it, and
   the run at ss, -40 C then finished at 5 ps and at 6.25 ps.

Pump swept in one deck with the detector
   A DC sweep of the pump needed gmin stepping at every point and took 31 s a
   sweep while the pfd sat in the same deck, and a transient ramp of the
   pump's output read 2.6 % of mismatch that the static sweep does not show,
   because the matching amplifier lags the ramp. The pump now has a deck of
   its own with a DC sweep in 0.05 V steps.

Divider delay read modulo a period
   The first delay figure took the last oscillator edge before the clk1g6
   edge and read 176 ps at ss_hot, where the chain takes 489 ps. Each stage
   is now timed from the last edge of its own input, which holds while every
   stage is shorter than its input's period.

Phase margin fell to 54 degrees with the second core
   The second core's Kvco at the lock band is 60 to 87 MHz/V, and its
   varactor wells and vwin put about 0.93 pF on vctrl at the loop's
   frequencies, so the drawn 0.7 pF took C2 to 1.63 pF. The loopgain bench
   gave 54.2 degrees at tt against 55. Only 0.07 pF is now drawn, which
   brings C2 to about 1.0 pF and the margin to 61 to 64 degrees. The pump
   then delivers less charge per pulse than before (see above), which the
   model's agreement pays for.

The wells' pole left out of the loop gain
   The loop gain lumped the varactor wells into C2, but they sit behind
   vco_core's well resistor, so at the loop's crossover they load vctrl
   less and delay the oscillator's input. With the wells as a branch of
   their own, the margin at 10 kohm fell to 56.2 degrees at tt and 54.9 at
   ff_cold against 55. The resistor is now about 4 kohm (4.1 to 5.5 kohm by
   corner), which gave 59.6, 61.9 and 58.2 degrees at tt, ss_hot and
   ff_cold in the loopgain bench. The wells' 6.4 GHz ripple on vctrl rose
   from 0.6 to 1.0 mV to 1.4 to 1.9 mV over the corners and crossings in
   the osc bench.

Band walk
---------

Bank lines driven straight from the logic
   With band0..5 going from the logic's buffers straight to the switch
   gates, bit 5's line (a 112 um gate) lagged bit 0's, and the idle core's
   lines arrived up to 42 ps apart across the major carry. Each bit now has
   two inverters, equal input stages, dummy gates that give every middle
   node the same load, and an output stage sized to its own line. Tuned with
   walks that start from a bank in one state for a few nanoseconds, bit 5
   still fell 15 ps late from a settled band 32, because a switch that has
   been on for long holds its full channel charge. The sizes were trimmed
   again with each walk starting from settled drains.

A walk across the major carry moves one period by several percent
   The walk bench moves the core from band 31 to 32, back, and from 31 to
   30. The ordinary walk changes no period by more than its step plus
   0.05 %, but across the major carry one clk1g6 period moved by 4.5 % at tt,
   7.3 % at ss_hot and 2.0 % at ff_cold, although the six switch gates
   arrived within 8 ps. Two causes were found. A switch that turns on with
   its drains still at vmid is only weakly on until they settle through the
   55 kohm bias resistors, about 27 ns for bit 5, so bank 5 is half
   connected and the frequency first moves the wrong way. Closing 32 units
   of capacitance into the running tank also kicks the phase by 3 to 6 ps,
   by where in the cycle the switches close. Stronger drain-bias inverters
   gained little (4.3 %). At ss, 1.71 V, -40 C the half-connected bank
   drops the tank's swing from 1.95 to 0.81 V peak to peak, and div2 loses
   clk1g6 pulses for about 15 ns. Off-state drains near 0.6 V instead of
   0.9 V kept the oscillation there and cut the tt hit to 0.8 %, and only
   walks that switch one or two units of the bank stayed within the step
   plus 0.05 %. The repair is in the entries below.

Bank references too soft for a carry
   vmid and vlow were resistor taps with 0.2 pF. In the carry walk vlow
   rose from 0.15 to 0.30 V and vmid sagged from 0.86 to 0.70 V, and both
   took over 100 ns to recover. Each bit now has a pull device on each
   drain, gated with its switch, to a rail of its own level, and both rails
   are followers with 3.2 pF. The walk bench prints their excursion.

Opening switches pumped their own drains down
   With the pull devices to a 0.39 V rail and the off drains at 0.68 V, a
   switch that opened took its channel charge and overlap feedthrough into
   its drains, which fell by 0.4 to 0.5 V, below ground. It then conducted
   on every trough and held them there for tens of ns, and the walk run's
   band 32 stayed 0.13 % off the settled run. A pulse that tied the opening
   drains to vmid for 1.2 ns did not help, because it tied the bit's MIM to
   an AC ground, so the bit stayed in the tank and the first periods after
   a carry walk grew by 1.2 % at tt. Gate resistors that slowed every edge
   to about 0.3 ns cut the drop but left a 1.4 % short period at ss_hot.
   The rails are now the other way round: on drains sit at von, near
   0.6 V, and off drains at voff, near 0.39 V, so the feedthrough carries
   the drains from one rail to the other in both directions.

A pmos cannot hold an off-state rail of 0.5 V
   The drive inverter's pmos had its source at the off-state rail, below its
   threshold, so the off drains floated on leakage and sank to 0.26 V over
   tens of ns. Two nmos now set the bias resistors' far end, one gated by
   the switch gate and one by the middle node of the band-line driver.

Rising and falling gates at equal half points
   An opening switch with its drains at von stops conducting early in its
   gate's fall, and a closing one with its drains at voff starts near the
   half point of its rise, so at a carry the bank was fully open for a few
   ps. The output stages' nmos were made weaker, so falling gates cross
   their half point about 5 ps after rising ones, and the skew at the switch
   gates stays under 10 ps.

The carry walk after the bank repair
   With the pull devices, the two regulated rails and the trimmed drivers,
   the walk bench's margin rose from -4.11, -95.07 and -1.03 % to -0.250,
   -0.532 and -0.214 % at tt, ss_hot and ff_cold (``signoff sim`` runs of
   the walk bench on the schematic), and no clk1g6 pulse was lost. The
   ordinary walk (31 to 30) passes at tt and ff_cold and misses by
   0.034 % at ss_hot. The drains now settle within a few ns of a walk.
   What remains is the tank's own response: across the carry one period
   moves 4 to 5 ps at the switching, and the frequency overshoots the new
   band by 0.2 to 0.3 % and relaxes over about 5 ns, close to the amplitude
   loop's settling time. The row stays open.

Walk stopped at ff_cold on the extraction
   On the merged extraction at ff_cold the walk's transient stopped with a
   time step too small on a varactor's internal node, exactly at the walk's
   first edge (30 ns, a breakpoint of the band code's sources). The walk
   alone, run by hand to 32 ns, stopped at the same point. With the walk
   moved by 1.3 ps it passed, and with the band code from behavioral
   sources, which set no breakpoints, it stopped at its last time point
   instead. The stop thus comes at a breakpoint and depends on where the
   oscillation is there, as in the tail bench. The walk bench now runs the
   walk and each settled band as decks of their own through the varactor
   retry, so only a stopped deck runs again finer. Every deck ends at the
   walk's step level, because the trapezoidal step itself moved band 31's
   period by 0.035 % from 5 to 4 ps at ff_cold, most of the 0.05 %
   allowance. The walk's first 28 ns stand for band 31's settled run, whose
   period they give to the last digit.

The carry hit on the extraction
   On the merged extraction at ss_hot one clk1g6 period moves by 1.05 %
   from 31 to 32 and 1.40 % back, against a step of 0.21 %. The hit lies
   in the period that holds the switching and the one after it. From the
   third period on, the periods stay within 0.08 % of the new band's, and
   that rest follows the opening bits' drains. The feedthrough carries them
   only about halfway to voff, and bits 2 to 5 then settle with a time
   constant of 8 to 10 ns. We ran the walk deck by hand to 100 ns at ss_hot
   with the falling band lines delayed at the ports and the walk moved
   within the tank's cycle. The table gives the margin of each carry walk
   and the clk1g6 edge time it loses over the next 12 ns. The first row is
   the bench's own run.

   ======================  ==================  ==================
   Falling lines, moved    31 to 32            32 to 31
   ======================  ==================  ==================
   as drawn, 0 ps          -0.79 %, -16.6 ps   -1.13 %, -7.5 ps
   as drawn, +80 ps        -1.08 %, -16.8 ps   -0.94 %, -6.4 ps
   as drawn, +160 ps       -0.80 %, -17.3 ps   -1.11 %, -7.0 ps
   40 ps later, 0 ps       +0.02 %, -9.3 ps    -0.95 %, -7.6 ps
   40 ps later, +80 ps                         -0.05 %, +0.8 ps
   40 ps later, +160 ps                        -0.71 %, -6.9 ps
   80 ps later, 0 ps       -0.46 %, -5.0 ps    -0.20 %, -3.0 ps
   80 ps later, +80 ps     -0.02 %, -13.0 ps   -0.32 %, +4.1 ps
   ======================  ==================  ==================

   von moved by 36 to 37 mV in every 31 to 32 walk and by 28 to 29 mV in
   every 32 to 31 walk, so von does not set the hit. Most of the lost time
   in 31 to 32 comes from the bank being open at the carry: an opening
   switch, its drains at von, stops conducting early in its gate's fall,
   and a closing one, its drains at voff, conducts well only late in its
   rise, so equal half points leave the bank open at the carry. With the
   lines as drawn, 31 to 32 loses 17 ps at all three phases. Falling lines
   40 or 80 ps late cut that to 5 to 13 ps and lifted every carry margin in
   these runs, by 0.18 to 1.06 %, but what is left depends on the tank's
   phase at the switching,
   probably because the closing bits share charge with the running tank.
   One walk samples one phase, and the single-period figure also depends on
   where the lost time falls among the clk1g6 edges, so a single run can
   read up to about 0.9 % better or worse than another phase of the same
   core. None of these runs changed the core, and they were made at ss_hot
   only.

Opening drains below ground at ff_cold
   In the walk bench on the merged extraction at ff_cold, bits 0 to 4,
   which open in the walk from 31 to 32, take their drains down to about
   -0.6 V on the tank's troughs, and bit 4's stay below -0.3 V on the
   troughs for about 12 ns. Their switches then conduct with a gate-source
   voltage of up to 0.665 V, against 0.515 V at tt and 0.295 V at ss_hot.
   The cause has not been looked into yet.

Bank lines left open in the model bench
   The band-line drivers first took new port names (band_in0 to band_in5)
   and gave the old names to the switch gates. Ports are positional, so
   most benches still worked, but the model bench connects vco_core by port
   name and left every band input floating, and each band-0 run then hung
   until its retries ran out. The ports keep the names band0 to band5 and
   the drivers' outputs are gate0 to gate5.

Walk started from a preset amplitude loop came back under its set point
   With the integrator, tail gate, peak, replica and wells preset from a
   settled run of band 31, the walk run was 2.30 % under its set point at its
   first walk, because the sources and varactor gates started from the
   operating point. Presetting them as well gave -1.30 % with the integrator
   still at tt.

Model bench
-----------

Lossless tank fit missed the check band
   The model bench fits the bank to eight bands and checks the fit on band
   42. With 1/f^2 additive in the bits, as for a lossless tank, band 42 came
   out 3.6 to 4.7 MHz off at ss_hot, about half a band step, and band 0 was
   the outlier of the fit. The core's loss and C1's reactive term bend the
   tuning, so the exponent of f is now fitted on the redundant band. It came
   out near -2.95 at ss_hot and -2.18 at tt on the first core, and the check
   error fell to 2.1 MHz at ss_hot and 0.5 MHz at tt.

Stepped vctrl could not settle on the second core
   The first bench held each band in one transient and stepped vctrl through
   the window, with 3 ns to settle after each step. The second core puts its
   varactor wells behind 10 kohm and 0.5 pF, about 5 ns, so a step would
   need some 25 ns to settle within 0.1 MHz. Each vctrl point now starts from
   its own operating point, where the wells already sit at vctrl, and a point
   whose frequency still moves by more than 1 MHz inside its window is run
   again with 35 ns to settle. At ss_hot that was band 63 at 0.40 V and
   125 C, whose swing builds slowly.

Varactor model stopped the oscillator runs
   With vctrl straight from an ideal source, ngspice stopped several ss_hot
   runs (bands 0 and 1 among them) with "out of range for cosh" in the
   varactor's charge expression and then a time step too small. The expression's
   log(cosh) overflows on a wild Newton trial. 100 ohm and 1 pF between the
   source and vctrl, about C2 at the core, avoided it at ss_hot. At ff_cold
   the runs at 125 C still stopped, often on both kicks, so a stopped run is
   now started again with another kick or with gmin raised to 1e-10, up to
   five starts, and the bench prints how many it needed.

Bank fit moved the steps near the lock band
   The bank was fitted by least squares to band 0, the six single bits and
   band 63. At ss_hot band 63's swing is out of regulation and its
   frequency does not add up with the others, and most of its misfit
   landed on band 0, the fixed term of every band. Each table entry then
   moved by about 3 MHz for each set bit, so band 42 read 6.8 MHz high and
   the steps near the lock band alternated between 5.9 and 17.6 MHz, where
   transient runs of the bands themselves give 8.2 to 11.3 MHz (bands 3 to
   15 at 125 C and 7 to 11 at -40 C). The ramp from -40 C walked from band
   7 to 8 on a table step of 0.49 % against a smallest step of 0.20 %, and
   walk_period_model read -0.155 % at ss_hot. The fit now passes exactly
   through band 0 and the single bits at each vctrl point, and band 31,
   nearer the bands the loop uses, sets the exponent. Over the bands the
   ramps walk (7 to 11) the table's steps then agree with the transient
   runs within 0.5 MHz, and walk_period_model reads 0.064, 0.022 and
   0.061 % at tt, ss_hot and ff_cold (``signoff sim`` runs of the model
   bench). Band 63 is now extrapolated, 22 MHz high at ss_hot, a band that
   the search never reaches there. Band 31 cannot show how bit 5 combines
   with the others, so at ff_cold, whose loop works in bands 41 to 55, those
   bands come out 1 to 5 MHz high (band 42 by 2.0 MHz, 1.1 MHz before),
   while their steps still agree with transient runs of bands 42 to 52
   within 0.6 MHz.

Loop model stalled at the pump window's edge
   With R1 doubled at tt, a 500 ps step left vctrl two ulps above the bottom
   edge with dn high, and every event advanced time by about 3e-24 s. The
   source was turned off at the crossing, but the filter's rounded value put
   vctrl back inside, so the crossing was found again at once. The source
   now holds vctrl on the edge while that takes less than its full current
   and lets go only when it would need more or when the rest of the circuit
   pulls vctrl out, and every run stops with a message past 10 million
   events.

Core layout
-----------

Bank nodes loaded by the first floorplan
   The first drawn core kept the drain resistors with the other small devices
   below the tank and carried every bank node down a met3 bus and across the
   channels to them. The long parallel runs gave bank0_p 84 fF of wiring
   against 16 fF of its own MIM, which would have taken most of bit 0's step.
   The drain resistors now lie across each bit above and below its switch,
   and only the drive and gate lines use the bus, so bank0_p carries 8 fF.

Tail drains out of reach of a tap
   Magic's latch-up rule (LU.2) flagged the upper half of the 16 um tail
   fingers, which were more than 15 um from the substrate tap under them.
   Tap columns now sit at both outer ends and between the two tails.

Varactors fail Magic's licon.16
   Magic's full rules report "All taps must be contacted (licon.16)" on the
   gate of every cap_var_lvt finger, 56 marks in the core. The kit's tech file
   counts the varactor type among the taps but grows the contacted set from
   plain taps only, so no varactor can pass. The kit's own generated cell
   (magic::gencell sky130::sky130_fd_pr__cap_var_lvt, four fingers) shows the
   same four marks. KLayout's deck passes the varactors, and LVS matches them.

Detector node loaded by the bus
   The first floorplan also carried det_p and det_n down the bus to cs, rd and
   the peak followers among the small devices, which gave each node 71 fF of
   wiring against the 20 fF of cs. The divider then passed less of the swing,
   and in a 20 ns hand run of the extracted core at tt (the osc bench's circuit,
   band 0, mid-window) the loop raised the swing from 1.35 to 1.71 V peak to
   peak. Each side's cs, rd and follower now sit around its own cd on a short
   met2 spine, which leaves 9.5 fF on the node and 1.48 V in the same run.

Extracted core slower than the schematic
   The same hand runs put band 0 at 3.239 GHz extracted against 3.474 GHz on
   the schematic without wire loads (2.802 against 2.913 GHz in band 63).
   Removing groups of the extracted capacitors one at a time showed where it
   went: tank_p to tank_n (41 fF) cost about 62 MHz at band 0, the tank nodes
   to vss (49 and 58 fF) 50 MHz, the switches' own finger coupling across each
   bit (26 fF in bit 5) 45 MHz, the sources 17 MHz and the varactor gates
   14 MHz. Magic counts met4 over the rim of a capm once more as wiring (25 fF
   on one 16.48 um cap alone), so the top plates now stop up to 2 um short of
   the capm's edge, and 4 um on cfix0. The switches' drain straps now lie
   above the fingers. Band 0 then ran at 3.284 GHz and band 63 at 2.829 GHz.
   With the final bank and amplitude loop the same runs give 3.269 against
   3.456 GHz in band 0 and 2.842 against 2.927 GHz in band 63, and the swing
   1.64 against 1.50 V peak to peak. The rest is wiring that any drawing of
   this core carries, and cfix0 is the part to trim once the benches simulate
   the extracted core.

Repeated varactor units tripled the oscillator bench's CPU
   The varactor pair was written as 28 repeated units a side so that LVS,
   which counts only m, could match the drawn core. The oscillator bench then
   took about three times its CPU time (20.5 CPU minutes at tt in one run, and
   the pre-landing CI run stopped it after 10 minutes with 52 of its 138 runs
   done). The schematic keeps vm=28 for the benches, and the Makefile writes
   the LVS netlist with the units repeated. vm counts the model's fixed
   0.15 fF gate-to-substrate term once, so the benches see about 4 fF less
   than the 28 drawn units, which moved the bands by 1 to 3 MHz at tt.

Core bench read the amplitude loop before it settled
   The core bench ran each end for 100 ns from the operating point, where the
   integrator sits near 0.1 V, and read the last 5 ns. The integrator then
   slews at about 10 mV/ns at tt and 4 mV/ns at ss_hot, so in band 0 the swing
   reached the set point only after about 85 ns at tt and not within 100 ns
   at ss_hot, where the run ended with the integrator at 0.585 V and 2.90 V
   peak to peak across the tank against 0.705 V and 2.11 V settled. At tt
   band 0 ran at 3302.1 MHz at 50 ns and rang between 3310.6 and 3310.8 MHz
   over the last 10 ns (100 ns runs of the bench's circuit on the extracted
   core). Each end now starts with the tail gate, the peak detector and the
   integrator preset and a kick scaled to the expected swing, runs 30 ns, and
   is run again from the state it reached until its frequency, swing and
   integrator hold still over the last 7.5 ns. The tt ends then read 3310.68
   and 2822.79 MHz in one 30 ns run each, against 3310.6 to 3310.8 and
   2822.80 MHz at 100 ns.

Extracted core ran past the oscillator bench's limit
   Magic writes the drawn core flat and finger by finger, 573 devices with 56
   varactor units, each with its own nonlinear charge and gate resistance. On
   that netlist the oscillator bench at tt stopped at its 20 minute limit with
   about four fifths of its runs done, and a rerun with a longer time-out took
   24.5 CPU minutes against 5.9 on the schematic. The walk bench took 5.1
   against 1.2. Identical parallel fingers are now merged into one instance
   with m=N before the benches read the netlist, which leaves 316 devices.
   The same two benches then took 8.2 and 1.8 CPU minutes, and the core bench
   0.43 against 1.21, with every row and every printed figure the same to
   within 2e-6 of its value in the oscillator bench and 1.2e-4 in the walk
   bench (single runs at tt on one machine).

The PLL's benches on the extracted core
   With the merged extraction in place of the schematic, single runs at tt
   gave osc_span 3.09 band steps against 4, because the major carry (band 31
   to 32) steps 17.4 MHz against 12.3 on the schematic while the other steps
   shrink to 4.5 to 8 MHz. The loop bench lost ``locked``, with a drift of
   3.1 ps a cycle shared by the two transistor runs, C1 charged 0.14 mV less
   in the late run, and model_agreement at 300 %, while the settling run
   itself held lock within 10.2 ps. The tail bench still judges the open cores
   that are written from the schematic, so on the extracted core its
   regulated run picks band 8 at 3.203 GHz and the open cores then run at
   3.37 and 3.33 GHz. These are open, and the benches of the PLL still
   simulate the schematic.

Band 63 decays at ss_hot
   At ss_hot div2 fell behind the tank in band 63 at the window's low end.
   The tank is at fault, not div2. With the tails at full current (integrator
   at its floor, tail gate at 0.865 V, vpeak 0.06 V against the replica's
   0.23 V) the swing falls from 1.08 V peak to peak after the kick to 0.12 V
   at 100 ns. Its time constant is 38 ns at 30 ns and 62 ns near 0.12 V, so
   it falls at small swing too and the core cannot start there. div2 divides
   by two until the swing falls to about 0.2 V, where clk3g2 runs only from
   about 0.3 to 1.15 V, and then divides by three. The frequency there,
   2.752 GHz, is the lowest of the range, and div2 follows band 0 at
   3.176 GHz at the same corner. The schematic with its estimated wire loads
   decays the same way in this bench (time constant 34 ns at 2.828 GHz), so
   the drawing is not the cause. The oscillator bench reads each band over
   8 ns, in which such a decay barely shows. The core bench now reports a
   swing that falls with the tails at full current and prints no margin. It
   is still open.

Oscillator bench over its CPU budget
   With the integrating amplitude loop the oscillator bench took 8.0 CPU
   minutes at tt against its 5. Its band runs of 8 ns settle for 5.5 ns. A
   run of 6 ns that settled 3.5 ns read the bands 0.2 to 0.6 MHz low, band 3
   at the far end 1.5 MHz low, and the stress 22 mV high, so the tank had
   not settled. The band runs now settle 4.5 ns, except the four after each
   long run, while the kick's scale catches up, and the five lowest bands,
   which build their swing slowest. With band 63 alone kept at 5.5 ns its
   presets came from a shorter band 62 run, and the stress, which band 63
   sets, moved by 6 mV at ff_cold. The deck also names KLU, because ngspice otherwise solves
   it with Sparse 1.3 here, and KLU gave the same figures to every printed
   digit. Stopping the first run at 50 ns once its swing, tail gate,
   integrator and period held over 5 ns moved the stress by 6 mV at ff_cold,
   and setting the band, vctrl, kick and presets with alter in place of
   alterparam and a reset saved no measurable time, so neither was kept.
   Run side by side on the shared machine at tt, the old bench took 8.1 CPU
   minutes and the new one 7.1 (7.3 with the five lowest bands at 5.5 ns, in
   another run), still over the budget. At tt and ff_cold the bands then
   moved by at most 0.61 MHz and the stress by at most 1.6 mV.

Bank sized on the extraction, not kept
   On the merged extraction the major carry stepped 17.4 MHz against about
   8 MHz beside it, because an off bit's drains carry its switch's finger
   coupling, junctions and wiring (12 fF on bit 0, 142 fF on bit 5), which
   takes 20 % off bit 0's switched capacitance and 5 % off bit 5's. A trial
   core set the bank's MIM sides from 2.84, 4.02, 5.67, 8.15, 11.6 and
   16.48 um to 3.17, 4.32, 6.04, 8.48, 11.93 and 16.81 um, cfix0 from 21 to
   18.2 um by 20 um, and retrimmed the band-line output stages for the
   extracted gate lines (36 to 72 fF). It passed LVS and the kit's KLayout
   deck (82.3 by 687.2 um). On the extraction, in single runs, the span rose
   to 6.46 band steps at tt, 4.98 at ss_hot, 4.92 at ff_cold and 5.86 at ff,
   1.89 V, 125 C, and ``core_cover`` read +197.3 MHz at tt and +103.8 MHz at
   ff_cold, with band 0 at 3.337 GHz at ss_hot. At ss, 1.71 V, -40 C with
   high passives it failed: the oscillator deck stopped on the varactor
   model's overflow in a lock-band run (twice on the extraction, and once on
   the schematic carrying the extraction's wiring as lumped loads), and the
   tail ratio read 0.81 on the extraction (band 7, swing 0.63 V) and 0.96 on
   that schematic (band 3, swing 0.78 V), against 0.465 for the drawn core
   as it stands. ``walk_period`` read -1.130 % at ss_hot on the extraction
   and -0.908 and -0.612 % at ss_hot and ff_cold on that schematic. The
   trial was kept out, and the PLL's benches still simulate the schematic
   with its estimated wire loads.

   The tail ratio there follows the source nodes' wiring. Each source node
   of the drawn core carries about 50 fF to vss and 14 fF to tail_gate,
   which left the split core below its own peak of frequency against
   current (+0.60 and -0.61 MHz for +9.2 and -9.8 % of current) while the
   merged core sat near its peak. With those capacitors taken out of a copy
   of the extraction the ratio read 0.328. Narrowing the tails on the trial
   core from 256 to 224 um (diode 8 to 7 um) brought the crossing to 0.221,
   with 0.173, 0.261, 0.277 and 0.353 at tt, ss_hot, ff_cold and ff, 1.89 V,
   125 C, but band 63 at ss_hot then decayed faster in the core bench
   (0.096 V at 60 ns against 0.344 V), and the oscillator deck at the slow
   and cold crossing was not run on it. The slow and cold crossing must be
   understood before the bank is reweighted again.
