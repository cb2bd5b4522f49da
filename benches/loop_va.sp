* loop_va: loop settling with the behavioural oscillator and dividers

* The first fb_clk rising edge lags the first ref_clk edge by phase_error.
* t_rx is the receiver's delay at tt, from the middle of the ref_in edge.
.param t_rx=0.53n phase_error=500p
.param f0=3.2e9 kvco=50e6
.param phase0={32 - f0*(2.15n + t_rx + phase_error)}
.csparam vdd_v={vdd}

vdd vdd 0 {vdd}

* reference, 1.0 V p-p through 50 ohm
* The source starts at -0.1 V, where the receiver's coupling capacitor already
* holds its running charge, so ref_clk starts within 2 ps of its settled delay.
vref ref_source 0 pwl(0 -0.1 1n -0.1 1.15n -0.5 2n -0.5 2.3n 0.5 7n 0.5 7.3n -0.5 12n -0.5) r=2n
rref ref_source ref_in 50
cpad ref_in 0 0.5p

* logic inputs through the logic's output cells
vbias_en bias_en_source 0 {vdd}
vpump_en pump_en_source 0 {vdd}
vhold hold_source 0 0
xbuf1 bias_en_source 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbuf2 pump_en_source 0 0 vdd vdd pump_en sky130_fd_sc_hd__buf_2
xbuf3 hold_source 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2

* loop on transistors
xrx ref_in ref_clk vdd 0 ref_rx
xpfd ref_clk fb_clk up up_b dn dn_b vdd 0 pfd
xcp up up_b dn dn_b pump_en hold ibias_cp vctrl vdd 0 cp
xlpf vctrl 0 lpf
xbias bias_en ibias_cp ibias_vco vdd 0 bias

* behavioural oscillator, div2 and div16
.model vcodiv vco_div f0={f0} vc0={vdd/2} kvco={kvco} phase0={phase0} tedge=30p rout=100
nvco vctrl clk1g6 fb_clk vdd 0 vcodiv

* vco_core's bias diode as the load of ibias_vco
xdiode ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loads of the logic, the varactors, div16 and outdrv
* The varactors' 0.2 pF is part of C2 and not drawn in lpf.
cref_clk ref_clk 0 20f
cvaractor vctrl 0 0.2p
cfb_clk fb_clk 0 10f
cclk1g6 clk1g6 0 20f

.ic v(vctrl)={vdd/2} v(xlpf.mid)={vdd/2}
.tran 10p 4.005u 0 20p

.control
run
let half = vdd_v/2
let cycles = 400
let error_ps = vector(cycles)
let failed = 0

* phase error of each reference cycle, fb_clk edge after ref_clk edge
let k = 1
while k <= cycles
  let pe = 1
  meas tran pe trig v(ref_clk) val=half rise=$&k targ v(fb_clk) val=half rise=$&k
  if abs(pe) > 5n
    let failed = 1
  end
  let index = k - 1
  let error_ps[index] = pe*1e12
  let k = k + 1
end

* settling, against zero and against the final error
* A static offset of the detector and pump is not a settling fault, so the
* time to come within 20 ps of the final error is printed as well.
let pe_final_ps = error_ps[cycles - 1]
let settle_cycle = 0
let settle_final_cycle = 0
let last_max_ps = 0
let last_low_ps = 1e6
let last_high_ps = -1e6
let k = 0
while k < cycles
  if abs(error_ps[k]) > 20
    let settle_cycle = k + 1
  end
  if abs(error_ps[k] - pe_final_ps) > 20
    let settle_final_cycle = k + 1
  end
  if k >= cycles - 50
    if abs(error_ps[k]) > last_max_ps
      let last_max_ps = abs(error_ps[k])
    end
    if error_ps[k] < last_low_ps
      let last_low_ps = error_ps[k]
    end
    if error_ps[k] > last_high_ps
      let last_high_ps = error_ps[k]
    end
  end
  let k = k + 1
end
let settle_us = settle_cycle*10n*1e6
let settle_final_us = settle_final_cycle*10n*1e6
let last_span_ps = last_high_ps - last_low_ps

* vctrl over one reference cycle, 50 cycles apart
meas tran vctrl_a avg v(vctrl) from=3.502u to=3.512u
meas tran vctrl_b avg v(vctrl) from=3.992u to=4.002u
let vctrl_drift_mv = (vctrl_b - vctrl_a)*1e3
let vctrl_final = vctrl_b
let pe_first_ps = error_ps[0]
let settled = 0
if last_max_ps < 20 & abs(vctrl_drift_mv) < 2 & failed = 0
  let settled = 1
end

foreach k 1 5 10 20 30 50 75 100 150 200 300 400
  let index = $k - 1
  let value = error_ps[index]
  echo "pe_ps_at_$k = $&value"
end
echo "pe_first_ps = $&pe_first_ps"
echo "pe_final_ps = $&pe_final_ps"
echo "pe_last50_max_ps = $&last_max_ps"
echo "pe_last50_span_ps = $&last_span_ps"
echo "settle_us = $&settle_us"
echo "settle_final_us = $&settle_final_us"
echo "vctrl_final = $&vctrl_final"
echo "vctrl_drift_mv = $&vctrl_drift_mv"
echo "settled = $&settled"
echo "measure_failed = $&failed"
rusage time
.endc

.end
