* vwin: window comparator thresholds of both pairs, hysteresis, delay, current and input load

vdd vdd 0 {vdd}
vidd vdd vdd_dut 0

* vctrl through 1 kohm, a slow ramp up and down through every threshold
vin vsrc 0 dc {vdd/2} ac 1 pulse(0.3 {vdd-0.3} 2u 200u 200u 4u 500u)
rin vsrc vctrl 1k

* track_en from the logic's buffer
ven ensrc 0 {vdd}
xben ensrc 0 0 vdd vdd track_en sky130_fd_sc_hd__buf_2

xdut vctrl track_en vwin_hi vwin_lo vwin_far_hi vwin_far_lo vdd_dut 0 vwin

* synchroniser inputs
xfhi 0 vwin_hi vdd 0 0 vdd vdd qhi sky130_fd_sc_hd__dfrtp_1
xflo 0 vwin_lo vdd 0 0 vdd vdd qlo sky130_fd_sc_hd__dfrtp_1
xffhi 0 vwin_far_hi vdd 0 0 vdd vdd qfhi sky130_fd_sc_hd__dfrtp_1
xfflo 0 vwin_far_lo vdd 0 0 vdd vdd qflo sky130_fd_sc_hd__dfrtp_1
cwhi vwin_hi 0 10f
cwlo vwin_lo 0 10f
cwfhi vwin_far_hi 0 10f
cwflo vwin_far_lo 0 10f

.options method=trap
.control
set num_threads=1
op
let half = v(vdd)/2
let supply = v(vdd)
set half = "$&half"
set supply = "$&supply"

* thresholds on the slow ramp
tran 10n 410u 0 50n
meas tran th_hi_rise find v(vctrl) when v(vwin_hi)=$half rise=1
meas tran th_hi_fall find v(vctrl) when v(vwin_hi)=$half fall=1
meas tran th_lo_rise find v(vctrl) when v(vwin_lo)=$half rise=1
meas tran th_lo_fall find v(vctrl) when v(vwin_lo)=$half fall=1
let ideal_hi = $half + 0.3
let ideal_lo = $half - 0.3
let offset_hi_rise_mv = (th_hi_rise - ideal_hi)*1000
let offset_hi_fall_mv = (th_hi_fall - ideal_hi)*1000
let offset_lo_rise_mv = (th_lo_rise - ideal_lo)*1000
let offset_lo_fall_mv = (th_lo_fall - ideal_lo)*1000
let offsets = vector(4)
let offsets[0] = offset_hi_rise_mv
let offsets[1] = offset_hi_fall_mv
let offsets[2] = offset_lo_rise_mv
let offsets[3] = offset_lo_fall_mv
let offset_max_mv = vecmax(abs(offsets))
let hyst_hi_mv = (th_hi_rise - th_hi_fall)*1000
let hyst_lo_mv = (th_lo_fall - th_lo_rise)*1000
echo "th_hi_rise_v = $&th_hi_rise"
echo "th_hi_fall_v = $&th_hi_fall"
echo "th_lo_rise_v = $&th_lo_rise"
echo "th_lo_fall_v = $&th_lo_fall"
echo "offset_hi_rise_mv = $&offset_hi_rise_mv"
echo "offset_hi_fall_mv = $&offset_hi_fall_mv"
echo "offset_lo_rise_mv = $&offset_lo_rise_mv"
echo "offset_lo_fall_mv = $&offset_lo_fall_mv"
echo "offset_max_mv = $&offset_max_mv"
echo "hyst_hi_mv = $&hyst_hi_mv"
echo "hyst_lo_mv = $&hyst_lo_mv"

