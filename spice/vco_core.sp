* vco_core: NMOS cross-coupled LC core, split tails with source capacitor, 6-bit bank, varactor pair
.subckt vco_core tank_p tank_n vctrl band0 band1 band2 band3 band4 band5 vco_en ibias_vco vdd vss

* cross-coupled pair
* 48 um gives start-up margin at ss_hot in the lowest band, where the coil's Q is near 7.
* There the small C1 limits the loop gain, and 40 um settled at only 0.2 V of swing.
xm_p tank_p tank_n src_p vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=3.48 ps=12.06
xm_n tank_n tank_p src_n vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=3.48 ps=12.06

* split tails and source capacitor
* C1 bounds the pair's negative conductance near omega C1, so the lowest bands at ss_hot run
* close to their start-up margin and the pair's reactance eats part of the varactor's tuning.
* 0.62 pF keeps band 63 above four steps of span there. At 0.84 pF the tail bench's ratio
* reached 0.5 at ff_cold. The tails, C1 and the amplitude control carry tags for
* benches/merge_tails.py, which builds the tail bench's open-loop cores from these lines.
xtail_p src_p tail_gate vss vss sky130_fd_pr__nfet_01v8 w=256 l=0.5 nf=16 ad=37.12 as=41.76 pd=4.64 ps=37.22 $ tag:tail
xtail_n src_n tail_gate vss vss sky130_fd_pr__nfet_01v8 w=256 l=0.5 nf=16 ad=37.12 as=41.76 pd=4.64 ps=37.22 $ tag:tail
xc1 src_p src_n sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6 $ tag:c1

* bias mirrors and enable
* ibias_vco comes from the bias block and moves from 34 to 83 uA over the
* crossings. It only sets the range of the tail current (2.5 ibias into the tail
* diode, 32 times that in each tail), never the swing.
xdiode_in ibias_vco ibias_vco vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_n pbias ibias_vco vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_pd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_pt ntail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdiode ntail ntail vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpass ntail vco_en tail_gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff tail_gate enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_p enable_b vco_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n enable_b vco_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* The tail gates' own 2 pF set the loop's main pole, about 12 ns to settle from afar.
xcgate tail_gate vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* amplitude control
* Source followers on the divided tank swing hold vpeak near the peak, and a replica
* follower on vset gives the same level less the same gate-source voltage. The set
* point is therefore a fraction of vdd from a res_high_po ladder and follows neither
* the bias current nor the threshold. A pmos pair compares the two and steals current
* from the tail diode through a 3:1 mirror, so it can take all of 2.5 ibias.
* The ladder holds about 0.6 V single-ended at tt. Below about 0.55 V the merged-tail
* reference core sits on its own peak of frequency against current, and the tail
* bench's ratio spread to 1.0 over the mismatch seeds.
xcd_p tank_p det_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ tag:aac
xcd_n tank_n det_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ tag:aac
xcs_p det_p vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ tag:aac
xcs_n det_n vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ tag:aac
xrd_p det_p vbase vss sky130_fd_pr__res_high_po w=0.35 l=50 $ tag:aac
xrd_n det_n vbase vss sky130_fd_pr__res_high_po w=0.35 l=50 $ tag:aac
xpeak_p vdd det_p vpeak vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tag:aac
xpeak_n vdd det_n vpeak vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tag:aac
xpeak_sink vpeak ibias_vco vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tag:aac
xcpeak vpeak vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ tag:aac
xreplica vdd vset vrep vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tag:aac
xreplica_sink vrep ibias_vco vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tag:aac
xcrep vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ tag:aac
xrset_t vdd vset vss sky130_fd_pr__res_high_po w=0.35 l=79 $ tag:aac
xrset_m vset vbase vss sky130_fd_pr__res_high_po w=0.35 l=46 $ tag:aac
xrset_b vbase vss vss sky130_fd_pr__res_high_po w=0.35 l=90 $ tag:aac
xcset vset vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ tag:aac
xcbase vbase vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ tag:aac
xcmp_tail cmp_s pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tag:aac
xcmp_a vss vpeak cmp_s vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tag:aac
xcmp_b steal vrep cmp_s vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tag:aac
xsteal_d steal steal vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tag:aac
xsteal ntail steal vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tag:aac

