* div: converter, dividers and output driver from a 3.2 GHz tank source

.param fin=3.2e9 amp=0.6 rsource=100
.param period=625p

vdd vdd 0 {vdd}

* block supplies
vsup_conv vdd vdd_conv 0
vsup_div2 vdd vdd_div2 0
vsup_div16 vdd vdd_div16 0
vsup_out vdd vdd_out 0

* tank source, differential around vdd
vtank_p source_p 0 sin({vdd} {amp} {fin} 0 0 0)
vtank_n source_n 0 sin({vdd} {amp} {fin} 0 0 180)
rtank_p source_p tank_p {rsource}
rtank_n source_n tank_n {rsource}

xconv tank_p tank_n clk3g2 vdd_conv 0 cml2cmos
xdiv2 clk3g2 clk1g6 vdd_div2 0 div2
xdiv16 clk1g6 div_rst_n fb_clk vdd_div16 0 div16
xout clk1g6 out_en clk_out_p clk_out_n vdd_out 0 outdrv

* logic inputs through kit buffers
vrst rst_source 0 pwl(0 0 2n 0 2.1n {vdd})
xbuf_rst rst_source 0 0 vdd vdd div_rst_n sky130_fd_sc_hd__buf_2
ven en_source 0 pwl(0 0 1n 0 1.1n {vdd})
xbuf_en en_source 0 0 vdd vdd out_en sky130_fd_sc_hd__buf_2

* PFD clock pins and route
xpfd_up vdd fb_clk vdd 0 0 vdd vdd pfd_q1 sky130_fd_sc_hd__dfrtp_1
xpfd_dn vdd fb_clk vdd 0 0 vdd vdd pfd_q2 sky130_fd_sc_hd__dfrtp_1
cw_fb fb_clk 0 10f

* spine's first buffers and route
xspine_p clk_out_p 0 0 vdd vdd spine_p sky130_fd_sc_hd__clkbuf_16
xspine_n clk_out_n 0 0 vdd vdd spine_n sky130_fd_sc_hd__clkbuf_16
cw_p clk_out_p 0 50f
cw_n clk_out_n 0 50f
cs_p spine_p 0 100f
cs_n spine_n 0 100f

* toggle-rate sweep
* A second converter and div2 see six 4 ns steps from 2.9 to 4.0 GHz at the lowest tank swing.
* The swing grows over the first 1.5 ns, as the oscillator's does, so div2 must start by itself.
* The load stands for the clock pins of div16 and outdrv.
.param tseg=4n f0=2.9e9 f1=3.2e9 f2=3.4e9 f3=3.6e9 f4=3.8e9 f5=4.0e9 amp_sweep=0.5
.param c1={f0*tseg} c2={c1+f1*tseg} c3={c2+f2*tseg} c4={c3+f3*tseg} c5={c4+f4*tseg}
bsweep_p sweep_source_p 0 v={vdd + amp_sweep*min(time/1.5n, 1)*sin(2*pi*cycles_sweep(time))}
bsweep_n sweep_source_n 0 v={vdd - amp_sweep*min(time/1.5n, 1)*sin(2*pi*cycles_sweep(time))}
.func cycles_sweep(x) {x < tseg ? f0*x : x < 2*tseg ? c1 + f1*(x - tseg) : x < 3*tseg ? c2 + f2*(x - 2*tseg) :
+ x < 4*tseg ? c3 + f3*(x - 3*tseg) : x < 5*tseg ? c4 + f4*(x - 4*tseg) : c5 + f5*(x - 5*tseg)}
rsweep_p sweep_source_p sweep_p {rsource}
rsweep_n sweep_source_n sweep_n {rsource}
xconv_sweep sweep_p sweep_n sweep3g2 vdd 0 cml2cmos
xdiv2_sweep sweep3g2 sweep1g6 vdd 0 div2
cl_sweep sweep1g6 0 30f

