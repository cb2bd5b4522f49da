* tail_open: frequency against tail current, split tails with C1 against merged tails

.param vdd=1.8 ik=22m
.options klu
.param ib_split=27u ib_merged=27u
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 itail=0
.csparam itail={itail}

* supplies
* Each core has its own control voltage and centre-tap supply, so that the cores cannot
* pull each other and each tail current can be read.
vsupply vdd 0 {vdd}
vct_split ct_split 0 {vdd}
vct_merged ct_merged 0 {vdd}
vtune tune 0 {vdd/2}
rtune_split tune vctrl_split 1k
cw_vctrl_split vctrl_split 0 1p
rtune_merged tune vctrl_merged 1k
cw_vctrl_merged vctrl_merged 0 1p

* tail bias
* The open cores have no amplitude loop, so their tail current is the loop's output,
* which lies outside the core. The bench sets it from its own sources to copy the
* regulated core's current and to step it.
ibias_split vdd ibias_split dc {ib_split}
ibias_merged vdd ibias_merged dc {ib_merged}

* band code and enables
vband0 code0 0 {b0*vdd}
vband1 code1 0 {b1*vdd}
vband2 code2 0 {b2*vdd}
vband3 code3 0 {b3*vdd}
vband4 code4 0 {b4*vdd}
vband5 code5 0 {b5*vdd}
vopen code_open 0 {vdd}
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

* split tails with C1
xsplit sp sn vctrl_split bs0 bs1 bs2 bs3 bs4 bs5 ens ibias_split vdd 0 vco_core_open
xcoil_split sp sn ct_split 0 coil
xcml_split sp sn clk_split vdd 0 cml2cmos
xdiv_split clk_split half_split vdd 0 div2
cw_half_split half_split 0 15f
ikick_split sn sp pulse(0 {ik} 10p 10p 10p 40p 1)

* merged tails without C1
xmerged mp mn vctrl_merged bm0 bm1 bm2 bm3 bm4 bm5 enm ibias_merged vdd 0 vco_core_merged
xcoil_merged mp mn ct_merged 0 coil
xcml_merged mp mn clk_merged vdd 0 cml2cmos
xdiv_merged clk_merged half_merged vdd 0 div2
cw_half_merged half_merged 0 15f
ikick_merged mn mp pulse(0 {ik} 10p 10p 10p 40p 1)

.control
setplot new
set keep = $curplot
save v(sp) v(sn) v(mp) v(mn) i(vct_split) i(vct_merged)

* first bias
* The mirrors' mean gain at rest puts the first level near the regulated current. A
* running core draws a little more than one at rest, so the level 10 % under runs first,
* and its current, with the gain's change at rest from there to the nominal bias, sets the
* nominal level.
op
set run = $curplot
let rest_split = -i(vct_split)
let rest_merged = -i(vct_merged)
setplot $keep
let first_split = 27u*itail/{$run}.rest_split
let first_merged = 27u*itail/{$run}.rest_merged
destroy $run
let low_split = 0.9*first_split
let low_merged = 0.9*first_merged
alterparam ib_split = $&low_split
alterparam ib_merged = $&low_merged
reset
op
set run = $curplot
let rest_split = -i(vct_split)
let rest_merged = -i(vct_merged)
setplot $keep
let low_rest_split = {$run}.rest_split
let low_rest_merged = {$run}.rest_merged
destroy $run
alterparam ib_split = $&first_split
alterparam ib_merged = $&first_merged
reset
op
set run = $curplot
let rest_split = -i(vct_split)
let rest_merged = -i(vct_merged)
setplot $keep
let rise_split = 0.9*{$run}.rest_split/low_rest_split
let rise_merged = 0.9*{$run}.rest_merged/low_rest_merged
destroy $run

* levels 10 % under, at and 10 % over the regulated current
* Every transient steps at most 4 ps, because at 5 ps a Newton iterate of the merged core
* put some 90 V across a varactor at tt at 3 mA a side. Every level starts from rest and
* is read over the same window, so the slow start of the varactor and tail gate biases is
* common to the three levels. The split core's ratio moves by about 0.01 for each 1 % of
* current, so a nominal level more than 0.5 % off the regulated current is run again, on
* the line through it and the last level run, at most twice. A running core drew 17 % more
* than one at rest at ss, -40 C (extracted core), so the lower level is run again at 10 %
* under the nominal bias when it lies outside 8 to 12 % under the nominal current.
let fsplit = vector(3)*0
let fmerged = vector(3)*0
let isplit = vector(3)*0
let imerged = vector(3)*0
let order = vector(4)
let order[0] = 2
let order[1] = 0
let order[2] = 1
let order[3] = 2
let runs = 3
let bias_split = first_split
let bias_merged = first_merged
let nominal_runs = 0
let position = 0
while position < runs
  let index = order[position]
  let level_split = bias_split
  let level_merged = bias_merged
  if index = 1
    let level_split = 1.1*bias_split
    let level_merged = 1.1*bias_merged
  end
  if index = 2
    let level_split = low_split
    let level_merged = low_merged
  end
  alterparam ib_split = $&level_split
  alterparam ib_merged = $&level_merged
  reset
  tran 4p 25n 0 4p
  set run = $curplot
  let last = length(time) - 1
  let tend = time[last]
  if tend < 25n - 1p
    echo "tail: level $&index stopped early"
    quit 1
  end

  * frequency and mean centre-tap current over whole cycles from 15 ns on
  * The current is averaged from the first to the last rising zero crossing, so the
  * ripple at twice the oscillation frequency leaves no part cycle in the mean.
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

  let position = position + 1

  * next bias on the line through this level and the last one
  if index = 2
    let bias_split = low_split*itail/(isplit[2]*rise_split)
    let bias_merged = low_merged*itail/(imerged[2]*rise_merged)
    let last_split = low_split
    let last_merged = low_merged
    let current_split = isplit[2]
    let current_merged = imerged[2]
  end
  if index = 0
    let nominal_runs = nominal_runs + 1
    let next_split = bias_split
    let next_merged = bias_merged
    if abs(isplit[0]/itail - 1) > 0.005
      if abs(bias_split/last_split - 1) > 0.001
        let next_split = bias_split + (itail - isplit[0])*(bias_split - last_split)/(isplit[0] - current_split)
      end
    end
    if abs(imerged[0]/itail - 1) > 0.005
      if abs(bias_merged/last_merged - 1) > 0.001
        let next_merged = bias_merged + (itail - imerged[0])*(bias_merged - last_merged)/(imerged[0] - current_merged)
      end
    end
    if nominal_runs < 3
      if next_split ne bias_split
        let position = 1
      end
      if next_merged ne bias_merged
        let position = 1
      end
    end
    if position = 1
      let last_split = bias_split
      let last_merged = bias_merged
      let current_split = isplit[0]
      let current_merged = imerged[0]
      let bias_split = next_split
      let bias_merged = next_merged
    end
  end
  if index = 1
    let low_split = 0.9*bias_split
    let low_merged = 0.9*bias_merged
    if isplit[2]/isplit[0] > 0.92
      let runs = 4
    end
    if isplit[2]/isplit[0] < 0.88
      let runs = 4
    end
    if imerged[2]/imerged[0] > 0.92
      let runs = 4
    end
    if imerged[2]/imerged[0] < 0.88
      let runs = 4
    end
  end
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
echo "nominal_runs = $&nominal_runs"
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
.endc

.end
