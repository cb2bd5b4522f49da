* vco_div behavioural model against its phase formula

.param f0=3.2e9 vc0=0.9 kvco=50e6 kvco2=10e6 phase0=5.6
.param rout=100 cfb=5f c1g6=10f

* fixed instance for edge timing, stepped one for frequency and gain
.model vcofixed vco_div f0={f0} vc0={vc0} kvco={kvco} kvco2={kvco2} phase0={phase0} tedge=30p rout={rout}
.model vcostep vco_div f0={f0} vc0={vc0} kvco={kvco} kvco2={kvco2} phase0=0 tedge=30p rout={rout}

vdd vdd 0 {vdd}

* control sources
vfixed fixed_source 0 {vc0 + 0.4}
rfixed fixed_source vctrl_fixed 1k
vstep step_source 0 pwl(0 0.4 650n 0.4 651n 0.9 1300n 0.9 1301n 1.4)
rstep step_source vctrl_step 1k

nfixed vctrl_fixed clk1g6_fixed fb_fixed vdd 0 vcofixed
cfixed1 clk1g6_fixed 0 {c1g6}
cfixed2 fb_fixed 0 {cfb}

nstep vctrl_step clk1g6_step fb_step vdd 0 vcostep
cstep1 clk1g6_step 0 {c1g6}
cstep2 fb_step 0 {cfb}

* reference clocks at the expected period of each vctrl step
.param f_low={f0 + kvco*(0.4 - vc0) + kvco2*(0.4 - vc0)*(0.4 - vc0)}
.param f_high={f0 + kvco*(1.4 - vc0) + kvco2*(1.4 - vc0)*(1.4 - vc0)}
vref1 ref_fb_low 0 pulse(0 {vdd} 0 30p 30p {16/f_low - 30p} {32/f_low})
vref2 ref_fb_mid 0 pulse(0 {vdd} 0 30p 30p {16/f0 - 30p} {32/f0})
vref3 ref_fb_high 0 pulse(0 {vdd} 0 30p 30p {16/f_high - 30p} {32/f_high})
vref4 ref_1g6_low 0 pulse(0 {vdd} 0 30p 30p {1/f_low - 30p} {2/f_low})
vref5 ref_1g6_mid 0 pulse(0 {vdd} 0 30p 30p {1/f0 - 30p} {2/f0})
vref6 ref_1g6_high 0 pulse(0 {vdd} 0 30p 30p {1/f_high - 30p} {2/f_high})

* reference clocks at the expected edges of the fixed instance
* The fixed instance runs 0.4 V above vc0, so that its phase holds an integral
* of 40 cycles at the end. The RC load delays each crossing by rout*C, and the
* references carry that lag.
.param f_fixed={f0 + kvco*0.4 + kvco2*0.16}
.param t_fb={(32 - phase0)/f_fixed + rout*cfb}
.param t_1g6={(2*floor(phase0/2) + 2 - phase0)/f_fixed + rout*c1g6}
vref7 ref_fb_fixed 0 pulse(0 {vdd} {t_fb - 15p} 30p 30p {16/f_fixed - 30p} {32/f_fixed})
vref8 ref_1g6_fixed 0 pulse(0 {vdd} {t_1g6 - 15p} 30p 30p {1/f_fixed - 30p} {2/f_fixed})
.csparam vdd_v={vdd} f0_v={f0} f_low_v={f_low} f_high_v={f_high}

* 8 steps on each 30 ps edge, 50 a clk1g6 cycle at least
.tran 1p 2u 0 4p

* A measure inside .control returns seven digits, 1 ps at 1 us, so every
* figure is taken as a short interval against a reference clock.
.control
run
let half = vdd_v/2
let failed = 0

* frequency in each vctrl step, 60 fb_clk and 960 clk1g6 cycles
let f_expected = vector(3)
let f_expected[0] = f_low_v
let f_expected[1] = f0_v
let f_expected[2] = f_high_v
let f_fb = vector(3)
let f_fb_err_ppm = 0
let f_1g6_err_ppm = 0
let starts = vector(3)
let starts[0] = 20n
let starts[1] = 670n
let starts[2] = 1320n
let i = 0
while i < 3
  if i = 0
    set step = low
  end
  if i = 1
    set step = mid
  end
  if i = 2
    set step = high
  end
  let td = starts[i]
  let period_fb = 32/f_expected[i]
  let period_1g6 = 2/f_expected[i]

  let d_a = 1
  let d_b = 1
  meas tran d_a trig v(ref_fb_$step) val=half rise=1 td=$&td targ v(fb_step) val=half rise=1 td=$&td
  meas tran d_b trig v(ref_fb_$step) val=half rise=61 td=$&td targ v(fb_step) val=half rise=61 td=$&td
  if abs(d_a) > period_fb | abs(d_b) > period_fb
    let failed = 1
  end
  let f_fb[i] = 1/(period_fb + (d_b - d_a)/60)
  let error = abs(f_fb[i]*period_fb - 1)*1e6
  if error > f_fb_err_ppm
    let f_fb_err_ppm = error
  end

  let d_a = 1
  let d_b = 1
  meas tran d_a trig v(ref_1g6_$step) val=half rise=1 td=$&td targ v(clk1g6_step) val=half rise=1 td=$&td
  meas tran d_b trig v(ref_1g6_$step) val=half rise=961 td=$&td targ v(clk1g6_step) val=half rise=961 td=$&td
  if abs(d_a) > period_1g6 | abs(d_b) > period_1g6
    let failed = 1
  end
  let error = abs((period_1g6 + (d_b - d_a)/960)^(-1)*period_1g6 - 1)*1e6
  if error > f_1g6_err_ppm
    let f_1g6_err_ppm = error
  end
  let i = i + 1
end
let kvco_meas_mhz_v = 32*(f_fb[2] - f_fb[0])/(1.4 - 0.4)/1e6

* edge timing, every fb_clk edge and every 50th clk1g6 edge
let edge = 1
meas tran edge trig v(ref_fb_fixed) val=half rise=1 targ v(fb_fixed) val=half rise=1
let edge_err_ps = edge*1e12
let phase_err_max_ps = 0
let k = 1
while k <= 201
  let edge = 1
  meas tran edge trig v(ref_fb_fixed) val=half rise=$&k targ v(fb_fixed) val=half rise=$&k
  if abs(edge) > 1n
    let failed = 1
  end
  if abs(edge)*1e12 > phase_err_max_ps
    let phase_err_max_ps = abs(edge)*1e12
  end
  let k = k + 1
end
let phase_err_end_ps = edge*1e12
let k = 1
while k <= 3201
  let edge = 1
  meas tran edge trig v(ref_1g6_fixed) val=half rise=$&k targ v(clk1g6_fixed) val=half rise=$&k
  if abs(edge) > 1n
    let failed = 1
  end
  if abs(edge)*1e12 > phase_err_max_ps
    let phase_err_max_ps = abs(edge)*1e12
  end
  let k = k + 50
end

echo "f_fb_err_ppm = $&f_fb_err_ppm"
echo "f_1g6_err_ppm = $&f_1g6_err_ppm"
echo "kvco_meas_mhz_v = $&kvco_meas_mhz_v"
echo "edge_err_ps = $&edge_err_ps"
echo "phase_err_end_ps = $&phase_err_end_ps"
echo "phase_err_max_ps = $&phase_err_max_ps"
echo "measure_failed = $&failed"
.endc

.end
