* tail: frequency against tail current, split tails with C1 against merged tails
.include $ROOT/build/tail/vco_core_open.sp
.include $ROOT/build/tail/vco_core_merged.sp

.param vdd=1.8 ik=22m reg_on=1
.options klu
.param ib_split=27u ib_merged=27u

* supplies
* Each core has its own control voltage, band buffers and centre-tap supply, so that
* the cores cannot pull each other and each tail current can be read.
vsupply vdd 0 {vdd}
vct_reg ct_reg 0 {vdd}
vct_split ct_split 0 {vdd}
vct_merged ct_merged 0 {vdd}
vtune tune 0 {vdd/2}
rtune_reg tune vctrl_reg 1k
cw_vctrl_reg vctrl_reg 0 1p
rtune_split tune vctrl_split 1k
cw_vctrl_split vctrl_split 0 1p
rtune_merged tune vctrl_merged 1k
cw_vctrl_merged vctrl_merged 0 1p

* bias block for the regulated core
ven en_src 0 {vdd}
xben en_src 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbias bias_en ibias_cp ibias_out vdd 0 bias
vprobe ibias_out ibias_reg 0
xcpref ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* open cores' bias
* The open cores have no amplitude loop, so their tail current is the loop's output,
* which lies outside the core. The bench sets it from its own sources to copy the
* regulated core's current and to step it.
ibias_split vdd ibias_split dc {ib_split}
ibias_merged vdd ibias_merged dc {ib_merged}

* band code and enables
* Every core takes the same band. The open cores stay off while the band is searched.
.param b0=0 b1=0 b2=1 b3=1 b4=1 b5=0 open_on=1
vband0 code0 0 {b0*vdd}
vband1 code1 0 {b1*vdd}
vband2 code2 0 {b2*vdd}
vband3 code3 0 {b3*vdd}
vband4 code4 0 {b4*vdd}
vband5 code5 0 {b5*vdd}
venable code_reg 0 {reg_on*vdd}
vopen code_open 0 {open_on*vdd}
xbr0 code0 0 0 vdd vdd br0 sky130_fd_sc_hd__buf_2
xbr1 code1 0 0 vdd vdd br1 sky130_fd_sc_hd__buf_2
xbr2 code2 0 0 vdd vdd br2 sky130_fd_sc_hd__buf_2
xbr3 code3 0 0 vdd vdd br3 sky130_fd_sc_hd__buf_2
xbr4 code4 0 0 vdd vdd br4 sky130_fd_sc_hd__buf_2
xbr5 code5 0 0 vdd vdd br5 sky130_fd_sc_hd__buf_2
xbre code_reg 0 0 vdd vdd enr sky130_fd_sc_hd__buf_2
xbs0 code0 0 0 vdd vdd bs0 sky130_fd_sc_hd__buf_2
xbs1 code1 0 0 vdd vdd bs1 sky130_fd_sc_hd__buf_2
xbs2 code2 0 0 vdd vdd bs2 sky130_fd_sc_hd__buf_2
xbs3 code3 0 0 vdd vdd bs3 sky130_fd_sc_hd__buf_2
xbs4 code4 0 0 vdd vdd bs4 sky130_fd_sc_hd__buf_2
xbs5 code5 0 0 vdd vdd bs5 sky130_fd_sc_hd__buf_2
xbse code_open 0 0 vdd vdd ens sky130_fd_sc_hd__buf_2
xbm0 code0 0 0 vdd vdd bm0 sky130_fd_sc_hd__buf_2
xbm1 code1 0 0 vdd vdd bm1 sky130_fd_sc_hd__buf_2
xbm2 code2 0 0 vdd vdd bm2 sky130_fd_sc_hd__buf_2
xbm3 code3 0 0 vdd vdd bm3 sky130_fd_sc_hd__buf_2
xbm4 code4 0 0 vdd vdd bm4 sky130_fd_sc_hd__buf_2
xbm5 code5 0 0 vdd vdd bm5 sky130_fd_sc_hd__buf_2
xbme code_open 0 0 vdd vdd enm sky130_fd_sc_hd__buf_2

