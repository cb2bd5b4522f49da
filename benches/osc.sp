* osc: LC oscillator over all bands, loaded by cml2cmos and div2

.param vdd=1.8 sel=0 ik=20m
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0
.options klu

* supply, bias and control voltage
* sel 0 and 1 are the pump window's ends (0.40 V and vdd - 0.40 V), 0.5 is mid-supply
vsupply vdd 0 {vdd}
vtune vctrl_src 0 {0.4+sel*(vdd-0.8)}
rtune vctrl_src vctrl 1k
cw_vctrl vctrl 0 1p

* logic inputs through kit buffers
vband0 code0 0 {b0*vdd}
vband1 code1 0 {b1*vdd}
vband2 code2 0 {b2*vdd}
vband3 code3 0 {b3*vdd}
vband4 code4 0 {b4*vdd}
vband5 code5 0 {b5*vdd}
venable enable 0 {vdd}
xbufbias enable 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbuf0 code0 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xbuf1 code1 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuf2 code2 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
xbuf3 code3 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_2
xbuf4 code4 0 0 vdd vdd band4 sky130_fd_sc_hd__buf_2
xbuf5 code5 0 0 vdd vdd band5 sky130_fd_sc_hd__buf_2
xbufen enable 0 0 vdd vdd vco_en sky130_fd_sc_hd__buf_2

* bias block, and the pump's reference diode on ibias_cp
xbias bias_en ibias_cp ibias_out vdd 0 bias
vibias ibias_out ibias_vco 0
xcpref ibias_cp ibias_cp cpref_en 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcpref_en cpref_en vdd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* oscillator, coil and the real loads
xdut tank_p tank_n vctrl band0 band1 band2 band3 band4 band5 vco_en ibias_vco vdd 0 vco_core
xcoil tank_p tank_n vdd 0 coil
xcml tank_p tank_n clk3g2 vdd 0 cml2cmos
xdiv2 clk3g2 clk1g6 vdd 0 div2

* div16 and outdrv inputs, estimated
xload clk1g6 0 0 vdd vdd load_out sky130_fd_sc_hd__inv_2
cw_clk1g6 clk1g6 0 15f
cw_load load_out 0 2f

* start-up kick and presets
* A 40 ps current pulse across the tank, scaled from the swing and frequency of a
* settled run, starts each run close to its final amplitude. The amplitude loop integrates
* and takes up to 100 ns from afar at ss, -40 C, where it steals little current, so each run
* also starts with the tail gate, the peak detector and the integrator where the
* neighbouring band settled. With these, 4.5 to 5.5 ns settle a run. The first run of all
* starts from afar and runs 100 ns, because at ss, -40 C a 50 ns start left the swing
* ringing between 0.62 and 0.87 V over the next ten bands. The first run at the far end of
* the window and the first runs at -40 C and 125 C start from a settled state and run 50 ns.
.param vgate=0.8 vpk=0.35 vint=0.7
.option noinit
ikick tank_n tank_p pulse(0 {ik} 10p 10p 10p 40p 1)
.ic v(xdut.tail_gate)={vgate} v(xdut.vpeak)={vpk} v(xdut.steal)={vint} v(xdut.int)={vint}

