* core: the drawn core at the two ends of its range, with the coil, the bias block and the real loads
.include $ROOT/spice/coil.sp
.include $ROOT/spice/bias.sp
.include $ROOT/spice/cml2cmos.sp
.include $ROOT/spice/div2.sp

.param vdd=1.8 sel=0 code=0 ik=30m vgate=0.86 vpk=0.26 vint=0.3

* supply, bias and control voltage
* sel 0 and 1 are the pump window's ends (0.40 V and vdd - 0.40 V)
vsupply vdd 0 {vdd}
vtune vctrl_src 0 {0.4+sel*(vdd-0.8)}
rtune vctrl_src vctrl 1k
cw_vctrl vctrl 0 1p

* logic inputs through kit buffers, every bit from one level
vband code 0 {code*vdd}
venable enable 0 {vdd}
xbufbias enable 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbuf0 code 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xbuf1 code 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuf2 code 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
xbuf3 code 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_2
xbuf4 code 0 0 vdd vdd band4 sky130_fd_sc_hd__buf_2
xbuf5 code 0 0 vdd vdd band5 sky130_fd_sc_hd__buf_2
xbufen enable 0 0 vdd vdd vco_en sky130_fd_sc_hd__buf_2

* bias block, and the pump's reference diode on ibias_cp
xbias bias_en ibias_cp ibias_vco vdd 0 bias
xcpref ibias_cp ibias_cp cpref_en 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcpref_en cpref_en vdd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* core, coil and the real loads
xdut tank_p tank_n vctrl band0 band1 band2 band3 band4 band5 vco_en ibias_vco vdd 0 vco_core
xcoil tank_p tank_n vdd 0 coil
xcml tank_p tank_n clk3g2 vdd 0 cml2cmos
xdiv2 clk3g2 clk1g6 vdd 0 div2
xload clk1g6 0 0 vdd vdd load_out sky130_fd_sc_hd__inv_2
cw_clk1g6 clk1g6 0 15f
cw_load load_out 0 2f

* start-up kick and presets
* As in the oscillator bench, the kick is scaled to the swing and frequency expected, and
* the tail gate, the peak detector and the integrator start where the end last settled.
* From its operating point the integrator slews for 80 ns at tt and over 100 ns at ss_hot
* before the swing reaches the set point. Band 0's first run takes its tail gate and
* integrator from a 100 ns run at tt, and its swing and peak from the replica.
ikick tank_n tank_p pulse(0 {ik} 10p 10p 10p 40p 1)
.ic v(xdut.tail_gate)={vgate} v(xdut.vpeak)={vpk} v(xdut.steal)={vint} v(xdut.int)={vint}
.option noinit
* Without this option these runs use SPARSE, and KLU runs the extracted core about 15 %
* faster with the same waveforms.
.options klu

* Only the range's two ends are run: band 63 at the window's low end gives the lowest
* frequency and band 0 at its high end the highest. The first run lasts 30 ns, and the
* frequency and swing are read over 2.5 ns twice, 7.5 ns apart, at its end. An end whose
* frequency moves by more than 0.3 MHz, whose swing moves by more than 2 % or 60 mV, or
* whose integrator moves by more than 10 mV between the two (unless it sits at its floor),
* or whose amplitude fails the settled check below, is run again from the state it reached,
* for twice as long, up to three runs. Each run
* starts from a kick, so on the extracted core at ff_cold band 0 still moved 0.6 MHz in
* three 30 ns runs where a 150 ns run settles. An end that does not settle leaves the
* margin unprinted.
.control
setplot new
set keep = $curplot
let fends = vector(2)*0
let follows = 1
let settled = 1
let kgain = 11m

* The settled swing across the tank is about 9.45 times the replica's level at every
* corner (2.63 V pp on 0.278 V at tt, 2.11 on 0.228 at ss_hot, 3.04 on 0.317 at
* ff_cold), and the peak detector settles 7 mV under it.
* Nothing oscillates at the operating point, so the integrator rests at its floor and the
* tail gate sits at its full-current level.
op
set oprun = $curplot
let replica_op = v(xdut.vrep)
let gate_op = v(xdut.tail_gate)
setplot $keep
let replica = {$oprun}.replica_op
let full_level = {$oprun}.gate_op
destroy $oprun
echo "core: replica at the operating point $&replica V, tail gate at full current $&full_level V"

