* walk: oscillator core walked one band across the major carry and an ordinary code

* band 31 until t1, then 32, 31 at t2 and 30 at t3
.param t1=50n t2=200n t3=350n tstop=420n edge=100p

* supply, bias and control voltage
vsupply vdd 0 {vdd}
venable enable 0 {vdd}
xbuf_bias enable 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbuf_vco enable 0 0 vdd vdd vco_en sky130_fd_sc_hd__buf_2
xbias bias_en ibias_cp ibias_vco vdd 0 bias
xref_cp ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_ibias_cp ibias_cp 0 20f
cw_ibias_vco ibias_vco 0 20f
vtune vctrl_src 0 {vdd/2}
rtune vctrl_src vctrl 1k
cw_vctrl vctrl 0 1p

* band code from the logic, through kit buffers
vcode0 code0 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} 0)
vcode1 code1 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd})
vcode2 code2 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd})
vcode3 code3 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd})
vcode4 code4 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd})
vcode5 code5 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0)
xbuf0 code0 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xbuf1 code1 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuf2 code2 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
xbuf3 code3 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_2
xbuf4 code4 0 0 vdd vdd band4 sky130_fd_sc_hd__buf_2
xbuf5 code5 0 0 vdd vdd band5 sky130_fd_sc_hd__buf_2

* oscillator, coil and the real loads
xdut tank_p tank_n vctrl band0 band1 band2 band3 band4 band5 vco_en ibias_vco vdd 0 vco_core
xcoil tank_p tank_n vdd 0 coil
xcml tank_p tank_n clk3g2 vdd 0 cml2cmos
xdiv2 clk3g2 clk1g6 vdd 0 div2

* div16 and outdrv inputs, estimated as in the oscillator bench
xload clk1g6 0 0 vdd vdd load_out sky130_fd_sc_hd__inv_2
cw_clk1g6 clk1g6 0 15f
cw_load load_out 0 2f

* start-up kick
ikick tank_n tank_p pulse(0 20m 10p 10p 10p 40p 1)

.options method=trap
.tran 5p {tstop} 0 5p
.control
save v(clk1g6) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5)
save v(xdut.gate0) v(xdut.gate1) v(xdut.gate2) v(xdut.gate3) v(xdut.gate4) v(xdut.gate5)
run
set wr_singlescale
set wr_vecnames
set wr_precision=12
wrdata walk.dat v(clk1g6) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5) v(xdut.gate0) v(xdut.gate1) v(xdut.gate2) v(xdut.gate3) v(xdut.gate4) v(xdut.gate5)
.endc

.end
