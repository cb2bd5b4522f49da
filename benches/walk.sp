* walk: oscillator core walked one band across the major carry and an ordinary code

* The walk run holds band c0 until t1, then takes c1, c2 at t2 and c3 at t3. The
* settled runs hold one band throughout, at the same vctrl. The bench's script sets the bands.
.param c0=31 c1=32 c2=31 c3=30
.param t1=30n t2=85n t3=140n edge=100p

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
vcode0 code0 0 pwl(0 {vdd*(c0-2*floor(c0/2))} {t1} {vdd*(c0-2*floor(c0/2))} {t1+edge} {vdd*(c1-2*floor(c1/2))}
+ {t2} {vdd*(c1-2*floor(c1/2))} {t2+edge} {vdd*(c2-2*floor(c2/2))} {t3} {vdd*(c2-2*floor(c2/2))} {t3+edge} {vdd*(c3-2*floor(c3/2))})
vcode1 code1 0 pwl(0 {vdd*(floor(c0/2)-2*floor(c0/4))} {t1} {vdd*(floor(c0/2)-2*floor(c0/4))} {t1+edge} {vdd*(floor(c1/2)-2*floor(c1/4))}
+ {t2} {vdd*(floor(c1/2)-2*floor(c1/4))} {t2+edge} {vdd*(floor(c2/2)-2*floor(c2/4))} {t3} {vdd*(floor(c2/2)-2*floor(c2/4))} {t3+edge} {vdd*(floor(c3/2)-2*floor(c3/4))})
vcode2 code2 0 pwl(0 {vdd*(floor(c0/4)-2*floor(c0/8))} {t1} {vdd*(floor(c0/4)-2*floor(c0/8))} {t1+edge} {vdd*(floor(c1/4)-2*floor(c1/8))}
+ {t2} {vdd*(floor(c1/4)-2*floor(c1/8))} {t2+edge} {vdd*(floor(c2/4)-2*floor(c2/8))} {t3} {vdd*(floor(c2/4)-2*floor(c2/8))} {t3+edge} {vdd*(floor(c3/4)-2*floor(c3/8))})
vcode3 code3 0 pwl(0 {vdd*(floor(c0/8)-2*floor(c0/16))} {t1} {vdd*(floor(c0/8)-2*floor(c0/16))} {t1+edge} {vdd*(floor(c1/8)-2*floor(c1/16))}
+ {t2} {vdd*(floor(c1/8)-2*floor(c1/16))} {t2+edge} {vdd*(floor(c2/8)-2*floor(c2/16))} {t3} {vdd*(floor(c2/8)-2*floor(c2/16))} {t3+edge} {vdd*(floor(c3/8)-2*floor(c3/16))})
vcode4 code4 0 pwl(0 {vdd*(floor(c0/16)-2*floor(c0/32))} {t1} {vdd*(floor(c0/16)-2*floor(c0/32))} {t1+edge} {vdd*(floor(c1/16)-2*floor(c1/32))}
+ {t2} {vdd*(floor(c1/16)-2*floor(c1/32))} {t2+edge} {vdd*(floor(c2/16)-2*floor(c2/32))} {t3} {vdd*(floor(c2/16)-2*floor(c2/32))} {t3+edge} {vdd*(floor(c3/16)-2*floor(c3/32))})
vcode5 code5 0 pwl(0 {vdd*(floor(c0/32)-2*floor(c0/64))} {t1} {vdd*(floor(c0/32)-2*floor(c0/64))} {t1+edge} {vdd*(floor(c1/32)-2*floor(c1/64))}
+ {t2} {vdd*(floor(c1/32)-2*floor(c1/64))} {t2+edge} {vdd*(floor(c2/32)-2*floor(c2/64))} {t3} {vdd*(floor(c2/32)-2*floor(c2/64))} {t3+edge} {vdd*(floor(c3/32)-2*floor(c3/64))})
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
* The bench's script scales the kick to the settled swing and adds the settled state.
.param ik=20m
ikick tank_n tank_p pulse(0 {ik} 10p 10p 10p 40p 1)

.options method=trap klu

.end