* retiming flop copy
* Same device lines as the retiming flop and output stage in div16, so its setup and hold
* can be found. The data edge slides 7 ps a cycle across the clock edge, rising on even
* cycles and falling on odd ones.
.param tprobe=1n ramp=40p off0=-140p offstep=7p
vprobe_clk probe_clk_source 0 pulse(0 {vdd} {tprobe - ramp/2} {ramp} {ramp} {period/2 - ramp} {period})
rprobe_clk probe_clk_source probe_clk {rsource}
.func probe_k(x) {floor((x - tprobe + period/2)/period)}
.func probe_ramp(x) {min(max((x - tprobe - probe_k(x)*period - off0 - floor(probe_k(x)/2)*offstep)/ramp + 0.5, 0), 1)}
bprobe_d probe_d_source 0 v={x_probe(time)}
.func x_probe(x) {x < tprobe - period/2 ? 0 : (probe_k(x) - 2*floor(probe_k(x)/2)) < 0.5 ? vdd*probe_ramp(x) : vdd*(1 - probe_ramp(x))}
rprobe_d probe_d_source probe_d {rsource}
xmp_1r s1_r probe_d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_2r xr probe_clk s1_r vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_3r xr probe_d 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_4r yr probe_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_5r yr xr s2_r 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_6r s2_r probe_clk 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_7r qr yr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_8r qr yr s3_r 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_9r s3_r probe_clk 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_f probe_q qr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_f probe_q qr 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_probe_qr qr 0 1f
cw_probe_q probe_q 0 12f
cw_probe_clk probe_clk 0 12f

.options method=trap
.tran 1p 40n 0 5p

.control
run

* the deck's parameters, as control vectors
let fin = 3.2e9
let tseg = 4e-9
let tprobe = 1e-9
let period = 625e-12
meas tran supply find v(vdd) at=1n
let vh = supply/2
let vlo = 0.2*supply
let vhi = 0.8*supply
let fail = 0

* frequencies
let t_a = -1
let t_b = -1
meas tran t_a when v(clk1g6)=$&vh rise=1 from=20n
meas tran t_b when v(clk1g6)=$&vh rise=21 from=20n
if t_a < 0 or t_b < 0
  let fail = fail + 1
end
let f_clk1g6_ghz = 20/(t_b - t_a)/1e9
echo "f_clk1g6_ghz = $&f_clk1g6_ghz"

let t_a = -1
let t_b = -1
meas tran t_a when v(fb_clk)=$&vh rise=1 from=12n
meas tran t_b when v(fb_clk)=$&vh rise=2 from=12n
if t_a < 0 or t_b < 0
  let fail = fail + 1
  let t_b = t_a + 1
end
let f_fb_mhz = 1/(t_b - t_a)/1e6
let fb_ratio = fin/(f_fb_mhz*1e6)
echo "f_fb_mhz = $&f_fb_mhz"
echo "fb_ratio = $&fb_ratio"

* div2 toggle-rate sweep
let freqs = vector(6)
let freqs[0] = 2.9e9
let freqs[1] = 3.2e9
let freqs[2] = 3.4e9
let freqs[3] = 3.6e9
let freqs[4] = 3.8e9
let freqs[5] = 4.0e9
let fmax_div2_ghz = 0
let passing = 1
let seg = 0
while seg < 6
  let t_start = seg*tseg + 1.6n
  let t_a = -1
  let t_b = -1
  meas tran t_a when v(sweep1g6)=$&vh rise=1 from=$&t_start
  meas tran t_b when v(sweep1g6)=$&vh rise=3 from=$&t_start
  let ratio = 0
  if t_a > 0 and t_b > t_a
    let ratio = freqs[seg]*(t_b - t_a)/2
  end
  if ratio > 1.98 and ratio < 2.02 and passing > 0
    let fmax_div2_ghz = freqs[seg]/1e9
  else
    let passing = 0
  end
  let seg = seg + 1