* bank and varactor references
* vmid holds off-state bank drains near vdd/2, so an off switch sees about 1.5 V gate to drain.
* vlow lifts on-state drains by 0.15 V, which keeps the on switch's gate-source peak under 1.95 V
* at ff_cold, where the tank's common-mode ripple pulls the drains below ground.
xrmid_t vdd vmid vss sky130_fd_pr__res_high_po w=0.35 l=60
xrmid_b vmid vlow vss sky130_fd_pr__res_high_po w=0.35 l=50
xrlow vlow vss vss sky130_fd_pr__res_high_po w=0.35 l=10
xcmid vmid vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* The varactor bias is two stacked subthreshold diodes fed from vdd. It tracks the
* varactor's process shift and falls by about 1.4 mV/C, which adds 11 to 13 MHz of drift
* for the band walk to follow. A flat bias (divider and one diode) and one falling 0.8 mV/C
* gave the same span but raised the tail ratio at tt from 0.19 to 0.28 and 0.27.
xrvar vdd vvar vss sky130_fd_pr__res_high_po w=0.35 l=300
xnvar_t vvar vvar vvar_mid vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnvar_b vvar_mid vvar_mid vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcvar vvar vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Each bit is a differential unit of MIM, switch and MIM. The drive inverter runs between
* vlow and vmid, and sets the switch's drains through res_high_po. Switch widths scale with
* the bit for a switched-branch Q near 60. Bits 3 to 5 are 3 to 5 % above binary area,
* because the MIM's perimeter term favours the small bits and left the major carry's
* step at a quarter of the others.
* bank bit 0
xcb0_p tank_p bank0_p sky130_fd_pr__cap_mim_m3_1 w=2.84 l=2.84
xcb0_n tank_n bank0_n sky130_fd_pr__cap_mim_m3_1 w=2.84 l=2.84
xsw0 bank0_p gate0 bank0_n vss sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
xrb0_p bank0_p drive0 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrb0_n bank0_n drive0 vss sky130_fd_pr__res_high_po w=0.35 l=60
xdp0 drive0 gate0 vmid vmid sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn0 drive0 gate0 vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bank bit 1
xcb1_p tank_p bank1_p sky130_fd_pr__cap_mim_m3_1 w=4.02 l=4.02
xcb1_n tank_n bank1_n sky130_fd_pr__cap_mim_m3_1 w=4.02 l=4.02
xsw1 bank1_p gate1 bank1_n vss sky130_fd_pr__nfet_01v8 w=7.6 l=0.15 nf=2 ad=1.102 as=2.204 pd=0.58 ps=8.76
xrb1_p bank1_p drive1 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrb1_n bank1_n drive1 vss sky130_fd_pr__res_high_po w=0.35 l=60
xdp1 drive1 gate1 vmid vmid sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn1 drive1 gate1 vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bank bit 2
xcb2_p tank_p bank2_p sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
xcb2_n tank_n bank2_n sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
xsw2 bank2_p gate2 bank2_n vss sky130_fd_pr__nfet_01v8 w=15.2 l=0.15 nf=4 ad=2.204 as=3.306 pd=1.16 ps=9.34
xrb2_p bank2_p drive2 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrb2_n bank2_n drive2 vss sky130_fd_pr__res_high_po w=0.35 l=60
xdp2 drive2 gate2 vmid vmid sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn2 drive2 gate2 vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bank bit 3
xcb3_p tank_p bank3_p sky130_fd_pr__cap_mim_m3_1 w=8.15 l=8.15
xcb3_n tank_n bank3_n sky130_fd_pr__cap_mim_m3_1 w=8.15 l=8.15
xsw3 bank3_p gate3 bank3_n vss sky130_fd_pr__nfet_01v8 w=30.4 l=0.15 nf=8 ad=4.408 as=5.51 pd=2.32 ps=10.5
xrb3_p bank3_p drive3 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrb3_n bank3_n drive3 vss sky130_fd_pr__res_high_po w=0.35 l=60
xdp3 drive3 gate3 vmid vmid sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn3 drive3 gate3 vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bank bit 4
xcb4_p tank_p bank4_p sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6
xcb4_n tank_n bank4_n sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6
xsw4 bank4_p gate4 bank4_n vss sky130_fd_pr__nfet_01v8 w=60.8 l=0.15 nf=16 ad=8.816 as=9.918 pd=4.64 ps=12.82
xrb4_p bank4_p drive4 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrb4_n bank4_n drive4 vss sky130_fd_pr__res_high_po w=0.35 l=60
xdp4 drive4 gate4 vmid vmid sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn4 drive4 gate4 vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bank bit 5
xcb5_p tank_p bank5_p sky130_fd_pr__cap_mim_m3_1 w=16.48 l=16.48
xcb5_n tank_n bank5_n sky130_fd_pr__cap_mim_m3_1 w=16.48 l=16.48
xsw5 bank5_p gate5 bank5_n vss sky130_fd_pr__nfet_01v8 w=121.6 l=0.15 nf=32 ad=17.632 as=18.734 pd=9.28 ps=17.46
xrb5_p bank5_p drive5 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrb5_n bank5_n drive5 vss sky130_fd_pr__res_high_po w=0.35 l=60
xdp5 drive5 gate5 vmid vmid sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn5 drive5 gate5 vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* band-line drivers
* Two inverters a bit carry the ports band0..5 to the switch gates gate0..5. A walk across
* the major carry moves bit 5 against the other five, so all six lines must arrive together,
* rising or falling. The input stages are equal and every middle node carries the same gate
* width (dummy gates fill up the smaller bits), so the logic's buffers and the first stages
* see equal loads. Each output stage is sized to its own line: switch gate, drain-bias
* inverter and wire. The widths were trimmed on the idle core at tt and then on the running
* core at all three corners, with each walk starting from settled bank drains. The output stages
* must be rescaled whenever the switch widths change.

