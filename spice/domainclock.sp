* domainclock top: every analog block, logic outputs as ports
.subckt domainclock ref_in bias_en vco_en pump_en hold band0 band1 band2 band3 band4 band5
+ div_rst_n out_en track_en clk_out_p clk_out_n ref_clk fb_clk vwin_hi vwin_lo vwin_far_hi vwin_far_lo vctrl vdd vss

* reference path
xref ref_in ref_clk vdd vss ref_rx
xpfd ref_clk fb_clk up up_b dn dn_b vdd vss pfd
xcp up up_b dn dn_b pump_en hold ibias_cp vctrl vdd vss cp
xlpf vctrl vss lpf
xwin vctrl track_en vwin_hi vwin_lo vwin_far_hi vwin_far_lo vdd vss vwin
xbias bias_en ibias_cp ibias_vco vdd vss bias

* oscillator and dividers
xvco tank_p tank_n vctrl band0 band1 band2 band3 band4 band5 vco_en ibias_vco vdd vss vco_core
xcoil tank_p tank_n vdd vss coil
xcml tank_p tank_n clk3g2 vdd vss cml2cmos
xdiv2 clk3g2 clk1g6 vdd vss div2
xdiv16 clk1g6 div_rst_n fb_clk vdd vss div16
xout clk1g6 out_en clk_out_p clk_out_n vdd vss outdrv

* wire loads between blocks, estimated
cw_ref ref_clk vss 10f
cw_fb fb_clk vss 15f
cw_up up vss 5f
cw_upb up_b vss 5f
cw_dn dn vss 5f
cw_dnb dn_b vss 5f
cw_ibcp ibias_cp vss 20f
cw_ibvco ibias_vco vss 20f
cw_clk3g2 clk3g2 vss 8f
cw_clk1g6 clk1g6 vss 15f
cw_vwin_hi vwin_hi vss 10f
cw_vwin_lo vwin_lo vss 10f
cw_vwin_far_hi vwin_far_hi vss 10f
cw_vwin_far_lo vwin_far_lo vss 10f
.ends domainclock
