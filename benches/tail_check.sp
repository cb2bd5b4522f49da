* tail_check: tail ratio from stepped tail gate voltages, a second construction of the tail bench
* It checks the tail bench's ratio by other means. The open cores copy the regulated
* core's tail gate voltage instead of its current, the step comes from the tail's DC
* slope instead of the mirror's measured gain, the current is read from the tail devices
* instead of the centre tap, and the frequency from div2's output instead of the tank.
* The two benches should give ratios within 0.05 of each other.
.include $ROOT/build/tail/vco_core_open.sp
.include $ROOT/build/tail/vco_core_merged.sp

.param vdd=1.8 ik=22m reg_on=1
.param vg=0 dv=0

* supplies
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
xbias bias_en ibias_cp ibias_reg vdd 0 bias
xcpref ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* open cores' tail gates
* The amplitude loop's output lies outside the open cores, so the bench drives their
* bias pins, and with them the tail gates, from its own sources. Each level starts
* from rest. A gate stepped within one run settles too slowly behind the vco_en pass
* device (about 20 ns at ss_hot), and the split core's frequency swings well past its
* new value first, so a staircase read 30 ns after each step gave a ratio of 0.74 there.
vgate_split ibias_split 0 {vg+dv}
vgate_merged ibias_merged 0 {vg+dv}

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

* regulated core, which sets the operating point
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

save v(rp) v(rn) v(xreg.tail_gate) v(xreg.int) v(xreg.vpeak)

* band nearest 3.2 GHz
* Runs of 15 ns with the regulated core alone walk the band by the step measured between
* the last two runs (7 MHz before the second run) until the next guess has been run, at
* most six runs. Each run starts from the levels where the last one stopped.
alterparam open_on = 0
let fband = vector(64)*0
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
  reset
  tran 5p 15n 0 5p
  set run = $curplot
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
  setplot $keep
  let fnow = {$run}.fr
  let gate = {$run}.gatenow
  let integ = {$run}.intnow
  let peakdet = {$run}.peaknow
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
alterparam open_on = 1

* operating point
* The open cores stay off while the regulated core settles. Its mean tail gate
* voltage over its last 10 ns becomes the open cores' nominal gate voltage, and their
* gate step for 10 % comes from the DC slope of their own tail current.
save v(xreg.tail_gate) i(vct_reg)
reset
tran 5p 40n 0 5p
meas tran gate_reg avg v(xreg.tail_gate) from=30n to=40n
meas tran ireg avg i(vct_reg) from=30n to=40n
set run = $curplot
setplot $keep
let vg_nominal = {$run}.gate_reg
let itail = -{$run}.ireg
destroy $run
alterparam reg_on = 0
reset

let vg_low = vg_nominal - 5m
let vg_high = vg_nominal + 5m
set vg_nominal = "$&vg_nominal"
alterparam vg = $&vg_low
reset
op
let i_low = @m.xsplit.xtail_p.msky130_fd_pr__nfet_01v8[id] + @m.xsplit.xtail_n.msky130_fd_pr__nfet_01v8[id]
set i_low = "$&i_low"
setplot $keep
alterparam vg = $&vg_high
reset
op
let i_high = @m.xsplit.xtail_p.msky130_fd_pr__nfet_01v8[id] + @m.xsplit.xtail_n.msky130_fd_pr__nfet_01v8[id]
set i_high = "$&i_high"
setplot $keep
let dv_step = 0.1*10m*($i_low + $i_high)/2/($i_high - $i_low)
alterparam vg = $vg_nominal
reset