.control
setplot new
set keep = $curplot
let nbands = 64
let njobs = 2*nbands + 10
let fall = vector(njobs)*0
let tall = vector(njobs)*0
let vall = vector(njobs)*0
let good = vector(njobs)*0
let gall = vector(njobs)*0
let iall = vector(njobs)*0
let gate = 0.8
let peakdet = 0.35
let integ = 0.7
let ripple = 0
let ibias_ua = 0
let pall = vector(njobs)*0
let wall = vector(njobs)*0
let stress = 0
let mismatch = 0
let swing = 1
let kgain = 22m
let fprev = 3.2e9
let band = 0
let sel = 0
let lock = 0
let jobs = vector(njobs)
let bands = vector(njobs)*0
let sels = vector(njobs)*0
let first_pp = vector(njobs)*0
let last_pp = vector(njobs)*0
let peak_under = vector(njobs)*0
let steal_v = vector(njobs)*0
let set_size = vector(njobs)*0
let int_move = vector(njobs)*0
let gate_full = vector(njobs)*0
let full_level = 0
save v(vdd) v(tank_p) v(tank_n) v(clk1g6) v(vctrl) v(xdut.src_p) v(xdut.src_n) v(xdut.tail_gate)
save v(xdut.vpeak) v(xdut.int) v(xdut.vwell) i(vibias) v(xdut.vrep) v(xdut.steal) v(xdut.vtap) v(xdut.vbase)
save v(xdut.var_p) v(xdut.var_n) v(xdut.gate0) v(xdut.gate1) v(xdut.gate2) v(xdut.gate3) v(xdut.gate4) v(xdut.gate5)
save v(xdut.bank0_p) v(xdut.bank1_p) v(xdut.bank2_p) v(xdut.bank3_p) v(xdut.bank4_p) v(xdut.bank5_p)
save v(xdut.bank0_n) v(xdut.bank1_n) v(xdut.bank2_n) v(xdut.bank3_n) v(xdut.bank4_n) v(xdut.bank5_n)