end
echo "fmax_div2_ghz = $&fmax_div2_ghz"

* ripple through the four stages
* Each stage's edge is traced back to the rising clock edge that caused it, for a rising
* and a falling edge of the last stage.
let ripple_min = 1
let ripple_max = 0
let edge = 0
while edge < 2
  let t4 = -1
  if edge = 0
    meas tran t4 when v(xdiv16.o4)=$&vh rise=1 from=14n
  else
    meas tran t4 when v(xdiv16.o4)=$&vh fall=1 from=14n
  end
  let t_prev = t4
  let stage = 0
  while stage < 4
    let t_from = t_prev - 0.6n
    let t_found = -1
    if stage = 0
      meas tran t_found when v(xdiv16.o3)=$&vh rise=last from=$&t_from to=$&t_prev
    end
    if stage = 1
      meas tran t_found when v(xdiv16.o2)=$&vh rise=last from=$&t_from to=$&t_prev
    end
    if stage = 2
      meas tran t_found when v(xdiv16.o1)=$&vh rise=last from=$&t_from to=$&t_prev
    end
    if stage = 3
      meas tran t_found when v(clk1g6)=$&vh rise=last from=$&t_from to=$&t_prev
    end
    if t_found < 0
      let fail = fail + 1
    end
    let t_prev = t_found
    let stage = stage + 1
  end
  let ripple = t4 - t_prev
  if ripple < ripple_min
    let ripple_min = ripple
  end
  if ripple > ripple_max
    let ripple_max = ripple
  end
  let edge = edge + 1
end
let ripple_min_ps = ripple_min*1e12
let ripple_max_ps = ripple_max*1e12
echo "ripple_min_ps = $&ripple_min_ps"
echo "ripple_max_ps = $&ripple_max_ps"

* setup and hold of the retiming flop copy
let ncycles = 62
let lead = vector(ncycles)
let captured_new = vector(ncycles)
let k = 0
while k < ncycles
  let t_edge = tprobe + k*period
  let t_from = t_edge - 0.3n
  let t_to = t_edge + 0.3n
  let t_clk = -1
  let t_d = -1
  meas tran t_clk when v(probe_clk)=$&vh rise=1 from=$&t_from to=$&t_to
  meas tran t_d when v(probe_d)=$&vh cross=1 from=$&t_from to=$&t_to
  let t_sample = t_edge + 0.45n
  let q = -1
  meas tran q find v(probe_q) at=$&t_sample
  if t_clk < 0 or t_d < 0 or q < -0.5
    let fail = fail + 1
  end
  let lead[k] = t_clk - t_d
  let rising = (k - 2*floor(k/2)) lt 0.5
  let captured_new[k] = (q gt vh) eq rising
  let k = k + 1
end
let bad_lead_max = -1
let bad_lag_max = -1
let k = 0
while k < ncycles
  if captured_new[k] < 0.5 and lead[k] > bad_lead_max
    let bad_lead_max = lead[k]
  end
  if captured_new[k] > 0.5 and -lead[k] > bad_lag_max
    let bad_lag_max = -lead[k]
  end
  let k = k + 1
end
let setup = 1
let hold = 1
let k = 0
while k < ncycles
  if lead[k] > bad_lead_max and lead[k] < setup
    let setup = lead[k]
  end
  if -lead[k] > bad_lag_max and -lead[k] < hold
    let hold = -lead[k]
  end
  let k = k + 1
end
if setup > 0.5 or hold > 0.5
  let fail = fail + 1
end
let setup_ps = setup*1e12
let hold_ps = hold*1e12
let hold_margin_ps = ripple_min_ps - hold_ps
let setup_margin_ps = period*1e12 - setup_ps - ripple_max_ps
echo "retime_setup_ps = $&setup_ps"
echo "retime_hold_ps = $&hold_ps"
echo "retime_hold_margin_ps = $&hold_margin_ps"
echo "retime_setup_margin_ps = $&setup_margin_ps"

