* tail_reg: band nearest 3.2 GHz and tail current of the regulated core

.param vdd=1.8 ik=22m
.options klu

* supplies
vsupply vdd 0 {vdd}
vct_reg ct_reg 0 {vdd}
vtune tune 0 {vdd/2}
rtune_reg tune vctrl_reg 1k
cw_vctrl_reg vctrl_reg 0 1p

* bias block
ven en_src 0 {vdd}
xben en_src 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbias bias_en ibias_cp ibias_out vdd 0 bias
vprobe ibias_out ibias_reg 0
xcpref ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* band code and enable
.param b0=0 b1=0 b2=1 b3=1 b4=1 b5=0
vband0 code0 0 {b0*vdd}
vband1 code1 0 {b1*vdd}
vband2 code2 0 {b2*vdd}
vband3 code3 0 {b3*vdd}
vband4 code4 0 {b4*vdd}
vband5 code5 0 {b5*vdd}
venable code_reg 0 {vdd}
xbr0 code0 0 0 vdd vdd br0 sky130_fd_sc_hd__buf_2
xbr1 code1 0 0 vdd vdd br1 sky130_fd_sc_hd__buf_2
xbr2 code2 0 0 vdd vdd br2 sky130_fd_sc_hd__buf_2
xbr3 code3 0 0 vdd vdd br3 sky130_fd_sc_hd__buf_2
xbr4 code4 0 0 vdd vdd br4 sky130_fd_sc_hd__buf_2
xbr5 code5 0 0 vdd vdd br5 sky130_fd_sc_hd__buf_2
xbre code_reg 0 0 vdd vdd enr sky130_fd_sc_hd__buf_2

* presets
* The amplitude loop integrates and needs up to 100 ns from afar at ss, -40 C, so each run
* starts the tail gate, integrator and peak detector where the last one left them.
.param vgate=0.8 vint=0.7 vpk=0.35
.ic v(xreg.tail_gate)={vgate} v(xreg.steal)={vint} v(xreg.int)={vint} v(xreg.vpeak)={vpk}

* regulated core
xreg rp rn vctrl_reg br0 br1 br2 br3 br4 br5 enr ibias_reg vdd 0 vco_core
xcoil_reg rp rn ct_reg 0 coil
xcml_reg rp rn clk_reg vdd 0 cml2cmos
xdiv_reg clk_reg half_reg vdd 0 div2
cw_half_reg half_reg 0 15f
ikick_reg rn rp pulse(0 {ik} 10p 10p 10p 40p 1)

.control
setplot new
set keep = $curplot
save v(rp) v(rn) i(vct_reg) i(vprobe) v(xreg.tail_gate) v(xreg.int) v(xreg.vpeak)

* band search
* Runs of 15 ns walk the band by the step measured between the last two runs (7 MHz
* before the second run) until the next guess has been run, at most six runs. Each run
* starts from the levels where the last one stopped. A transient that stops early quits
* the deck, and benches/tail.py runs it again with finer steps.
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
  if time[last] < 15n - 1p
    echo "tail: the search run at band $&band stopped early"
    quit 1
  end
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

* operating current
* Started from the search's last levels, the loop settles well before 30 ns.
reset
tran 5p 40n 0 5p
set run = $curplot
let last = length(time) - 1
if time[last] < 40n - 1p
  echo "tail: the operating point run stopped early"
  quit 1
end
meas tran ireg avg i(vct_reg) from=30n to=40n
let vr = v(rp)-v(rn)
meas tran reg_pp pp vr from=30n to=40n
meas tran ibias_vco avg i(vprobe) from=30n to=40n
setplot $keep
let tail_ma = -{$run}.ireg*1e3
let amp_v = {$run}.reg_pp/4
let ibias_vco_ua = {$run}.ibias_vco*1e6
destroy $run

echo "band = $&band"
echo "band_ghz = $&band_ghz"
echo "tail_ma = $&tail_ma"
echo "amp_v = $&amp_v"
echo "ibias_vco_ua = $&ibias_vco_ua"
.endc

.end