* job list
* Jobs 0 to 127 are every band at both window ends. Then two runs at mid-supply pick
* the band nearest 3.2 GHz, two runs 0.1 V either side of mid-supply give its gain,
* and six runs at -40 C and 125 C give its drift and its reach at both temperatures.
let job = 0
while job < njobs
  if job < 2*nbands
    let band = job - nbands*floor(job/nbands)
    let sel = floor(job/nbands)
  end
  if job = 2*nbands
    let flo = fall[0,nbands-1]
    let fhi = fall[nbands,2*nbands-1]
    let vlo = vall[0]
    let vhi = vall[nbands]
    let fmid = (flo+fhi)/2
    let err = abs(fmid-3.2e9)
    let guess = 0
    let k = 1
    while k < nbands
      if err[k] < err[guess]
        let guess = k
      end
      let k = k + 1
    end
    let band = guess
    let sel = 0.5
  end
  if job = 2*nbands + 1
    let fguess = fall[job-1]
    if fguess > 3.2e9
      let band = guess + 1
    else
      let band = guess - 1
    end
    if band < 0
      let band = 1
    end
    if band > nbands - 1
      let band = nbands - 2
    end
  end
  if job = 2*nbands + 2
    let lock = guess
    let flock = fall[job-2]
    if abs(fall[job-1]-3.2e9) < abs(flock-3.2e9)
      let lock = band
      let flock = fall[job-1]
    end
    let band = lock
    let sel = 0.5 - 0.1/(vhi-vlo)
  end
  if job = 2*nbands + 3
    let sel = 0.5 + 0.1/(vhi-vlo)
  end
  if job > 2*nbands + 3
    let sel = (job - 2*nbands - 4 - 3*floor((job - 2*nbands - 4)/3))/2
  end

  let rest = band
  let bit = 0
  while bit < 6
    let level = rest - 2*floor(rest/2)
    alterparam b$&bit = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  alterparam sel = $&sel

  * the far end of the window starts from band 0's near end
  if job = nbands
    let gate = gall[band]
    let peakdet = pall[band]
    let integ = iall[band]
    let swing = wall[band]
    let fprev = 3.2e9
    if good[band] = 1
      let fprev = fall[band]
    end
  end
  if swing < 0.1
    let swing = 0.1
  end
  let kswing = swing
  let kick = kgain*swing*(3.2e9/fprev)^2
  alterparam ik = $&kick
  set code = "$&band"
  set check = 0
  if job < 2*nbands
    if band = 0
      set check = 1
    end
    if band = nbands - 1
      set check = 1
    end
  end
  set long = 0
  if job < 2*nbands
    if band < 5
      set long = 4
    end
    if band > nbands - 6
      set long = 4
    end
  end
  if job = 0
    set long = 3
  end
  if job = nbands
    set long = 2
  end
  if job > 2*nbands - 1
    set long = 1
    if job < 2*nbands + 4
      let gate = (gall[band] + gall[band+nbands])/2
      let peakdet = (pall[band] + pall[band+nbands])/2
      let integ = (iall[band] + iall[band+nbands])/2
    end
  end
  if job = 2*nbands + 4
    set long = 2
  end
  if job = 2*nbands + 7
    set long = 2
  end
  alterparam vgate = $&gate
  alterparam vpk = $&peakdet
  alterparam vint = $&integ
  reset

  * reset restores the corner's temperature, so the drift runs set theirs after it
  if job > 2*nbands + 3
    if job < 2*nbands + 7
      option temp=-40
    else
      option temp=125
    end
  end

  * tail gate at full current
  * Nothing oscillates at the operating point, so the integrator rests at its floor, nothing is
  * stolen and the tail gate sits at its full-current level. .ic holds only the transient.
  set fresh = 0
  if job = 0
    set fresh = 1
  end
  if job = 2*nbands + 4
    set fresh = 1
  end
  if job = 2*nbands + 7
    set fresh = 1
  end
  if $fresh = 1
    op
    set opplot = $curplot
    let gate_op = v(xdut.tail_gate)
    setplot $keep
    let full_level = {$opplot}.gate_op
    destroy $opplot
  end

  * run lengths
  * The four runs after each long run and the five lowest bands settle 5.5 ns, because the
  * kick's scale is still catching up after a long run and the lowest bands are the slowest
  * to build their swing. Band 63 gives the stress, so the bands ahead of it must leave its
  * presets where they left them before. Every other band settles 4.5 ns.
  if $long = 3
    set span = 100n
  end
  if $long = 2
    set span = 50n
  end
  if $long = 1
    set span = 10n
  end
  if $long = 4
    set span = 8n
  end
  if $long = 0
    set span = 7n
  end

  * The step stays at 5 ps in every run. A 50th of the period (6.4 ps near 3.1 GHz) overflowed
  * the varactor model's cosh in a lock-band run of the extracted core at ss, 1.71 V, -40 C,
  * and that error voids the whole run.
  tran 5p $span 0 5p
  set run = $curplot
  let lastpoint = length(time) - 1
  let stop = time[lastpoint]
  let start = stop - 2.5n

  * edges in a fixed window
  * Every crossing is found on the sampled waveform, never with a when-measure, so
  * a band whose divider drops edges still gives figures. The divider's frequency
  * is its count of rising edges over the window unless the divider follows the tank.
  let supply = mean(v(vdd))
  let half = supply/2
  let last = length(time) - 1
  let next = last - 1
  let t0 = time[0,next]
  let t1 = time[1,last]
  let inside = (t1 ge start) * (t1 lt stop)
  let vd = v(tank_p)-v(tank_n)
  let a0 = vd[0,next]
  let a1 = vd[1,last]
  let tank_edge = (a0 lt 0) * (a1 ge 0) * inside
  let tank_time = t0 + (t1 - t0)*a0/(a0 - a1 + (a0 eq a1))
  let ck = v(clk1g6) - half
  let c0 = ck[0,next]
  let c1 = ck[1,last]
  let div_edge = (c0 lt 0) * (c1 ge 0) * inside
  let div_time = t0 + (t1 - t0)*c0/(c0 - c1 + (c0 eq c1))
  let ntank = floor(mean(tank_edge)*length(tank_edge) + 0.5)
  let ndiv = floor(mean(div_edge)*length(div_edge) + 0.5)
  let tank_first = vecmin(tank_edge*tank_time + (1 - tank_edge)*stop)
  let tank_last = vecmax(tank_edge*tank_time)
  let div_first = vecmin(div_edge*div_time + (1 - div_edge)*stop)
  let div_last = vecmax(div_edge*div_time)
  let ftank = 0
  if ntank > 1
    let ftank = (ntank - 1)/(tank_last - tank_first)
  end

  * div2 follows when its mean period is two tank periods and its edges fill the
  * window, so a dropped or extra edge anywhere in the window fails the test
  let follows = 0
  if ndiv > 2
    if ftank > 0
      let periods = (div_last - div_first)*ftank/(ndiv - 1)
      if abs(periods - 2) < 0.2
        if (div_first - start)*ftank < 2.5
          if (stop - div_last)*ftank < 2.5
            let follows = 1
          end
        end
      end
    end
  end
  if follows = 1
    let fdiv = 2*(ndiv - 1)/(div_last - div_first)
  else
    let fdiv = 2*ndiv/(stop - start)
  end

  meas tran vdiff pp vd from=$&start to=$&stop
  meas tran vkick pp vd from=0.15n to=0.45n
  meas tran tune avg v(vctrl) from=$&start to=$&stop
  meas tran gatenow avg v(xdut.tail_gate) from=$&start to=$&stop
  meas tran peaknow avg v(xdut.vpeak) from=$&start to=$&stop
  meas tran intnow avg v(xdut.int) from=$&start to=$&stop
  meas tran ripplenow pp v(vctrl) from=$&start to=$&stop
  meas tran ibnow avg i(vibias) from=$&start to=$&stop
  meas tran repnow avg v(xdut.vrep) from=$&start to=$&stop
  meas tran stealnow avg v(xdut.steal) from=$&start to=$&stop
  meas tran tapnow avg v(xdut.vtap) from=$&start to=$&stop
  meas tran basenow avg v(xdut.vbase) from=$&start to=$&stop

  * swing and integrator over the first and last nanosecond of the last 5 ns
  * osc_bands.py judges the settled amplitude on these and on the peak, replica and set point
  * over the last 2.5 ns.
  let w0 = stop - 5n
  let w1 = stop - 4n
  let w4 = stop - 1n
  meas tran env0 pp vd from=$&w0 to=$&w1
  meas tran env4 pp vd from=$&w4 to=$&stop
  meas tran int0 avg v(xdut.int) from=$&w0 to=$&w1
  meas tran int4 avg v(xdut.int) from=$&w4 to=$&stop
  let inwindow = (time ge start) * (time le stop)

  * stress over a cycle, lowest and highest band
  let peak = 0
  if $check = 1
    let vgsp = v(tank_n)-v(xdut.src_p)
    let vgsn = v(tank_p)-v(xdut.src_n)
    let vgd = abs(v(tank_n)-v(tank_p))
    let vdsp = v(tank_p)-v(xdut.src_p)
    let vdsn = v(tank_n)-v(xdut.src_n)
    let vsbp = v(xdut.src_p)
    let vsbn = v(xdut.src_n)
    let vtgs = v(xdut.tail_gate)
    let vtgdp = abs(v(xdut.src_p)-v(xdut.tail_gate))
    let vtgdn = abs(v(xdut.src_n)-v(xdut.tail_gate))
    let vvarp = abs(v(xdut.var_p)-v(xdut.vwell))
    let vvarn = abs(v(xdut.var_n)-v(xdut.vwell))
    foreach name vgsp vgsn vgd vdsp vdsn vsbp vsbn vtgs vtgdp vtgdn vvarp vvarn
      let top = vecmax($name*inwindow)
      if top > peak
        let peak = top
      end
    end
    foreach k 0 1 2 3 4 5
      let swp = v(xdut.bank{$k}_p)
      let swn = v(xdut.bank{$k}_n)
      let swgp = abs(v(xdut.gate{$k})-swp)
      let swgn = abs(v(xdut.gate{$k})-swn)
      let swds = abs(swp-swn)
      let swbp = abs(swp)
      let swbn = abs(swn)
      foreach name swgp swgn swds swbp swbn
        let top = vecmax($name*inwindow)
        if top > peak
          let peak = top
        end
      end
    end
  end

  setplot $keep
  let fall[job] = {$run}.fdiv
  let tall[job] = {$run}.ftank
  let vall[job] = {$run}.tune
  let good[job] = {$run}.follows
  let gall[job] = {$run}.gatenow
  let gate = gall[job]
  let pall[job] = {$run}.peaknow
  let peakdet = pall[job]
  let iall[job] = {$run}.intnow
  let integ = iall[job]
  let ripplenow = {$run}.ripplenow
  if ripplenow > ripple
    let ripple = ripplenow
  end
  if job = 0
    let ibias_ua = {$run}.ibnow*1e6
  end
  let swing = {$run}.vdiff/2
  let bands[job] = band
  let sels[job] = sel
  let first_pp[job] = {$run}.env0
  let last_pp[job] = {$run}.env4
  let peak_under[job] = {$run}.peaknow - {$run}.repnow
  let steal_v[job] = {$run}.stealnow
  let set_size[job] = {$run}.tapnow - {$run}.basenow
  let int_move[job] = {$run}.int4 - {$run}.int0
  let gate_full[job] = full_level

  * kick calibration
  * The swing just after the kick against the swing it aimed at corrects the kick's scale,
  * because a near-margin band in the low half at ss_hot takes 10 ns or more to reach
  * its amplitude from a wrong start.
  let early = {$run}.vkick/2
  if early > 0.05
    let kgain = kgain*kswing/early
  end
  if kgain < 5m
    let kgain = 5m
  end
  if kgain > 100m
    let kgain = 100m
  end
  let wall[job] = swing
  let fprev = 3.2e9
  if good[job] = 1
    let fprev = fall[job]
  end
  let peaknow = {$run}.peak
  if peaknow > stress
    let stress = peaknow
  end
  if good[job] = 0
    let mismatch = mismatch + 1
    let fshow = fall[job]
    let tshow = tall[job]
    echo "div2 does not follow the tank: band $code sel $&sel, div2 $&fshow Hz, tank $&tshow Hz"
  end
  destroy $run
  let job = job + 1
