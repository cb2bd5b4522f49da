* powerup: the core and its bias block from enable, set point and held swing against the first band count

.param vdd=1.8

* supply, bias and control voltage
* START holds vctrl at mid-supply and sets band 32, which the first trial counts
vsupply vdd 0 {vdd}
vtune vctrl_src 0 {vdd/2}
rtune vctrl_src vctrl 1k
cw_vctrl vctrl 0 1p

* logic inputs through kit buffers
* bias_en and vco_en rise on the same ref_clk edge, at 20 ns
vband5 code5 0 {vdd}
venable enable 0 pwl(0 0 20n 0 20.1n {vdd})
xbufbias enable 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbuf0 0 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xbuf1 0 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuf2 0 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
xbuf3 0 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_2
xbuf4 0 0 0 vdd vdd band4 sky130_fd_sc_hd__buf_2
xbuf5 code5 0 0 vdd vdd band5 sky130_fd_sc_hd__buf_2
xbufen enable 0 0 vdd vdd vco_en sky130_fd_sc_hd__buf_2

* bias block, and the pump's reference diode on ibias_cp
xbias bias_en ibias_cp ibias_out vdd 0 bias
vibias ibias_out ibias_vco 0
xcpref ibias_cp ibias_cp cpref_en 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcpref_en cpref_en vdd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* oscillator, coil and the real loads
xdut tank_p tank_n vctrl band0 band1 band2 band3 band4 band5 vco_en ibias_vco vdd 0 vco_core
xcoil tank_p tank_n vdd 0 coil
xcml tank_p tank_n clk3g2 vdd 0 cml2cmos
xdiv2 clk3g2 clk1g6 vdd 0 div2
xload clk1g6 0 0 vdd vdd load_out sky130_fd_sc_hd__inv_2
cw_clk1g6 clk1g6 0 15f
cw_load load_out 0 2f

* start-up noise
* A symmetric tank never leaves its balance point in a simulation, so 0.4 fC kicks every
* 20 ns stand in for the noise that starts it. One kick moves the held swing by under 0.1 %.
ikick tank_n tank_p pulse(0 10u 30n 10p 10p 40p 20n)

.control
save v(tank_p) v(tank_n) v(xdut.vtap) v(xdut.vset) v(xdut.vbase) v(xdut.int) i(vibias)
tran 5p 4u 0 5p

* set point and swing in 5 ns windows from enable
* Each is judged against its mean over the last 50 ns, and it settles at the end of the
* last window that lies more than 1 % away.
let enable = 20n
let width = 5n
let finish = time[length(time)-1]
let nwin = floor((finish - enable)/width)
let tap = vector(nwin)*0
let swing = vector(nwin)*0
let vd = v(tank_p) - v(tank_n)
let k = 0
while k < nwin
  let from = enable + k*width
  let to = from + width
  meas tran tapnow avg v(xdut.vtap) from=$&from to=$&to
  meas tran vdnow pp vd from=$&from to=$&to
  let tap[k] = tapnow
  let swing[k] = vdnow/4
  let k = k + 1
end
let tail = 10
let tap_final = mean(tap[nwin-tail,nwin-1])
let swing_final = mean(swing[nwin-tail,nwin-1])
let tap_settle = 0
let swing_settle = 0
let k = 0
while k < nwin
  if abs(tap[k] - tap_final) > 0.01*tap_final
    let tap_settle = (k + 1)*width
  end
  if abs(swing[k] - swing_final) > 0.01*swing_final
    let swing_settle = (k + 1)*width
  end
  let k = k + 1
end
let late = finish - 50n
meas tran ibias_end avg i(vibias) from=$&late to=$&finish
meas tran vset_end avg v(xdut.vset) from=$&late to=$&finish
meas tran vbase_end avg v(xdut.vbase) from=$&late to=$&finish

* a run that never oscillated, or still moves over its last 50 ns, gives no figure
let tap_spread = (vecmax(tap[nwin-tail,nwin-1]) - vecmin(tap[nwin-tail,nwin-1]))/tap_final
let swing_spread = (vecmax(swing[nwin-tail,nwin-1]) - vecmin(swing[nwin-tail,nwin-1]))/swing_final
if swing_final < 0.2
  echo "powerup: the tank holds only $&swing_final V at the end of the run"
  quit 1
end
if tap_spread > 2m
  echo "powerup: vtap still moves by $&tap_spread over the last 50 ns"
  quit 1
end
if swing_spread > 2m
  echo "powerup: the swing still moves by $&swing_spread over the last 50 ns"
  quit 1
end
let vtap_final_v = tap_final
let swing_final_v = swing_final
let vtap_settle_us = tap_settle/1u
let swing_settle_us = swing_settle/1u
let run_us = (finish - enable)/1u
let ibias_vco_ua = ibias_end*1e6
let vset_v = vset_end
let vbase_v = vbase_end
print vtap_final_v swing_final_v vtap_settle_us swing_settle_us run_us ibias_vco_ua vset_v vbase_v
print tap_spread swing_spread
let window_us = (vector(nwin) + 1)*width/1u
setscale window_us
wrdata powerup_windows.txt tap swing
.endc
.end