* outer pair on the same ramp, and its margin inside the pump window
meas tran th_far_hi_rise find v(vctrl) when v(vwin_far_hi)=$half rise=1
meas tran th_far_hi_fall find v(vctrl) when v(vwin_far_hi)=$half fall=1
meas tran th_far_lo_rise find v(vctrl) when v(vwin_far_lo)=$half rise=1
meas tran th_far_lo_fall find v(vctrl) when v(vwin_far_lo)=$half fall=1
let ideal_far_hi = $half + 0.42
let ideal_far_lo = $half - 0.42
let offset_far_hi_rise_mv = (th_far_hi_rise - ideal_far_hi)*1000
let offset_far_hi_fall_mv = (th_far_hi_fall - ideal_far_hi)*1000
let offset_far_lo_rise_mv = (th_far_lo_rise - ideal_far_lo)*1000
let offset_far_lo_fall_mv = (th_far_lo_fall - ideal_far_lo)*1000
let far_offsets = vector(4)
let far_offsets[0] = offset_far_hi_rise_mv
let far_offsets[1] = offset_far_hi_fall_mv
let far_offsets[2] = offset_far_lo_rise_mv
let far_offsets[3] = offset_far_lo_fall_mv
let far_offset_max_mv = vecmax(abs(far_offsets))
let hyst_far_hi_mv = (th_far_hi_rise - th_far_hi_fall)*1000
let hyst_far_lo_mv = (th_far_lo_fall - th_far_lo_rise)*1000
let far_margins = vector(2)
let far_margins[0] = ($supply - 0.4 - th_far_hi_rise)*1000
let far_margins[1] = (th_far_lo_rise - 0.4)*1000
let far_margin_mv = vecmin(far_margins)
let inner_gaps = vector(2)
let inner_gaps[0] = (th_far_hi_fall - th_hi_rise)*1000
let inner_gaps[1] = (th_lo_rise - th_far_lo_fall)*1000
let far_gap_mv = vecmin(inner_gaps)
echo "th_far_hi_rise_v = $&th_far_hi_rise"
echo "th_far_hi_fall_v = $&th_far_hi_fall"
echo "th_far_lo_rise_v = $&th_far_lo_rise"
echo "th_far_lo_fall_v = $&th_far_lo_fall"
echo "offset_far_hi_rise_mv = $&offset_far_hi_rise_mv"
echo "offset_far_hi_fall_mv = $&offset_far_hi_fall_mv"
echo "offset_far_lo_rise_mv = $&offset_far_lo_rise_mv"
echo "offset_far_lo_fall_mv = $&offset_far_lo_fall_mv"
echo "far_offset_max_mv = $&far_offset_max_mv"
echo "hyst_far_hi_mv = $&hyst_far_hi_mv"
echo "hyst_far_lo_mv = $&hyst_far_lo_mv"
echo "far_margin_mv = $&far_margin_mv"
echo "far_gap_mv = $&far_gap_mv"

* step levels 50 mV past each threshold, of both pairs
let hi_low = th_hi_fall - 0.05
let hi_high = th_hi_rise + 0.05
let lo_high = th_lo_fall + 0.05
let lo_low = th_lo_rise - 0.05
set hi_low = "$&hi_low"
set hi_high = "$&hi_high"
set lo_high = "$&lo_high"
set lo_low = "$&lo_low"
let far_hi_low = th_far_hi_fall - 0.05
let far_hi_high = th_far_hi_rise + 0.05
let far_lo_high = th_far_lo_fall + 0.05
let far_lo_low = th_far_lo_rise - 0.05
set far_hi_low = "$&far_hi_low"
set far_hi_high = "$&far_hi_high"
set far_lo_high = "$&far_lo_high"
set far_lo_low = "$&far_lo_low"

* high flag, stepped on at 1 us and off at 3 us
alter @vin[pulse] = [ $hi_low $hi_high 1u 1n 1n 2u 10u ]
tran 1n 5u 0 2n
meas tran t_hi_on when v(vwin_hi)=$half rise=1
meas tran t_hi_off when v(vwin_hi)=$half fall=1
let delay_hi_on_ns = (t_hi_on - 1.0005e-6)*1e9
let delay_hi_off_ns = (t_hi_off - 3.0015e-6)*1e9
echo "delay_hi_on_ns = $&delay_hi_on_ns"
echo "delay_hi_off_ns = $&delay_hi_off_ns"
set delay_hi_on = "$&delay_hi_on_ns"
set delay_hi_off = "$&delay_hi_off_ns"

* low flag, the same from above
alter @vin[pulse] = [ $lo_high $lo_low 1u 1n 1n 2u 10u ]
tran 1n 5u 0 2n
meas tran t_lo_on when v(vwin_lo)=$half rise=1
meas tran t_lo_off when v(vwin_lo)=$half fall=1
let delay_lo_on_ns = (t_lo_on - 1.0005e-6)*1e9
let delay_lo_off_ns = (t_lo_off - 3.0015e-6)*1e9
echo "delay_lo_on_ns = $&delay_lo_on_ns"
echo "delay_lo_off_ns = $&delay_lo_off_ns"
set delay_lo_on = "$&delay_lo_on_ns"
set delay_lo_off = "$&delay_lo_off_ns"