* regulated core's presets
* The amplitude loop integrates and needs up to 100 ns from afar at ss, -40 C, so each run
* starts the regulated core's tail gate, integrator and peak detector where the last one
* left them.
.param vgate=0.8 vint=0.7 vpk=0.35
.ic v(xreg.tail_gate)={vgate} v(xreg.steal)={vint} v(xreg.int)={vint} v(xreg.vpeak)={vpk}

* regulated core, which sets the operating current
xreg rp rn vctrl_reg br0 br1 br2 br3 br4 br5 enr ibias_reg vdd 0 vco_core
xcoil_reg rp rn ct_reg 0 coil
xcml_reg rp rn clk_reg vdd 0 cml2cmos
xdiv_reg clk_reg half_reg vdd 0 div2
cw_half_reg half_reg 0 15f
ikick_reg rn rp pulse(0 {ik} 10p 10p 10p 40p 1)

* split tails with C1, amplitude control open
xsplit sp sn vctrl_split bs0 bs1 bs2 bs3 bs4 bs5 ens ibias_split vdd 0 vco_core_open
xcoil_split sp sn ct_split 0 coil
xcml_split sp sn clk_split vdd 0 cml2cmos
xdiv_split clk_split half_split vdd 0 div2
cw_half_split half_split 0 15f
ikick_split sn sp pulse(0 {ik} 10p 10p 10p 40p 1)

* merged tails without C1, amplitude control open
xmerged mp mn vctrl_merged bm0 bm1 bm2 bm3 bm4 bm5 enm ibias_merged vdd 0 vco_core_merged
xcoil_merged mp mn ct_merged 0 coil
xcml_merged mp mn clk_merged vdd 0 cml2cmos
xdiv_merged clk_merged half_merged vdd 0 div2
cw_half_merged half_merged 0 15f
ikick_merged mn mp pulse(0 {ik} 10p 10p 10p 40p 1)

.control
setplot new
set keep = $curplot
save v(rp) v(rn) v(sp) v(sn) v(mp) v(mn) i(vct_reg) i(vct_split) i(vct_merged) i(vprobe)
save v(xreg.tail_gate) v(xreg.int) v(xreg.vpeak)

* band nearest 3.2 GHz
* Runs of 15 ns of the regulated core walk the band by the step measured between the
* last two runs (7 MHz before the second run) until the next guess has been run, at
* most six runs. Each run starts from the levels where the last one stopped. The open
* cores run along at 27 uA, because they cost as much switched off, and their current
* and the regulated core's give a first guess of the operating point.
let fband = vector(64)*0
let retries = 0
let band = 28
let previous = -1
let step = 7e6
let gate = 0.8
let integ = 0.7
let peakdet = 0.35
let walk = 0
while walk < 6
  let rest = band
  let bit = 0
  while bit < 6
    let level = rest - 2*floor(rest/2)
    alterparam b$&bit = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  alterparam vgate = $&gate
  alterparam vint = $&integ
  alterparam vpk = $&peakdet

  * rerun of a stopped transient
  * A Newton trial can put some 90 V across a varactor, whose kit model then overflows
  * its cosh, and ngspice stops the transient. That transient alone is run again with its
  * step limit 0.25 % finer each time, which moves every time point and shifts the
  * frequency by under 0.001 %, at most three times.
  let limit = 5p
  let attempt = 0
  let stopped = 1
  while stopped > 0
    reset
    tran $&limit 15n 0 $&limit
    set run = $curplot
    let lastpoint = length(time) - 1
    let tend = time[lastpoint]
    setplot $keep
    let stopped = 0
    let ended = {$run}.tend
    if ended < 15n - 1p
      let stopped = 1
      destroy $run
      let attempt = attempt + 1
      if attempt > 3
        echo "tail: a search run at band $&band stopped four times"
        quit 1
      end
      let limit = limit*0.9975
      let retries = retries + 1
      echo "tail: rerun of the search run at band $&band, step limit $&limit s"
    end
  end
  setplot $run
  let last = length(time) - 1
  let before = last - 1
  let t0 = time[0,before]
  let t1 = time[1,last]
  let vr = v(rp)-v(rn)
  let r0 = vr[0,before]
  let r1 = vr[1,last]
  let er = (r0 lt 0) * (r1 ge 0) * (t0 ge 9n)
  let tr = t0 + (t1 - t0)*r0/(r0 - r1 + (r0 eq r1))
  let nr = floor(mean(er)*length(er) + 0.5)
  let fr = 0
  if nr > 1
    let fr = (nr - 1)/(vecmax(er*tr) - vecmin(er*tr + (1 - er)*1))
  end
  meas tran gatenow avg v(xreg.tail_gate) from=10n to=15n
  meas tran intnow avg v(xreg.int) from=10n to=15n
  meas tran peaknow avg v(xreg.vpeak) from=10n to=15n
  meas tran iregnow avg i(vct_reg) from=10n to=15n
  meas tran isplitnow avg i(vct_split) from=10n to=15n
  meas tran imergednow avg i(vct_merged) from=10n to=15n
  setplot $keep
  let fnow = {$run}.fr
  let gate = {$run}.gatenow
  let integ = {$run}.intnow
  let peakdet = {$run}.peaknow
  let guess_reg = -{$run}.iregnow
  let guess_split = -{$run}.isplitnow
  let guess_merged = -{$run}.imergednow
  destroy $run
  if fnow < 1e9
    echo "tail: the regulated core does not oscillate in band $&band"
    quit 1
  end
  let fband[band] = fnow
  echo "search: band $&band runs at $&fnow Hz"
  if previous > -1
    let step = (fband[previous] - fnow)/(band - previous)
  end
  if step < 1e6
    let step = 7e6
  end
  let guess = band + floor((fnow - 3.2e9)/step + 0.5)
  if guess < 0
    let guess = 0
  end
  if guess > 63
    let guess = 63
  end
  let previous = band
  let walk = walk + 1
  if fband[guess] > 0
    let walk = 6
  end
  let band = guess
