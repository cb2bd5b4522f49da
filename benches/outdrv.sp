* outdrv: gate pulses with out_en toggled at 24 phases of clk1g6

.param fin=3.2e9 amp=0.6 rsource=100
.param period=625p tstart=3n interval={2*period + period/24}

vdd vdd 0 {vdd}
vsup_out vdd vdd_out 0

* clk1g6 from the tank source
vtank_p source_p 0 sin({vdd} {amp} {fin} 0 0 0)
vtank_n source_n 0 sin({vdd} {amp} {fin} 0 0 180)
rtank_p source_p tank_p {rsource}
rtank_n source_n tank_n {rsource}
xconv tank_p tank_n clk3g2 vdd 0 cml2cmos
xdiv2 clk3g2 clk1g6 vdd 0 div2
cw_div16 clk1g6 0 12f

xout clk1g6 out_en clk_out_p clk_out_n vdd_out 0 outdrv

* out_en toggles
* Each toggle comes a 24th of a period later in clk1g6's phase than the one before, so 12
* rising and 12 falling edges of out_en cover the whole period.
ven en_source 0 pwl(0 0 {tstart} 0
+ {tstart + 1*interval} 0 {tstart + 1*interval + 100p} {vdd} {tstart + 2*interval} {vdd} {tstart + 2*interval + 100p} 0
+ {tstart + 3*interval} 0 {tstart + 3*interval + 100p} {vdd} {tstart + 4*interval} {vdd} {tstart + 4*interval + 100p} 0
+ {tstart + 5*interval} 0 {tstart + 5*interval + 100p} {vdd} {tstart + 6*interval} {vdd} {tstart + 6*interval + 100p} 0
+ {tstart + 7*interval} 0 {tstart + 7*interval + 100p} {vdd} {tstart + 8*interval} {vdd} {tstart + 8*interval + 100p} 0
+ {tstart + 9*interval} 0 {tstart + 9*interval + 100p} {vdd} {tstart + 10*interval} {vdd} {tstart + 10*interval + 100p} 0
+ {tstart + 11*interval} 0 {tstart + 11*interval + 100p} {vdd} {tstart + 12*interval} {vdd} {tstart + 12*interval + 100p} 0
+ {tstart + 13*interval} 0 {tstart + 13*interval + 100p} {vdd} {tstart + 14*interval} {vdd} {tstart + 14*interval + 100p} 0
+ {tstart + 15*interval} 0 {tstart + 15*interval + 100p} {vdd} {tstart + 16*interval} {vdd} {tstart + 16*interval + 100p} 0
+ {tstart + 17*interval} 0 {tstart + 17*interval + 100p} {vdd} {tstart + 18*interval} {vdd} {tstart + 18*interval + 100p} 0
+ {tstart + 19*interval} 0 {tstart + 19*interval + 100p} {vdd} {tstart + 20*interval} {vdd} {tstart + 20*interval + 100p} 0
+ {tstart + 21*interval} 0 {tstart + 21*interval + 100p} {vdd} {tstart + 22*interval} {vdd} {tstart + 22*interval + 100p} 0
+ {tstart + 23*interval} 0 {tstart + 23*interval + 100p} {vdd} {tstart + 24*interval} {vdd} {tstart + 24*interval + 100p} 0)
xbuf_en en_source 0 0 vdd vdd out_en sky130_fd_sc_hd__buf_2

* spine's first buffers and route
xspine_p clk_out_p 0 0 vdd vdd spine_p sky130_fd_sc_hd__clkbuf_16
xspine_n clk_out_n 0 0 vdd vdd spine_n sky130_fd_sc_hd__clkbuf_16
cw_p clk_out_p 0 50f
cw_n clk_out_n 0 50f
cs_p spine_p 0 100f
cs_n spine_n 0 100f

.options method=trap
.tran 1p 38n 0 5p

.control
run

* the deck's parameters, as control vectors
let period = 625e-12
let t_begin = 3e-9
let t_end = 38e-9
meas tran supply find v(vdd) at=1n
let vh = supply/2
let v10 = 0.1*supply
let v90 = 0.9*supply
let fail = 0

