* cp_charge: pump charge per reference cycle against a fixed phase offset

.param tfb=2.6n
.param pe0={vdd}
.param ten=0

vdd vdd 0 {vdd}

* reference through 50 ohm, starting at its mean level
vref src1 0 pulse(-0.5 0.5 2n 300p 300p 4.7n 10n)
vref0 src src1 pwl(0 0.5 1p 0)
rsrc src ref_in 50
cpad ref_in 0 0.5p

* feedback clock from a bench edge through a kit buffer
vfb fbsrc 0 pulse(0 {vdd} {tfb} 100p 100p 4.9n 10n)
xbfb fbsrc 0 0 vdd vdd fb_clk sky130_fd_sc_hd__buf_2

* control levels
ven ensrc 0 {vdd}
xben ensrc 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
vpe pesrc 0 pwl(0 {pe0} {ten} {pe0} {ten+0.3n} {vdd})
xbpe pesrc 0 0 vdd vdd pump_en sky130_fd_sc_hd__buf_2
vho hosrc 0 0
xbho hosrc 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2

* loop path with the real bias block
xbias bias_en ibias_cp ibias_vco vdd 0 bias
xvd ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrx ref_in ref_clk vdd 0 ref_rx
xpfd ref_clk fb_clk up up_b dn dn_b vdd 0 pfd
xcp up up_b dn dn_b pump_en hold ibias_cp vcp_out vdd 0 cp
vq vcp_out vctrl 0
xlpf vctrl 0 lpf

* oscillator load on vctrl: vco_core's well RC and about 0.3 pF of wells
xrwell vctrl vwell 0 sky130_fd_pr__res_high_po w=0.35 l=10.8
xcwell vwell 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
cwells vwell 0 0.3p
.ic v(vctrl)={vdd/2} v(xlpf.mid)={vdd/2} v(vwell)={vdd/2}

.options method=trap
.control
op
let vh = v(vdd)/2
set vh = "$&vh"

* feedback edge onto the reference edge at the detector
tran 10p 25n
meas tran tr_ref when v(ref_clk)=$vh rise=2
meas tran tr_fb when v(fb_clk)=$vh rise=2
let tcal = 2.6e-9 - (tr_fb - tr_ref)
set tcal = "$&tcal"

* six cycles at each offset, pump on from the start
foreach off -500 -200 -50 0 50 200 500
  let tnew = $tcal + $off*1e-12
  alterparam tfb = $&tnew
  reset
  tran 10p 60n
  meas tran q1 integ i(vq) from=0n to=10n
  meas tran q2 integ i(vq) from=10n to=20n
  meas tran q5 integ i(vq) from=40n to=50n
  meas tran q6 integ i(vq) from=50n to=60n
  meas tran dmax max v(xcp.dum) from=40n to=50n
  meas tran dmin min v(xcp.dum) from=40n to=50n
  meas tran cmean avg v(vctrl) from=40n to=50n
  let first = q1*1e15
  let second = q2*1e15
  let last = (q5 + q6)*0.5e15
  let dumhi = (dmax - cmean)*1e3
  let dumlo = (dmin - cmean)*1e3
  set tag = "p$off"
  if $off < 0
    let size = -$off
    set tag = "m$&size"
  end
  echo "charge_fc_first_$tag = $&first"
  echo "charge_fc_second_$tag = $&second"
  echo "charge_fc_last_$tag = $&last"
  echo "dum_high_mv_$tag = $&dumhi"
  echo "dum_low_mv_$tag = $&dumlo"
end

* pump turned on 1.5 ns before the first pulse, as in the settling run
alterparam pe0 = 0
alterparam ten = 0.5n
foreach off -500 500
  let tnew = $tcal + $off*1e-12
  alterparam tfb = $&tnew
  reset
  tran 10p 60n
  meas tran q1 integ i(vq) from=0n to=10n
  meas tran q2 integ i(vq) from=10n to=20n
  meas tran q5 integ i(vq) from=40n to=50n
  meas tran q6 integ i(vq) from=50n to=60n
  let first = q1*1e15
  let second = q2*1e15
  let last = (q5 + q6)*0.5e15
  set tag = "p$off"
  if $off < 0
    let size = -$off
    set tag = "m$&size"
  end
  echo "enable_charge_fc_first_$tag = $&first"
  echo "enable_charge_fc_second_$tag = $&second"
  echo "enable_charge_fc_last_$tag = $&last"
end
.endc
.end
