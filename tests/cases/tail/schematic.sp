* vco_core as the schematic writes it, cut down to what the tail bench looks for
.subckt vco_core tank_p tank_n vctrl band0 vco_en ibias_vco vdd vss
xm_p tank_p tank_n src_p vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12
xm_n tank_n tank_p src_n vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12
xtail_p src_p tail_gate vss vss sky130_fd_pr__nfet_01v8 w=256 l=0.5 nf=16 $ tag:tail
xtail_n src_n tail_gate vss vss sky130_fd_pr__nfet_01v8
+ w=256 l=0.5 nf=16 $ tag:tail
xc1 src_p src_n sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6 $ tag:c1
xmirror_pd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1
xmirror_n pbias ibias_vco vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xmirror_pt ntail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1
xdiode ntail ntail vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
xpass ntail vco_en tail_gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
* amplitude control
xcd_p tank_p det_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ tag:aac
xcd_n tank_n det_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ tag:aac
xrd_p det_p vbase vss sky130_fd_pr__res_high_po w=0.35 l=50 $ tag:aac
xrd_n det_n vbase vss sky130_fd_pr__res_high_po w=0.35 l=50 $ tag:aac
xpeak_p vdd det_p vpeak vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 $ tag:aac
xpeak_n vdd det_n vpeak vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 $ tag:aac
xreplica vdd vtap vrep vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 $ tag:aac
xref_src vset pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 $ tag:aac
xref vset vset vbase vss sky130_fd_pr__nfet_01v8 w=512 l=0.5 nf=32 $ tag:aac
xrtap vset vtap vss sky130_fd_pr__res_high_po w=0.35 l=162 $ tag:aac
xcmp_tail cmp_s pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 $ tag:aac
xrcmp_a cmp_s cmp_sa vss sky130_fd_pr__res_high_po w=0.35 l=8 $ tag:aac
xrcmp_b cmp_s cmp_sb vss sky130_fd_pr__res_high_po w=0.35 l=8 $ tag:aac
xcmp_a load vpeak cmp_sa vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 $ tag:aac
xcmp_b steal vrep cmp_sb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 $ tag:aac
xload_d load load vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 $ tag:aac
xrint steal int vss sky130_fd_pr__res_high_po w=0.35 l=4 $ tag:aac
xcint int vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ tag:aac
xsteal ntail steal vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 $ tag:aac
* wire loads
cw_src_p src_p vss 10f
cw_src_n src_n vss 10f
cw_vpeak vpeak vss 3f $ tag:aac
.ends vco_core