* supply current of each block
let i_conv = -1
let i_div2 = -1
let i_div16 = -1
let i_out = -1
meas tran i_conv avg i(vsup_conv) from=20n to=40n
meas tran i_div2 avg i(vsup_div2) from=20n to=40n
meas tran i_div16 avg i(vsup_div16) from=20n to=40n
meas tran i_out avg i(vsup_out) from=20n to=40n
let i_cml2cmos_ma = i_conv*1e3
let i_div2_ma = i_div2*1e3
let i_div16_ma = i_div16*1e3
let i_outdrv_ma = i_out*1e3
echo "i_cml2cmos_ma = $&i_cml2cmos_ma"
echo "i_div2_ma = $&i_div2_ma"
echo "i_div16_ma = $&i_div16_ma"
echo "i_outdrv_ma = $&i_outdrv_ma"

* output duty cycle, edges and skew
let t_a = -1
let t_b = -1
let t_c = -1
meas tran t_a when v(clk_out_p)=$&vh rise=1 from=30n
meas tran t_b when v(clk_out_p)=$&vh fall=1 from=$&t_a
meas tran t_c when v(clk_out_p)=$&vh rise=9 from=30n
let duty_p_pct = 100*8*(t_b - t_a)/(t_c - t_a)
let t_a = -1
let t_b = -1
let t_c = -1
meas tran t_a when v(clk_out_n)=$&vh rise=1 from=30n
meas tran t_b when v(clk_out_n)=$&vh fall=1 from=$&t_a
meas tran t_c when v(clk_out_n)=$&vh rise=9 from=30n
let duty_n_pct = 100*8*(t_b - t_a)/(t_c - t_a)
echo "duty_p_pct = $&duty_p_pct"
echo "duty_n_pct = $&duty_n_pct"

* Each edge is found at half supply first, then timed from 20 % to 80 % around it.
let t_up_p = -1
let t_down_p = -1
let t_up_n = -1
let t_down_n = -1
meas tran t_up_p when v(clk_out_p)=$&vh rise=1 from=30n
meas tran t_down_p when v(clk_out_p)=$&vh fall=1 from=30n
meas tran t_up_n when v(clk_out_n)=$&vh rise=1 from=30n
meas tran t_down_n when v(clk_out_n)=$&vh fall=1 from=30n
let t_up_p = t_up_p - 150e-12
let t_down_p = t_down_p - 150e-12
let t_up_n = t_up_n - 150e-12
let t_down_n = t_down_n - 150e-12
let rise_p = -1
let fall_p = -1
let rise_n = -1
let fall_n = -1
meas tran rise_p trig v(clk_out_p) val=$&vlo rise=1 td=$&t_up_p targ v(clk_out_p) val=$&vhi rise=1 td=$&t_up_p
meas tran fall_p trig v(clk_out_p) val=$&vhi fall=1 td=$&t_down_p targ v(clk_out_p) val=$&vlo fall=1 td=$&t_down_p
meas tran rise_n trig v(clk_out_n) val=$&vlo rise=1 td=$&t_up_n targ v(clk_out_n) val=$&vhi rise=1 td=$&t_up_n
meas tran fall_n trig v(clk_out_n) val=$&vhi fall=1 td=$&t_down_n targ v(clk_out_n) val=$&vlo fall=1 td=$&t_down_n
if rise_p < 0 or fall_p < 0 or rise_n < 0 or fall_n < 0
  let fail = fail + 1
end
let rise_p_ps = rise_p*1e12
let fall_p_ps = fall_p*1e12
let rise_n_ps = rise_n*1e12
let fall_n_ps = fall_n*1e12
echo "out_rise_p_ps = $&rise_p_ps"
echo "out_fall_p_ps = $&fall_p_ps"
echo "out_rise_n_ps = $&rise_n_ps"
echo "out_fall_n_ps = $&fall_n_ps"

echo "measure_failures = $&fail"
.endc
.end