* pulse widths and skew
* Every crossing of either output is found in turn, after a check that one is left so that
* no measure fails. A pulse is the time between two neighbouring crossings of one output,
* and the skew is taken to the other output's nearest crossing.
let min_pulse = 1
let max_skew = 0
let pulses = 0
let side = 0
while side < 2
  let t_last = t_begin
  let searching = 1
  let crossings = 0
  while searching > 0
    let t_x = -1
    let t_y = -1
    if side = 0
      meas tran v_now find v(clk_out_p) at=$&t_last
      meas tran v_max max v(clk_out_p) from=$&t_last to=$&t_end
      meas tran v_min min v(clk_out_p) from=$&t_last to=$&t_end
    else
      meas tran v_now find v(clk_out_n) at=$&t_last
      meas tran v_max max v(clk_out_n) from=$&t_last to=$&t_end
      meas tran v_min min v(clk_out_n) from=$&t_last to=$&t_end
    end
    if (v_now < vh and v_max > vh) or (v_now > vh and v_min < vh)
      if side = 0
        meas tran t_x when v(clk_out_p)=$&vh cross=1 from=$&t_last
        let t_other = t_x - 0.2n
        meas tran t_y when v(clk_out_n)=$&vh cross=1 from=$&t_other
      else
        meas tran t_x when v(clk_out_n)=$&vh cross=1 from=$&t_last
        let t_other = t_x - 0.2n
        meas tran t_y when v(clk_out_p)=$&vh cross=1 from=$&t_other
      end
    end
    if t_x < 0
      let searching = 0
    else
      if crossings > 0
        let width = t_x - t_last
        if width < min_pulse
          let min_pulse = width
        end
        let pulses = pulses + 1
      end
      if t_y < 0
        let fail = fail + 1
      else
        let skew = abs(t_y - t_x)
        if skew > max_skew
          let max_skew = skew
        end
      end
      let crossings = crossings + 1
      let t_last = t_x + 1e-12
    end
  end
  let side = side + 1
end
if pulses < 20
  let fail = fail + 1
end
let min_pulse_frac = min_pulse/period
let skew_pn_ps = max_skew*1e12
echo "min_pulse_frac = $&min_pulse_frac"
echo "pulse_count = $&pulses"
echo "skew_pn_ps = $&skew_pn_ps"

* runts
* A pulse that crosses 10 % of the supply but not 90 % counts as a runt.
let runts = 0
let side = 0
while side < 2
  let counts = vector(2)
  let level = 0
  while level < 2
    let threshold = v10
    if level = 1
      let threshold = v90
    end
    let t_last = t_begin
    let searching = 1
    let count = 0
    while searching > 0
      let t_x = -1
      if side = 0
        meas tran v_now find v(clk_out_p) at=$&t_last
        meas tran v_max max v(clk_out_p) from=$&t_last to=$&t_end
        meas tran v_min min v(clk_out_p) from=$&t_last to=$&t_end
      else
        meas tran v_now find v(clk_out_n) at=$&t_last
        meas tran v_max max v(clk_out_n) from=$&t_last to=$&t_end
        meas tran v_min min v(clk_out_n) from=$&t_last to=$&t_end
      end
      if (v_now < threshold and v_max > threshold) or (v_now > threshold and v_min < threshold)
        if side = 0
          meas tran t_x when v(clk_out_p)=$&threshold cross=1 from=$&t_last
        else
          meas tran t_x when v(clk_out_n)=$&threshold cross=1 from=$&t_last
        end
      end
      if t_x < 0
        let searching = 0
      else
        let count = count + 1
        let t_last = t_x + 1e-12
      end
    end
    let counts[level] = count
    let level = level + 1
  end
  let runts = runts + abs(counts[0] - counts[1])/2
  let side = side + 1
end
echo "runt_count = $&runts"

* swing and disabled state
let swing_low = 0
let swing_high = 0
meas tran swing_low min v(clk_out_p) from=$&t_begin to=$&t_end
meas tran swing_high max v(clk_out_p) from=$&t_begin to=$&t_end
let swing_p_v = swing_high - swing_low
let swing_low = 0
let swing_high = 0
meas tran swing_low min v(clk_out_n) from=$&t_begin to=$&t_end
meas tran swing_high max v(clk_out_n) from=$&t_begin to=$&t_end
let swing_n_v = swing_high - swing_low
echo "swing_p_v = $&swing_p_v"
echo "swing_n_v = $&swing_n_v"
let i_out = -1
meas tran i_out avg i(vsup_out) from=$&t_begin to=$&t_end
let i_outdrv_ma = i_out*1e3
echo "i_outdrv_gated_ma = $&i_outdrv_ma"

echo "measure_failures = $&fail"
.endc
.end
