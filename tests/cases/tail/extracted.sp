* vco_core as an extraction writes it, with fingers merged, resistors in pieces and coupling capacitors
.subckt vco_core tank_p tank_n vctrl band0 vco_en ibias_vco vdd vss
X0 tank_p tank_n src_p vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.15 m=12 mult=12
X1 src_n tank_p tank_n vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.15 m=12 mult=12
X2 src_p tail_gate vss vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.29 as=4.64 ps=32.58 w=16 l=0.5 m=2 mult=2
X3 vss tail_gate src_p vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=0.5 m=14 mult=14
X4 vss tail_gate src_n vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=0.5 m=14 mult=14
X5 src_n tail_gate vss vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.29 as=4.64 ps=32.58 w=16 l=0.5 m=2 mult=2
X6 src_p src_n sky130_fd_pr__cap_mim_m3_1 l=17.6 w=17.6
X7 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1
X8 pbias ibias_vco vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
X9 ntail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1
X10 ntail ntail vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
X11 ntail vco_en tail_gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X12 tank_p det_p sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X13 tank_n det_n sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X14 det_p net_1_2_3 vss sky130_fd_pr__res_high_po_0p35 l=25
X15 net_1_2_3 vbase vss sky130_fd_pr__res_high_po_0p35 l=25
X16 det_n net_n4_5_6 vss sky130_fd_pr__res_high_po_0p35 l=25
X17 net_n4_5_6 vbase vss sky130_fd_pr__res_high_po_0p35 l=25
X18 vdd det_p vpeak vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
X19 vpeak det_n vdd vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
X20 vdd vtap vrep vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
X21 vset pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
X22 vset vset vbase vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 m=28 mult=28
X23 vbase vset vset vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 m=4 mult=4
X24 vset net_7_8_9 vss sky130_fd_pr__res_high_po_0p35 l=80
X25 net_7_8_9 net_7_8_10 vss sky130_fd_pr__res_high_po_0p35 l=80
X26 net_7_8_10 vtap vss sky130_fd_pr__res_high_po_0p35 l=2
X27 cmp_s pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1
X28 cmp_s cmp_sa vss sky130_fd_pr__res_high_po_0p35 l=8
X29 cmp_sb cmp_s vss sky130_fd_pr__res_high_po_0p35 l=8
X30 load vpeak cmp_sa vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
X31 cmp_sb vrep steal vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
X32 load load vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
X33 steal int vss sky130_fd_pr__res_high_po_0p35 l=4
X34 int vss sky130_fd_pr__cap_mim_m3_1 l=22.4 w=22.4
X35 ntail steal vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=2 mult=2
C0 src_p vss 1.2e-14
C1 src_n vss 1.1e-14
C2 src_p src_n 3.5e-16
C3 src_n tank_p 2.1e-15
C4 vpeak tank_p 4.0e-17
C5 net_7_8_9 vdd 2.0e-16
C6 tail_gate steal 1.5e-17
C7 tank_p tank_n 5.0e-15
.ends vco_core