end
let band = 0
let k = 0
while k < 64
  if fband[k] > 0
    if fband[band] = 0
      let band = k
    end
    if abs(fband[k] - 3.2e9) < abs(fband[band] - 3.2e9)
      let band = k
    end
  end
  let k = k + 1
end
let rest = band
let bit = 0
while bit < 6
  let level = rest - 2*floor(rest/2)
  alterparam b$&bit = $&level
  let rest = floor(rest/2)
  let bit = bit + 1
end
let band_ghz = fband[band]/1e9
alterparam vgate = $&gate
alterparam vint = $&integ
alterparam vpk = $&peakdet


* operating current
* Every transient steps at most 5 ps. At 6.25 ps a Newton iterate of one mismatch sample put
* some 90 V across a varactor, whose kit model then overflowed, and at 5 ps the merged core
* did the same at tt at 3 mA a side, so the stepped levels take 4 ps.
* The amplitude control would undo a step of its reference, so the regulated core only
* gives the tail current at which the two open cores are then stepped. Started from the
* search's last levels, its loop settles well before 30 ns. The same run gives each open
* core's current over the window the levels use, at a bias scaled from the last search
* run to the regulated core's current there, so that the mirror is read within a few
* percent of the operating point and the nominal level needs no second run.
let first_split = 27u
let first_merged = 27u
if guess_split > 0.1*guess_reg
  let first_split = 27u*guess_reg/guess_split
end
if guess_merged > 0.1*guess_reg
  let first_merged = 27u*guess_reg/guess_merged
end
alterparam ib_split = $&first_split
alterparam ib_merged = $&first_merged
let limit = 5p
let attempt = 0
let stopped = 1
while stopped > 0
  reset
  tran $&limit 40n 0 $&limit
  set run = $curplot
  let lastpoint = length(time) - 1
  let tend = time[lastpoint]
  setplot $keep
  let stopped = 0
  let ended = {$run}.tend
  if ended < 40n - 1p
    let stopped = 1
    destroy $run
    let attempt = attempt + 1
    if attempt > 3
      echo "tail: the operating point run stopped four times"
      quit 1
    end
    let limit = limit*0.9975
    let retries = retries + 1
    echo "tail: rerun of the operating point run, step limit $&limit s"
  end
