* core: the drawn core at the two ends of its range, with the coil, the bias block and the real loads
.include $ROOT/spice/coil.sp
.include $ROOT/spice/bias.sp
.include $ROOT/spice/cml2cmos.sp
.include $ROOT/spice/div2.sp

.param vdd=1.8 sel=0 code=0

* supply, bias and control voltage
* sel 0 and 1 are the pump window's ends (0.40 V and vdd - 0.40 V)
vsupply vdd 0 {vdd}
vtune vctrl_src 0 {0.4+sel*(vdd-0.8)}
rtune vctrl_src vctrl 1k
cw_vctrl vctrl 0 1p

* logic inputs through kit buffers, every bit from one level
vband code 0 {code*vdd}
venable enable 0 {vdd}
xbufbias enable 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbuf0 code 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xbuf1 code 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuf2 code 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
xbuf3 code 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_2
xbuf4 code 0 0 vdd vdd band4 sky130_fd_sc_hd__buf_2
xbuf5 code 0 0 vdd vdd band5 sky130_fd_sc_hd__buf_2
xbufen enable 0 0 vdd vdd vco_en sky130_fd_sc_hd__buf_2

* bias block, and the pump's reference diode on ibias_cp
xbias bias_en ibias_cp ibias_vco vdd 0 bias
xcpref ibias_cp ibias_cp cpref_en 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcpref_en cpref_en vdd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* core, coil and the real loads
xdut tank_p tank_n vctrl band0 band1 band2 band3 band4 band5 vco_en ibias_vco vdd 0 vco_core
xcoil tank_p tank_n vdd 0 coil
xcml tank_p tank_n clk3g2 vdd 0 cml2cmos
xdiv2 clk3g2 clk1g6 vdd 0 div2
xload clk1g6 0 0 vdd vdd load_out sky130_fd_sc_hd__inv_2
cw_clk1g6 clk1g6 0 15f
cw_load load_out 0 2f

* start-up kick
ikick tank_n tank_p pulse(0 20m 10p 10p 10p 40p 1)

* Only the range's two ends are run: band 63 at the window's low end gives the lowest
* frequency and band 0 at its high end the highest. The extracted core takes about seven
* times the schematic's CPU a run, so a sweep of all 128 band and window points would
* take about 40 CPU minutes a corner. Each run lasts 100 ns, because the integrating
* amplitude loop takes up to 100 ns to settle from a cold start at ss, -40 C, and the
* frequency is read from the tank's zero crossings over the last 5 ns.
.option noinit

.control
setplot new
set keep = $curplot
let fends = vector(2)*0
let follows = 1
let job = 0
while job < 2
  if job = 0
    alterparam code = 1
    alterparam sel = 0
  else
    alterparam code = 0
    alterparam sel = 1
  end
  reset
  save v(tank_p) v(tank_n) v(clk1g6)
  tran 5p 100n 0 5p
  set run = $curplot
  let vd = v(tank_p) - v(tank_n)
  meas tran tfirst when vd=0 rise=1 from=95n
  meas tran tlast when vd=0 rise=11 from=95n
  meas tran dfirst when v(clk1g6)=0.9 rise=1 from=95n
  meas tran dlast when v(clk1g6)=0.9 rise=5 from=95n
  let ftank = 10/(tlast - tfirst)
  let fdiv = 8/(dlast - dfirst)
  let slip = abs(fdiv/ftank - 1)
  setplot $keep
  let fends[job] = {$run}.ftank
  let slip = {$run}.slip
  if slip > 0.01
    let follows = 0
    echo "core: div2 does not follow the tank in run $&job"
  end
  destroy $run
  let job = job + 1
end

* a run that div2 does not follow leaves the margin unprinted, so the row fails
let fmin_ghz = fends[0]/1e9
let fmax_ghz = fends[1]/1e9
let cover_low = 3120 - fends[0]/1e6
let cover_high = fends[1]/1e6 - 3280
let cover_margin_mhz = cover_low
if cover_high < cover_margin_mhz
  let cover_margin_mhz = cover_high
end
echo "fmin_ghz = $&fmin_ghz"
echo "fmax_ghz = $&fmax_ghz"
if follows = 1
  echo "cover_margin_mhz = $&cover_margin_mhz"
end
.endc

.end