* settled amplitude, by the oscillator bench's rules (osc_bands.py): the tail gate within
* full_gate of its full-current level, or the integrator moving less than int_still over the
* last 4 ns (within 2 % of the loop's rest point) with the peak within regulation of the replica
let int_still = 1.5m
let regulation = 20m
let full_gate = 5m
let swing_errors = vector(2)*0
let int_moves = vector(2)*0
let full_ends = vector(2)*0

let job = 0
while job < 2
  if job = 0
    alterparam code = 0
    alterparam sel = 1
    let band = 0
    let gate = 0.787
    let peakdet = replica - 0.007
    let integ = 0.745
    let swing = 9.45*replica
    let fguess = 3.31e9
  else
    * Band 63 takes band 0's swing, frequency and kick, but starts its integrator just
    * under the point where the tail current is first stolen. At tt the full tail current
    * only just reaches the set point, so from above the integrator creeps down for tens of
    * ns, and from below the swing is already where it settles.
    alterparam code = 1
    alterparam sel = 0
    let band = 63
    let gate = 0.857
    let integ = 0.45
    let swing = 0.96*swing
    let fguess = 0.853*fguess
  end
  let attempt = 0
  let done = 0
  let tstop = 30n
  while done = 0
    let swing_aim = swing
    let kick = kgain*swing*(3.2e9/fguess)^2
    alterparam ik = $&kick
    alterparam vgate = $&gate
    alterparam vpk = $&peakdet
    alterparam vint = $&integ
    reset
    save v(vdd) v(tank_p) v(tank_n) v(clk1g6) v(xdut.tail_gate) v(xdut.vpeak) v(xdut.vrep) v(xdut.int)
    save v(xdut.vtap) v(xdut.vbase)
    tran 5p $&tstop 0 5p
    set run = $curplot

    * tank and divider edges, found on the sampled waveform so that a divider that
    * stops still gives figures
    let half = mean(v(vdd))/2
    let last = length(time) - 1
    let next = last - 1
    let t0 = time[0,next]
    let t1 = time[1,last]
    let vd = v(tank_p) - v(tank_n)
    let a0 = vd[0,next]
    let a1 = vd[1,last]
    let tank_time = t0 + (t1 - t0)*a0/(a0 - a1 + (a0 eq a1))
    let ck = v(clk1g6) - half
    let c0 = ck[0,next]
    let c1 = ck[1,last]
    let div_time = t0 + (t1 - t0)*c0/(c0 - c1 + (c0 eq c1))
    let fwin = vector(2)*0
    let ppwin = vector(2)*0
    let intwin = vector(2)*0
    let win = 0
    while win < 2
      let start = time[last] - 10n + 7.5n*win
      let stop = start + 2.5n
      let inside = (t1 ge start) * (t1 lt stop)
      let tank_edge = (a0 lt 0) * (a1 ge 0) * inside
      let ntank = floor(mean(tank_edge)*length(tank_edge) + 0.5)
      let tank_first = vecmin(tank_edge*tank_time + (1 - tank_edge)*stop)
      let tank_last = vecmax(tank_edge*tank_time)
      if ntank > 1
        let fwin[win] = (ntank - 1)/(tank_last - tank_first)
      end
      meas tran vdiff pp vd from=$&start to=$&stop
      meas tran intnow avg v(xdut.int) from=$&start to=$&stop
      let ppwin[win] = vdiff
      let intwin[win] = intnow
      let win = win + 1
    end
    let ftank = fwin[1]

    * div2 follows when its mean period over the late window is two tank periods and
    * its edges fill the window
    let div_edge = (c0 lt 0) * (c1 ge 0) * inside
    let ndiv = floor(mean(div_edge)*length(div_edge) + 0.5)
    let div_first = vecmin(div_edge*div_time + (1 - div_edge)*stop)
    let div_last = vecmax(div_edge*div_time)
    let divides = 0
    if ndiv > 2
      if ftank > 0
        let periods = (div_last - div_first)*ftank/(ndiv - 1)
        if abs(periods - 2) < 0.02
          if (div_first - start)*ftank < 2.5
            if (stop - div_last)*ftank < 2.5
              let divides = 1
            end
          end
        end
      end
    end
    meas tran gatenow avg v(xdut.tail_gate) from=$&start to=$&stop
    meas tran peaknow avg v(xdut.vpeak) from=$&start to=$&stop
    meas tran repnow avg v(xdut.vrep) from=$&start to=$&stop
    meas tran tapnow avg v(xdut.vtap) from=$&start to=$&stop
    meas tran basenow avg v(xdut.vbase) from=$&start to=$&stop
    let w0 = stop - 5n
    let w1 = stop - 4n
    let w4 = stop - 1n
    meas tran int0 avg v(xdut.int) from=$&w0 to=$&w1
    meas tran int4 avg v(xdut.int) from=$&w4 to=$&stop
    meas tran vkick pp vd from=0.15n to=0.45n
    let int_drift = intwin[1] - intwin[0]
    let drift_mhz = (fwin[1] - fwin[0])/1e6
    let swing_drift = ppwin[1] - ppwin[0]
    let swing_now = ppwin[1]

    setplot $keep
    let attempt = attempt + 1
    let ftank = {$run}.ftank
    let drift = {$run}.drift_mhz
    let moved = {$run}.swing_drift
    let swing = {$run}.swing_now
    let gate = {$run}.gatenow
    let peakdet = {$run}.peaknow
    let integ = {$run}.intnow
    let moving = {$run}.int_drift
    let above = {$run}.peaknow - {$run}.repnow
    let divides = {$run}.divides
    let swing_error = above/({$run}.tapnow - {$run}.basenow)
    let int_move = {$run}.int4 - {$run}.int0
    let amplitude = 0
    if abs(int_move) le int_still
      if abs(above) le regulation
        let amplitude = 1
      end
    end
    if full_level - gate le full_gate
      let amplitude = 2
    end

    * kick calibration, from the swing just after the kick against the swing it aimed at
    let early = {$run}.vkick
    if early > 0.1
      let kgain = kgain*swing_aim/early
    end
    let fmhz = ftank/1e6
    let error_pct = swing_error*100
    let move_mv = int_move*1e3
    let under_mv = (full_level - gate)*1e3
    echo "core: band $&band run $&attempt: tank $&fmhz MHz, swing $&swing V pp, integrator $&integ V, peak over replica $&above V; over the last 7.5 ns moved $&drift MHz, $&moved V pp, $&moving V; divides $&divides"
    echo "core: band $&band run $&attempt: peak over replica $&error_pct % of the set point, integrator moved $&move_mv mV in 4 ns, tail gate $&under_mv mV under full current, amplitude state $&amplitude (1 regulated, 2 full current, 0 unsettled)"
    destroy $run
    if ftank > 0
      let fguess = ftank
    end
    * steady frequency and swing, and an integrator that has stopped or sits at its
    * floor with the peak 40 mV or more under the replica
    let swing_limit = 0.02*swing
    if swing_limit > 0.06
      let swing_limit = 0.06
    end
    if abs(drift) le 0.3
      if abs(moved) le swing_limit
        if abs(moving) le 0.01
          let done = 1
        end
        if above < -0.04
          let done = 1
        end
      end
    end
    if amplitude = 0
      let done = 0
    end

    * A swing that falls with the tails at full current may only be coming down from the
    * kick, so the end is run once more from the swing it reached. If it falls again, the
    * tank cannot hold its oscillation.
    if done = 0
      if above < -0.04
        if moved < -0.02*swing
          if attempt ge 2
            let tau = 7.5/ln((swing - moved)/swing)
            echo "core: the tank decays in band $&band with the tails at full current, time constant $&tau ns"
            let done = 1
            let settled = 0
          end
        end
      end
    end
    if done = 0
      if attempt ge 3
        let done = 1
        let settled = 0
        echo "core: band $&band did not settle in three runs"
      end
    end
    if done = 0
      let tstop = 2*tstop
    end
  end
  let which = 1 - job
  let fends[which] = ftank
  let swing_errors[which] = swing_error
  let int_moves[which] = int_move
  let full_ends[which] = 0
  if amplitude = 2
    let full_ends[which] = 1
  end
  if divides = 0
    let follows = 0
    echo "core: div2 does not follow the tank in band $&band"
  end
  let job = job + 1
end

* an end that div2 does not follow, or that did not settle, leaves the margin unprinted,
* so the row fails
let fmin_ghz = fends[0]/1e9
let fmax_ghz = fends[1]/1e9
let cover_low = 3120 - fends[0]/1e6
let cover_high = fends[1]/1e6 - 3280
let cover_margin_mhz = cover_low
if cover_high < cover_margin_mhz
  let cover_margin_mhz = cover_high
end
let error_low_pct = swing_errors[0]*100
let error_high_pct = swing_errors[1]*100
let move_low_mv = int_moves[0]*1e3
let move_high_mv = int_moves[1]*1e3
let full_low = full_ends[0]
let full_high = full_ends[1]
echo "swing_error_b63_pct = $&error_low_pct"
echo "swing_error_b00_pct = $&error_high_pct"
echo "int_move_b63_mv = $&move_low_mv"
echo "int_move_b00_mv = $&move_high_mv"
echo "full_current_b63 = $&full_low"
echo "full_current_b00 = $&full_high"
echo "fmin_ghz = $&fmin_ghz"
echo "fmax_ghz = $&fmax_ghz"
if follows = 1
  if settled = 1
    echo "cover_margin_mhz = $&cover_margin_mhz"
  end
end
.endc

.end