end
setplot $run
meas tran ireg avg i(vct_reg) from=30n to=40n
let vr = v(rp)-v(rn)
meas tran reg_pp pp vr from=30n to=40n
meas tran ibias_vco avg i(vprobe) from=30n to=40n
meas tran isplit_first avg i(vct_split) from=15n to=25n
meas tran imerged_first avg i(vct_merged) from=15n to=25n
setplot $keep
let itail = -{$run}.ireg
let ibias_vco = {$run}.ibias_vco
let amplitude = {$run}.reg_pp/4
let isplit_first = -{$run}.isplit_first
let imerged_first = -{$run}.imerged_first
destroy $run
alterparam reg_on = 0

* nominal tail current, then 10 % above and below
* Every level starts from rest and is read over the same window, so the slow start of
* the varactor and tail gate biases is common to the three levels. The nominal bias
* comes from the mirror's mean gain at the first bias, and the steps from its local gain
* between the first bias and the nominal level.
let fsplit = vector(3)*0
let fmerged = vector(3)*0
let isplit = vector(3)*0
let imerged = vector(3)*0
let bias_split = first_split*itail/isplit_first
let bias_merged = first_merged*itail/imerged_first
let slope_split = isplit_first/first_split
let slope_merged = imerged_first/first_merged
let level_split = bias_split
let level_merged = bias_merged
let retry = 1
let index = 0
while index < 3
  if index = 1
    let level_split = bias_split + 0.1*isplit[0]/slope_split
    let level_merged = bias_merged + 0.1*imerged[0]/slope_merged
  end
  if index = 2
    let level_split = bias_split - 0.1*isplit[0]/slope_split
    let level_merged = bias_merged - 0.1*imerged[0]/slope_merged
  end
  alterparam ib_split = $&level_split
  alterparam ib_merged = $&level_merged
  let limit = 4p
  let attempt = 0
  let stopped = 1
  while stopped > 0
    reset
    tran $&limit 25n 0 $&limit
    set run = $curplot
    let lastpoint = length(time) - 1
    let tend = time[lastpoint]
    setplot $keep
    let stopped = 0
    let ended = {$run}.tend
    if ended < 25n - 1p
      let stopped = 1
      destroy $run
      let attempt = attempt + 1
      if attempt > 3
        echo "tail: level $&index stopped four times"
        quit 1
      end
      let limit = limit*0.9975
      let retries = retries + 1
      echo "tail: rerun of level $&index, step limit $&limit s"
    end
  end
  setplot $run

  * frequency and mean centre-tap current over whole cycles from 15 ns on
  * The current is averaged from the first to the last rising zero crossing, so the
  * ripple at twice the oscillation frequency leaves no part cycle in the mean.
  let last = length(time) - 1
  let next = last - 1
  let t0 = time[0,next]
  let t1 = time[1,last]
  let inside = (t0 ge 15n)

  let vs = v(sp)-v(sn)
  let s0 = vs[0,next]
  let s1 = vs[1,last]
  let es = (s0 lt 0) * (s1 ge 0) * inside
  let ts = t0 + (t1 - t0)*s0/(s0 - s1 + (s0 eq s1))
  let ns = floor(mean(es)*length(es) + 0.5)
  let fs = 0
  let ts_first = vecmin(es*ts + (1 - es)*1)
  let ts_last = vecmax(es*ts)
  if ns > 1
    let fs = (ns - 1)/(ts_last - ts_first)
  end
  meas tran is avg i(vct_split) from=$&ts_first to=$&ts_last

  let vm = v(mp)-v(mn)
  let m0 = vm[0,next]
  let m1 = vm[1,last]
  let em = (m0 lt 0) * (m1 ge 0) * inside
  let tm = t0 + (t1 - t0)*m0/(m0 - m1 + (m0 eq m1))
  let nm = floor(mean(em)*length(em) + 0.5)
  let fm = 0
  let tm_first = vecmin(em*tm + (1 - em)*1)
  let tm_last = vecmax(em*tm)
  if nm > 1
    let fm = (nm - 1)/(tm_last - tm_first)
  end
  meas tran im avg i(vct_merged) from=$&tm_first to=$&tm_last

  setplot $keep
  let fsplit[index] = {$run}.fs
  let fmerged[index] = {$run}.fm
  let isplit[index] = -{$run}.is
  let imerged[index] = -{$run}.im
  destroy $run

  * A nominal level more than 0.5 % off the regulated current is run once more from
  * the local slope, because the split core's ratio moves by about 0.01 for each 1 %.
  if index = 0
    if abs(bias_split - first_split) > 1u
      let slope_split = (isplit[0] - isplit_first)/(bias_split - first_split)
    end
    if abs(bias_merged - first_merged) > 1u
      let slope_merged = (imerged[0] - imerged_first)/(bias_merged - first_merged)
    end
    let error_split = abs(isplit[0]/itail - 1)
    let error_merged = abs(imerged[0]/itail - 1)
    if retry > 0
      if error_split > 0.005
        let index = -1
      end
      if error_merged > 0.005
        let index = -1
      end
      if index < 0
        let bias_split = bias_split + (itail - isplit[0])/slope_split
        let bias_merged = bias_merged + (itail - imerged[0])/slope_merged
        let level_split = bias_split
        let level_merged = bias_merged
      end
      let retry = 0
    end
  end
  let index = index + 1
