* bias: beta multiplier and supply-ratioed pump reference
.subckt bias bias_en ibias_cp ibias_vco vdd vss

* enable inverter
xienp en_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xienn en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* beta multiplier, 10 uA a branch
xm1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 pb nb ns vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four times m1
xrs ns vss vss sky130_fd_pr__res_high_po w=1.41 l=29
xm3 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up
* A weak pull-up raises the kick node until the multiplier runs; m1's gate
* then holds it low and the kick device lets go.
xsu1 kick en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ under 1 uA
xsu2 kick nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsu3 pb kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu4 kick en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* disable
xdp pb bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn nb en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* oscillator bias, 50 uA
xmvco ibias_vco pb vdd vdd sky130_fd_pr__pfet_01v8 w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58

* pump reference: a fixed share of vdd across a resistor of R1's width
xrd1 vdd vt vss sky130_fd_pr__res_high_po w=1.41 l=536.4 $ 124 kohm
xrd2 vt dbot vss sky130_fd_pr__res_high_po w=1.41 l=245.3 $ 56.9 kohm, tap at 0.311 vdd
xdivn dbot bias_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ at the foot, so a disabled tap rises and shuts the amplifier's pair
xrref vr vss vss sky130_fd_pr__res_high_po w=1.41 l=120.2 $ same segment as R1
xmvi vr pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmout ibias_cp pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirrors the resistor current
xcpg pg vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, dominant pole of the V to I loop
xpgoff pg bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* error amplifier holding vr at vt
xat at pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA
xa1 ad vr at vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa2 pg vt at vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa3 ad ad vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa4 pg ad vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
cpb pb vss 5f
cnb nb vss 5f
cvr vr vss 5f
cvt vt vss 5f
.ends bias
