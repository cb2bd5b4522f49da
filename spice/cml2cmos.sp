* cml2cmos: tank swing to a rail-to-rail 3.2 GHz clock
.subckt cml2cmos tank_p tank_n clk3g2 vdd vss

* input coupling
* 128 fF against about 10 fF of gate keeps 93 % of the swing and loads the tank lightly
xcap_p tank_p in_p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcap_n tank_n in_n sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* self-biased inverters
xmp_a out_n in_p vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn_a out_n in_p vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmp_b out_p in_n vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn_b out_p in_n vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* about 20 kohm of feedback sets each input at its own trip point, 60 MHz corner with the coupling cap
xres_a in_p out_n vss sky130_fd_pr__res_high_po w=0.35 l=21
xres_b in_n out_p vss sky130_fd_pr__res_high_po w=0.35 l=21

* cross-coupled keepers
* An eighth of the main stage. Larger keepers form a latch that a 0.3 V swing at ss_hot
* cannot flip, and div2 then drops edges. At this size 0.12 V still toggles at every corner.
xmp_kn out_n out_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmn_kn out_n out_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_kp out_p out_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmn_kp out_p out_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer, dummy on the other side for balance
xmp_o clk3g2 out_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn_o clk3g2 out_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp_d dummy out_p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn_d dummy out_p vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire loads
* the tank side takes the MIM bottom plate and the route from the coil
cw_tankp tank_p vss 4f
cw_tankn tank_n vss 4f
cw_inp in_p vss 2f
cw_inn in_n vss 2f
cw_outn out_n vss 2f
cw_outp out_p vss 2f
cw_dummy dummy vss 4f
cw_clk clk3g2 vss 4f
.ends cml2cmos