end

* steps reached, and changes scaled to exactly 10 % of each core's nominal current
let step_split_up = (isplit[1]-isplit[0])/isplit[0]
let step_split_down = (isplit[2]-isplit[0])/isplit[0]
let step_merged_up = (imerged[1]-imerged[0])/imerged[0]
let step_merged_down = (imerged[2]-imerged[0])/imerged[0]
let split_up_mhz = (fsplit[1]-fsplit[0])/1e6*0.1/abs(step_split_up)
let split_down_mhz = (fsplit[2]-fsplit[0])/1e6*0.1/abs(step_split_down)
let merged_up_mhz = (fmerged[1]-fmerged[0])/1e6*0.1/abs(step_merged_up)
let merged_down_mhz = (fmerged[2]-fmerged[0])/1e6*0.1/abs(step_merged_down)
let ratio_up = 1e3
if abs(merged_up_mhz) > 1e-6
  let ratio_up = abs(split_up_mhz)/abs(merged_up_mhz)
end
let ratio_down = 1e3
if abs(merged_down_mhz) > 1e-6
  let ratio_down = abs(split_down_mhz)/abs(merged_down_mhz)
end
let ratio = ratio_up
if ratio_down > ratio
  let ratio = ratio_down
end

* report
let tail_ma = itail*1e3
let amp_v = amplitude
let ibias_vco_ua = ibias_vco*1e6
let i_split_ma = isplit[0]*1e3
let i_split_up_ma = isplit[1]*1e3
let i_split_down_ma = isplit[2]*1e3
let i_merged_ma = imerged[0]*1e3
let i_merged_up_ma = imerged[1]*1e3
let i_merged_down_ma = imerged[2]*1e3
let step_split_up_pct = 100*step_split_up
let step_split_down_pct = 100*step_split_down
let step_merged_up_pct = 100*step_merged_up
let step_merged_down_pct = 100*step_merged_down
let split_ghz = fsplit[0]/1e9
let merged_ghz = fmerged[0]/1e9
echo "band = $&band"
echo "band_ghz = $&band_ghz"
echo "tail_ma = $&tail_ma"
echo "amp_v = $&amp_v"
echo "ibias_vco_ua = $&ibias_vco_ua"
echo "i_split_ma = $&i_split_ma"
echo "i_split_up_ma = $&i_split_up_ma"
echo "i_split_down_ma = $&i_split_down_ma"
echo "i_merged_ma = $&i_merged_ma"
echo "i_merged_up_ma = $&i_merged_up_ma"
echo "i_merged_down_ma = $&i_merged_down_ma"
echo "step_split_up_pct = $&step_split_up_pct"
echo "step_split_down_pct = $&step_split_down_pct"
echo "step_merged_up_pct = $&step_merged_up_pct"
echo "step_merged_down_pct = $&step_merged_down_pct"
echo "split_ghz = $&split_ghz"
echo "merged_ghz = $&merged_ghz"
echo "df_split_up_mhz = $&split_up_mhz"
echo "df_split_down_mhz = $&split_down_mhz"
echo "df_merged_up_mhz = $&merged_up_mhz"
echo "df_merged_down_mhz = $&merged_down_mhz"
echo "ratio_up = $&ratio_up"
echo "ratio_down = $&ratio_down"
echo "ratio = $&ratio"
echo "varactor_retries = $&retries"
.endc

.end