* input stages, equal in every bit
xbip0 band_b0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xbin0 band_b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 11 um of gate on each logic buffer
xbip1 band_b1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xbin1 band_b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbip2 band_b2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xbin2 band_b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbip3 band_b3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xbin3 band_b3 band3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbip4 band_b4 band4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xbin4 band_b4 band4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbip5 band_b5 band5 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xbin5 band_b5 band5 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* output stages
* P to N near 3, because a switch turning off holds its channel charge and a switch turning on does not
xbop0 gate0 band_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.27 l=0.15 ad=0.6583 as=0.6583 pd=5.12 ps=5.12
xbon0 gate0 band_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.86 l=0.15 ad=0.2494 as=0.2494 pd=2.3 ps=2.3 $ drives 3.5 um of switch, the drain-bias inverter and wire
xbop1 gate1 band_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.24 l=0.15 ad=0.9396 as=0.9396 pd=7.06 ps=7.06
xbon1 gate1 band_b1 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xbop2 gate2 band_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.93 l=0.15 nf=2 ad=0.7148 as=1.43 pd=0.58 ps=6.09
xbon2 gate2 band_b2 vss vss sky130_fd_pr__nfet_01v8 w=1.92 l=0.15 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xbop3 gate3 band_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=9.15 l=0.15 nf=4 ad=1.327 as=1.99 pd=1.16 ps=6.315
xbon3 gate3 band_b3 vss vss sky130_fd_pr__nfet_01v8 w=3.41 l=0.15 ad=0.9889 as=0.9889 pd=7.4 ps=7.4
xbop4 gate4 band_b4 vdd vdd sky130_fd_pr__pfet_01v8 w=17.49 l=0.15 nf=4 ad=2.536 as=3.804 pd=1.16 ps=10.48
xbon4 gate4 band_b4 vss vss sky130_fd_pr__nfet_01v8 w=6.53 l=0.15 nf=2 ad=0.9468 as=1.894 pd=0.58 ps=7.69
xbop5 gate5 band_b5 vdd vdd sky130_fd_pr__pfet_01v8 w=31.69 l=0.15 nf=8 ad=4.595 as=5.744 pd=2.32 ps=10.82
xbon5 gate5 band_b5 vss vss sky130_fd_pr__nfet_01v8 w=12.56 l=0.15 nf=4 ad=1.821 as=2.732 pd=1.16 ps=8.02 $ drives the 112 um switch