* outer high flag, the same
alter @vin[pulse] = [ $far_hi_low $far_hi_high 1u 1n 1n 2u 10u ]
tran 1n 5u 0 2n
meas tran t_far_hi_on when v(vwin_far_hi)=$half rise=1
meas tran t_far_hi_off when v(vwin_far_hi)=$half fall=1
let delay_far_hi_on_ns = (t_far_hi_on - 1.0005e-6)*1e9
let delay_far_hi_off_ns = (t_far_hi_off - 3.0015e-6)*1e9
echo "delay_far_hi_on_ns = $&delay_far_hi_on_ns"
echo "delay_far_hi_off_ns = $&delay_far_hi_off_ns"
set delay_far_hi_on = "$&delay_far_hi_on_ns"
set delay_far_hi_off = "$&delay_far_hi_off_ns"

* outer low flag
alter @vin[pulse] = [ $far_lo_high $far_lo_low 1u 1n 1n 2u 10u ]
tran 1n 5u 0 2n
meas tran t_far_lo_on when v(vwin_far_lo)=$half rise=1
meas tran t_far_lo_off when v(vwin_far_lo)=$half fall=1
let delay_far_lo_on_ns = (t_far_lo_on - 1.0005e-6)*1e9
let delay_far_lo_off_ns = (t_far_lo_off - 3.0015e-6)*1e9
echo "delay_far_lo_on_ns = $&delay_far_lo_on_ns"
echo "delay_far_lo_off_ns = $&delay_far_lo_off_ns"
let delays = vector(8)
let delays[0] = $delay_hi_on
let delays[1] = $delay_hi_off
let delays[2] = $delay_lo_on
let delays[3] = $delay_lo_off
let delays[4] = $delay_far_hi_on
let delays[5] = $delay_far_hi_off
let delays[6] = delay_far_lo_on_ns
let delays[7] = delay_far_lo_off_ns
let delay_max_ns = vecmax(delays)
echo "delay_max_ns = $&delay_max_ns"

* supply current and flags enabled, vctrl at 0.4 V
alter vin dc = 0.4
op
let idd = i(vidd)*1e6
set idd_low = "$&idd"
echo "vwin_hi_at_low_v = $&v(vwin_hi)"
echo "vwin_lo_at_low_v = $&v(vwin_lo)"
echo "vwin_far_hi_at_low_v = $&v(vwin_far_hi)"
echo "vwin_far_lo_at_low_v = $&v(vwin_far_lo)"

* vctrl at vdd/2
alter vin dc = $half
op
let idd = i(vidd)*1e6
set idd_mid = "$&idd"
echo "vwin_hi_at_mid_v = $&v(vwin_hi)"
echo "vwin_lo_at_mid_v = $&v(vwin_lo)"
echo "vwin_far_hi_at_mid_v = $&v(vwin_far_hi)"
echo "vwin_far_lo_at_mid_v = $&v(vwin_far_lo)"

* vctrl at vdd - 0.4 V
let top = $supply - 0.4
set top = "$&top"
alter vin dc = $top
op
let idd = i(vidd)*1e6
echo "vwin_hi_at_high_v = $&v(vwin_hi)"
echo "vwin_lo_at_high_v = $&v(vwin_lo)"
echo "vwin_far_hi_at_high_v = $&v(vwin_far_hi)"
echo "vwin_far_lo_at_high_v = $&v(vwin_far_lo)"
let currents = vector(3)
let currents[0] = $idd_low
let currents[1] = $idd_mid
let currents[2] = idd
let idd_on_ua = vecmax(currents)
echo "idd_on_ua = $&idd_on_ua"

* input capacitance at vdd/2, enabled
alter vin dc = $half
ac lin 1 1meg 1meg
let cin = -imag(i(vin))/(2*pi*1e6)*1e15
let cin_ff = real(cin)
echo "cin_ff = $&cin_ff"

* disabled, with vctrl low and high so that either flag would be set
alter ven dc = 0
alter vin dc = 0.4
op
let idd = i(vidd)*1e9
set idd_off_low = "$&idd"
echo "vwin_lo_off_v = $&v(vwin_lo)"
echo "vwin_far_lo_off_v = $&v(vwin_far_lo)"
alter vin dc = $top
op
let idd = i(vidd)*1e9
echo "vwin_hi_off_v = $&v(vwin_hi)"
echo "vwin_far_hi_off_v = $&v(vwin_far_hi)"
let leaks = vector(2)
let leaks[0] = $idd_off_low
let leaks[1] = idd
let idd_off_na = vecmax(leaks)
echo "idd_off_na = $&idd_off_na"
.endc
.end