end

* one record a run for osc_bands.py
* wrdata takes the plot's scale for every column, so jobs is made the scale first.
setscale jobs
set wr_singlescale
set wr_vecnames
set wr_precision=12
wrdata osc_runs.txt jobs bands sels fall tall good vall wall first_pp last_pp peak_under steal_v set_size int_move gall gate_full

* tuning curves
* Range, overlap, span, reach, swing and dead bands come from osc_bands.py, which reads the
* records. These lines feed the tuning plot and the datasheet.
let step = vector(nbands)*0
let k = 0
while k < nbands - 1
  let step[k] = (flo[k] - flo[k+1] + fhi[k] - fhi[k+1])/2
  let k = k + 1
end
let step[nbands-1] = step[nbands-2]
let k = 0
while k < nbands
  let kv = (fhi[k] - flo[k])/(vhi - vlo)/1e6
  let st = step[k]/1e6
  let fl = flo[k]/1e9
  let fh = fhi[k]/1e9
  if k < 10
    echo "kvco_b0$&k = $&kv"
    echo "step_b0$&k = $&st"
    echo "flo_b0$&k = $&fl"
    echo "fhi_b0$&k = $&fh"
  else
    echo "kvco_b$&k = $&kv"
    echo "step_b$&k = $&st"
    echo "flo_b$&k = $&fl"
    echo "fhi_b$&k = $&fh"
  end
  let k = k + 1
end

let flock_ghz = flock/1e9
let vctrl_ripple_mv = ripple*1e3
echo "stress_v = $&stress"
echo "lock_band = $&lock"
echo "lock_freq_ghz = $&flock_ghz"
echo "div_mismatch_count = $&mismatch"
echo "vctrl_ripple_mv = $&vctrl_ripple_mv"
echo "ibias_vco_ua = $&ibias_ua"
.endc

.end