* dummy gates, up to bit 5's output stage
xbdp0 vdd band_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=29.42 l=0.15 nf=8 ad=4.266 as=5.332 pd=2.32 ps=10.26
xbdn0 vss band_b0 vss vss sky130_fd_pr__nfet_01v8 w=11.7 l=0.15 nf=4 ad=1.696 as=2.545 pd=1.16 ps=7.59
xbdp1 vdd band_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=28.45 l=0.15 nf=8 ad=4.125 as=5.157 pd=2.32 ps=10.01
xbdn1 vss band_b1 vss vss sky130_fd_pr__nfet_01v8 w=11.31 l=0.15 nf=4 ad=1.64 as=2.46 pd=1.16 ps=7.395
xbdp2 vdd band_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=26.76 l=0.15 nf=6 ad=3.88 as=5.174 pd=1.74 ps=11.24
xbdn2 vss band_b2 vss vss sky130_fd_pr__nfet_01v8 w=10.64 l=0.15 nf=4 ad=1.543 as=2.314 pd=1.16 ps=7.06
xbdp3 vdd band_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=22.54 l=0.15 nf=6 ad=3.268 as=4.358 pd=1.74 ps=9.833
xbdn3 vss band_b3 vss vss sky130_fd_pr__nfet_01v8 w=9.15 l=0.15 nf=4 ad=1.327 as=1.99 pd=1.16 ps=6.315
xbdp4 vdd band_b4 vdd vdd sky130_fd_pr__pfet_01v8 w=14.2 l=0.15 nf=4 ad=2.059 as=3.088 pd=1.16 ps=8.84
xbdn4 vss band_b4 vss vss sky130_fd_pr__nfet_01v8 w=6.03 l=0.15 nf=2 ad=0.8743 as=1.749 pd=0.58 ps=7.19

* varactor pair
* Gates are AC-coupled to the tank and biased from vvar, and the wells follow vctrl through
* the well filter. 10 kohm bias resistors settle the gate level within a few ns and cost
* about 1 % of the tank's Q. The size keeps four steps of span in the lowest bands at ss_hot.
xcc_p tank_p var_p sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcc_n tank_n var_n sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xvar_p1 var_p vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_p2 var_p vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_p3 var_p vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_p4 var_p vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_p5 var_p vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_p6 var_p vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_p7 var_p vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_p8 var_p vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_p9 var_p vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_p10 var_p vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_p11 var_p vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_p12 var_p vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_p13 var_p vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_p14 var_p vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_p15 var_p vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_p16 var_p vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_p17 var_p vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_p18 var_p vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_p19 var_p vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_p20 var_p vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_p21 var_p vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_p22 var_p vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_p23 var_p vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_p24 var_p vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_p25 var_p vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_p26 var_p vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_p27 var_p vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_p28 var_p vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_n1 var_n vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_n2 var_n vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_n3 var_n vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_n4 var_n vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_n5 var_n vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_n6 var_n vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_n7 var_n vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_n8 var_n vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_n9 var_n vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_n10 var_n vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_n11 var_n vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_n12 var_n vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_n13 var_n vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_n14 var_n vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_n15 var_n vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_n16 var_n vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_n17 var_n vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_n18 var_n vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_n19 var_n vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_n20 var_n vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_n21 var_n vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_n22 var_n vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_n23 var_n vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_n24 var_n vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_n25 var_n vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_n26 var_n vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_n27 var_n vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xvar_n28 var_n vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
xrv_p var_p vvar vss sky130_fd_pr__res_high_po w=0.35 l=10.8
xrv_n var_n vvar vss sky130_fd_pr__res_high_po w=0.35 l=10.8

* well filter
* The wells carry the tank's 6.4 GHz common-mode ripple, which 0.5 pF holds down and the
* resistor keeps off the loop filter. With the wells' own 0.2 to 0.5 pF, 10 kohm put the
* pole near 15 MHz and cost 4 to 6 degrees of phase margin, so it is now about 4 kohm.
xrwell vctrl vwell vss sky130_fd_pr__res_high_po w=0.35 l=3.8 $ tag:vctrl_rc
xcwell vwell vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ tag:vctrl_rc

* fixed tank capacitance
* sets band 0 near 3.46 GHz at mid-window at tt
xcfix0 tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=20 l=21.0

.ends vco_core