* nominal gate voltage, then one step up and one down
let fsplit = vector(3)*0
let fmerged = vector(3)*0
let isplit = vector(3)*0
let imerged = vector(3)*0
let retry = 1
let level = 0
while level < 3
  let shift = 0
  if level = 1
    let shift = dv_step
  end
  if level = 2
    let shift = -dv_step
  end
  alterparam dv = $&shift
  reset
  save v(vdd) v(half_split) v(half_merged)
  + @m.xsplit.xtail_p.msky130_fd_pr__nfet_01v8[id] @m.xsplit.xtail_n.msky130_fd_pr__nfet_01v8[id]
  + @m.xmerged.xtail_p.msky130_fd_pr__nfet_01v8[id] @m.xmerged.xtail_n.msky130_fd_pr__nfet_01v8[id]
  tran 4p 25n 0 4p
  set run = $curplot
  let tail_split = @m.xsplit.xtail_p.msky130_fd_pr__nfet_01v8[id] + @m.xsplit.xtail_n.msky130_fd_pr__nfet_01v8[id]
  let tail_merged = @m.xmerged.xtail_p.msky130_fd_pr__nfet_01v8[id] + @m.xmerged.xtail_n.msky130_fd_pr__nfet_01v8[id]

  * rising edges of div2's output from 15 ns on
  let last = length(time) - 1
  let next = last - 1
  let t0 = time[0,next]
  let t1 = time[1,last]
  let hs = v(half_split) - 0.5*v(vdd)
  let hm = v(half_merged) - 0.5*v(vdd)
  let s0 = hs[0,next]
  let s1 = hs[1,last]
  let m0 = hm[0,next]
  let m1 = hm[1,last]
  let ws = (s0 lt 0) * (s1 ge 0) * (t0 ge 15n)
  let wm = (m0 lt 0) * (m1 ge 0) * (t0 ge 15n)
  let ts = t0 + (t1 - t0)*s0/(s0 - s1 + (s0 eq s1))
  let tm = t0 + (t1 - t0)*m0/(m0 - m1 + (m0 eq m1))
  let ns = floor(mean(ws)*length(ws) + 0.5)
  let nm = floor(mean(wm)*length(wm) + 0.5)
  let s_first = vecmin(ws*ts + (1 - ws)*1)
  let s_last = vecmax(ws*ts)
  let m_first = vecmin(wm*tm + (1 - wm)*1)
  let m_last = vecmax(wm*tm)
  let fs = 0
  let fm = 0
  if ns > 1
    let fs = 2*(ns - 1)/(s_last - s_first)
  end
  if nm > 1
    let fm = 2*(nm - 1)/(m_last - m_first)
  end
  meas tran is avg tail_split from=$&s_first to=$&s_last
  meas tran im avg tail_merged from=$&m_first to=$&m_last

  setplot $keep
  let fsplit[level] = {$run}.fs
  let fmerged[level] = {$run}.fm
  let isplit[level] = {$run}.is
  let imerged[level] = {$run}.im
  destroy $run

  * The same gate voltage can give the open cores a different current from the
  * regulated core's, so a nominal level more than 0.5 % off is run once more with
  * the gate moved by the DC slope.
  if level = 0
    if retry > 0
      if abs(isplit[0]/itail - 1) > 0.005
        let vg_nominal = vg_nominal + dv_step*(itail/isplit[0] - 1)/0.1
        alterparam vg = $&vg_nominal
        let level = -1
      end
      let retry = 0
    end
  end
  let level = level + 1
end

* steps reached, and changes scaled to exactly 10 % of each core's nominal current
let step_split_up = isplit[1]/isplit[0] - 1
let step_split_down = isplit[2]/isplit[0] - 1
let step_merged_up = imerged[1]/imerged[0] - 1
let step_merged_down = imerged[2]/imerged[0] - 1
let split_up_mhz = (fsplit[1] - fsplit[0])/1e6*0.1/abs(step_split_up)
let split_down_mhz = (fsplit[2] - fsplit[0])/1e6*0.1/abs(step_split_down)
let merged_up_mhz = (fmerged[1] - fmerged[0])/1e6*0.1/abs(step_merged_up)
let merged_down_mhz = (fmerged[2] - fmerged[0])/1e6*0.1/abs(step_merged_down)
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
let gate_v = vg_nominal
let gate_step_mv = dv_step*1e3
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
echo "gate_v = $&gate_v"
echo "gate_step_mv = $&gate_step_mv"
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
