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
* reached 0.5 at ff_cold. The tails, C1 and the amplitude control carry tags, against which
* the tests check the tail bench's search for them by net.
xtail_p src_p tail_gate vss vss sky130_fd_pr__nfet_01v8 w=256 l=0.5 nf=16 ad=37.12 as=41.76 pd=4.64 ps=37.22 $ tag:tail
xtail_n src_n tail_gate vss vss sky130_fd_pr__nfet_01v8 w=256 l=0.5 nf=16 ad=37.12 as=41.76 pd=4.64 ps=37.22 $ tag:tail
xc1 src_p src_n sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6 $ tag:c1

* bias mirrors and enable
* ibias_vco comes from the bias block and moves from 31 to 93 uA over the
* crossings. It only sets the range of the tail current (2.5 ibias into the tail
* diode, 32 times that in each tail), never the swing. The range is sized at the
* least current (ss, 1.71 V, -40 C, passives high).
xdiode_in ibias_vco ibias_vco vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_n pbias ibias_vco vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_pd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_pt ntail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdiode ntail ntail vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpass ntail vco_en tail_gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff tail_gate enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_p enable_b vco_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n enable_b vco_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* The tail gates' own 2 pF behind the tail diode are the amplitude loop's second pole, 2 to 3 ns.
xcgate tail_gate vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* amplitude control
* The loop integrates the difference between the detected peak and a set point, so the swing
* has no static error that follows ibias_vco. The set point is a share of one nfet Vgs that
* falls with temperature and fast process, because the split core needs less swing hot and
* fast and the merged reference core needs more cold and slow for the tail ratio to hold.
* The held swing in the tail bench goes from 0.59 V at ss, -40 C to 0.53 V at ff, 125 C.
* The ladder only places vbase, the detector's DC level, and the swing does not depend on it.

* capacitive divider
xcd_p tank_p det_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ tag:aac
xcd_n tank_n det_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ tag:aac
xcs_p det_p vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ tag:aac
xcs_n det_n vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ tag:aac
xrd_p det_p vbase vss sky130_fd_pr__res_high_po w=0.35 l=50 $ tag:aac
xrd_n det_n vbase vss sky130_fd_pr__res_high_po w=0.35 l=50 $ tag:aac

* peak detector and replica
* Wide followers at ibias/8 stay near weak inversion, so the peak's extra Vgs over the replica
* is a few tens of mV and does not grow with the overdrive at hot, low-resistance corners.
xpeak_p vdd det_p vpeak vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tag:aac
xpeak_n vdd det_n vpeak vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tag:aac
xpeak_sink vpeak ibias_vco vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tag:aac
xcpeak vpeak vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ tag:aac
xreplica vdd vtap vrep vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tag:aac
xreplica_sink vrep ibias_vco vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tag:aac
xcrep vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ tag:aac

* set point
* The diode runs in weak inversion, so its Vgs falls about 28 % from ss, -40 C to ff, 125 C.
* At ss, -40 C the ladder draws most of the feed, which steepens the fall. The feed is near
* 1 uA, and vtap and the held swing came within 1 % of their final values 0.75 us after
* bias_en at ss, 1.71 V, -40 C with high passives, 0.66 us at ff, 1.71 V, -40 C with high
* passives and 0.42 us at tt (power-up bench, schematic), well before the first band count
* at 2.1 us.
xref_src vset pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ibias/32 nominally, so the diode stays in weak inversion $ tag:aac
xref vset vset vbase vss sky130_fd_pr__nfet_01v8 w=512 l=0.5 nf=32 ad=74.24 as=78.88 pd=9.28 ps=41.86 $ wide for weak inversion, where Vgs falls with temperature $ tag:aac
xrtap_t vset vtap vss sky130_fd_pr__res_high_po w=0.35 l=162 $ tap at 0.73 of the diode's Vgs $ tag:aac
xrtap_b vtap vbase vss sky130_fd_pr__res_high_po w=0.35 l=438 $ 1700 squares in all, drawing most of the feed at ss, -40 C $ tag:aac
xrbase_t vdd vbase vss sky130_fd_pr__res_high_po w=0.35 l=39 $ tag:aac
xrbase_b vbase vss vss sky130_fd_pr__res_high_po w=0.35 l=15 $ tag:aac
xcset vtap vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ tag:aac
xcbase vbase vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ tag:aac

* integrator
* The 7.4 kohm source resistors set the pair's gm near 60 uS and the 3.7 kohm in series with
* 1 pF adds a zero near 4 ns. The loop gain moves about 2.5 times with ibias_vco, and this pair
* of values settles in about 25 ns without ringing at ff_cold, where the gain is highest.
xcmp_tail cmp_s pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tag:aac
xrcmp_a cmp_s cmp_sa vss sky130_fd_pr__res_high_po w=0.35 l=8 $ tag:aac
xrcmp_b cmp_s cmp_sb vss sky130_fd_pr__res_high_po w=0.35 l=8 $ tag:aac
xcmp_a load vpeak cmp_sa vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tag:aac
xcmp_b steal vrep cmp_sb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tag:aac
xload_d load load vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tag:aac
xload_o steal load vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tag:aac
xrint steal int vss sky130_fd_pr__res_high_po w=0.35 l=4 $ tag:aac
xcint int vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ tag:aac

* steal from the tail diode
* While vco_en is low the integrator is held at vdd, so the core starts with the tails off and
* the swing rises to the set point from below instead of overshooting from the full range.
xstart steal vco_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tag:aac
xsteal ntail steal vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tag:aac

* bank references
* von holds on-state bank drains near 0.6 V and voff off-state drains near 0.39 V. A
* switch's gate edge moves its drains by about their difference, up as it closes and down
* as it opens, so the feedthrough itself carries them from one rail to the other and a walk
* draws little charge. Each rail is a follower on its own ladder tap, less the Vgs of a
* replica at the follower's current density and source level.
xbank_ref bank_bias bank_bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 uA, mirrored to 16 and 32 uA
xrbank_ref bank_bias vss vss sky130_fd_pr__res_high_po w=0.35 l=80

* voff, flipped voltage follower
* voff is high enough that an off switch's troughs stay within about 0.13 V of ground
* at the largest swing (ff_cold), so an off switch does not conduct.
xroff_t vdd off_gate vss sky130_fd_pr__res_high_po w=0.35 l=97
xoff_rep off_gate off_gate off_tap vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of the follower at a quarter of its current
xroff_b off_tap vss vss sky130_fd_pr__res_high_po w=0.35 l=66
xcoff_gate off_gate vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xoff_src off_fb bank_bias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74 $ 32 uA
xoff_follow off_fb off_gate voff vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff_sink voff off_fb vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=1.74 ps=11.16 $ sinks a few mA at a carry
xcoff voff vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF, carries the first nanosecond of a walk

* von, super source follower
* The on switches' gate-source peak is 1.89 V less von, well under 1.95 V at ff_cold.
xron_t vdd on_gate vss sky130_fd_pr__res_high_po w=0.35 l=54
xon_rep on_gate on_gate on_tap vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the follower at half its current
xron_b on_tap vss vss sky130_fd_pr__res_high_po w=0.35 l=80
xcon_gate on_gate vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xon_src on_fb bank_bias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ 16 uA
xon_follow on_fb on_gate von vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ wide, to pull on_fb down fast
xon_drive von on_fb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74 $ sources the closing drains' charge
xron_load von vss vss sky130_fd_pr__res_high_po w=0.35 l=14 $ about 45 uA, so von can also sink
xcon von vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF, as voff

* varactor reference
* The varactor bias is two stacked subthreshold diodes fed from vdd. It tracks the
* varactor's process shift and falls by about 1.4 mV/C, which adds 11 to 13 MHz of drift
* for the band walk to follow. A flat bias (divider and one diode) and one falling 0.8 mV/C
* gave the same span but raised the tail ratio at tt from 0.19 to 0.28 and 0.27.
xrvar vdd vvar vss sky130_fd_pr__res_high_po w=0.35 l=300
xnvar_t vvar vvar vvar_mid vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnvar_b vvar_mid vvar_mid vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcvar vvar vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Each bit is a differential unit of MIM, switch and MIM. Switch widths scale with the bit
* for a switched-branch Q near 60. Bits 3 to 5 are 3 to 5 % above binary area, because the
* MIM's perimeter term favours the small bits and left the major carry's step at a quarter
* of the others. A pull device on each drain, gated with the switch, takes the drains to von
* within an output period, so a closing switch is never left half on. Two nmos move the
* bias resistors' far end with the bit (von when on, voff when off), so the resistors carry
* no current in either state. A pmos cannot be used for voff, which is below its threshold.
* The bias resistors of bits 3 to 5 are scaled down with the bit, so that every bit's drains
* settle in about 4 ns after a walk. An off resistor costs Q only while its bit is off,
* which is in the high bands where the coil's Q is highest.
* bank bit 0
xcb0_p tank_p bank0_p sky130_fd_pr__cap_mim_m3_1 w=2.84 l=2.84
xcb0_n tank_n bank0_n sky130_fd_pr__cap_mim_m3_1 w=2.84 l=2.84
xsw0 bank0_p gate0 bank0_n vss sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
xpd0_p bank0_p gate0 von vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum device, a tenth of the switch
xpd0_n bank0_n gate0 von vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb0_p bank0_p drive0 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrb0_n bank0_n drive0 vss sky130_fd_pr__res_high_po w=0.35 l=60
xdu0 drive0 band_b0 voff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn0 drive0 gate0 von vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bank bit 1
xcb1_p tank_p bank1_p sky130_fd_pr__cap_mim_m3_1 w=4.02 l=4.02
xcb1_n tank_n bank1_n sky130_fd_pr__cap_mim_m3_1 w=4.02 l=4.02
xsw1 bank1_p gate1 bank1_n vss sky130_fd_pr__nfet_01v8 w=7.6 l=0.15 nf=2 ad=1.102 as=2.204 pd=0.58 ps=8.76
xpd1_p bank1_p gate1 von vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd1_n bank1_n gate1 von vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb1_p bank1_p drive1 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrb1_n bank1_n drive1 vss sky130_fd_pr__res_high_po w=0.35 l=60
xdu1 drive1 band_b1 voff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn1 drive1 gate1 von vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bank bit 2
xcb2_p tank_p bank2_p sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
xcb2_n tank_n bank2_n sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
xsw2 bank2_p gate2 bank2_n vss sky130_fd_pr__nfet_01v8 w=15.2 l=0.15 nf=4 ad=2.204 as=3.306 pd=1.16 ps=9.34
xpd2_p bank2_p gate2 von vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xpd2_n bank2_n gate2 von vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xrb2_p bank2_p drive2 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrb2_n bank2_n drive2 vss sky130_fd_pr__res_high_po w=0.35 l=60
xdu2 drive2 band_b2 voff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn2 drive2 gate2 von vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bank bit 3
xcb3_p tank_p bank3_p sky130_fd_pr__cap_mim_m3_1 w=8.15 l=8.15
xcb3_n tank_n bank3_n sky130_fd_pr__cap_mim_m3_1 w=8.15 l=8.15
xsw3 bank3_p gate3 bank3_n vss sky130_fd_pr__nfet_01v8 w=30.4 l=0.15 nf=8 ad=4.408 as=5.51 pd=2.32 ps=10.5
xpd3_p bank3_p gate3 von vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpd3_n bank3_n gate3 von vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrb3_p bank3_p drive3 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrb3_n bank3_n drive3 vss sky130_fd_pr__res_high_po w=0.35 l=30
xdu3 drive3 band_b3 voff vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn3 drive3 gate3 von vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bank bit 4
xcb4_p tank_p bank4_p sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6
xcb4_n tank_n bank4_n sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6
xsw4 bank4_p gate4 bank4_n vss sky130_fd_pr__nfet_01v8 w=60.8 l=0.15 nf=16 ad=8.816 as=9.918 pd=4.64 ps=12.82
xpd4_p bank4_p gate4 von vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpd4_n bank4_n gate4 von vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrb4_p bank4_p drive4 vss sky130_fd_pr__res_high_po w=0.35 l=15
xrb4_n bank4_n drive4 vss sky130_fd_pr__res_high_po w=0.35 l=15
xdu4 drive4 band_b4 voff vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdn4 drive4 gate4 von vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* bank bit 5
xcb5_p tank_p bank5_p sky130_fd_pr__cap_mim_m3_1 w=16.48 l=16.48
xcb5_n tank_n bank5_n sky130_fd_pr__cap_mim_m3_1 w=16.48 l=16.48
xsw5 bank5_p gate5 bank5_n vss sky130_fd_pr__nfet_01v8 w=121.6 l=0.15 nf=32 ad=17.632 as=18.734 pd=9.28 ps=17.46
xpd5_p bank5_p gate5 von vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16 $ 5 % of the switch, settles 0.55 pF of MIM in about 100 ps
xpd5_n bank5_n gate5 von vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16
xrb5_p bank5_p drive5 vss sky130_fd_pr__res_high_po w=0.35 l=7.5 $ 7 kohm with 0.55 pF of MIM
xrb5_n bank5_n drive5 vss sky130_fd_pr__res_high_po w=0.35 l=7.5
xdu5 drive5 band_b5 voff vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ well under the bias resistors' 7 kohm
xdn5 drive5 gate5 von vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* band-line drivers
* Two inverters a bit carry the ports band0..5 to the switch gates gate0..5. A walk across
* the major carry moves bit 5 against the other five, so all six lines must arrive together,
* rising or falling. The input stages are equal and every middle node carries the same gate
* width (dummy gates fill up the smaller bits), so the logic's buffers and the first stages
* see equal loads. Each output stage is sized to its own line: switch gate, pull devices,
* drive nmos and wire. The widths were trimmed on the running core at tt and ss_hot, with
* each walk starting from settled bank drains. The output stages must be rescaled whenever
* the switch widths change.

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
* P to N near 3.4, so that the falling gates cross their half point about 5 ps after the
* rising ones. An opening switch, its drains at von, stops conducting early in its gate's
* fall, and a closing one, its drains at voff, starts near the half point of its rise, so
* equal half points would leave the bank open for a few ps at a carry.
xbop0 gate0 band_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.61 l=0.15 ad=0.7569 as=0.7569 pd=5.8 ps=5.8
xbon0 gate0 band_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 $ bit 0's line is mostly wire
xbop1 gate1 band_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.56 l=0.15 ad=1.0324 as=1.0324 pd=7.7 ps=7.7
xbon1 gate1 band_b1 vss vss sky130_fd_pr__nfet_01v8 w=1.04 l=0.15 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
xbop2 gate2 band_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.42 l=0.15 nf=2 ad=0.7859 as=1.5718 pd=0.58 ps=6.58
xbon2 gate2 band_b2 vss vss sky130_fd_pr__nfet_01v8 w=1.59 l=0.15 ad=0.4611 as=0.4611 pd=3.76 ps=3.76
xbop3 gate3 band_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=10.07 l=0.15 nf=4 ad=1.4601 as=2.1902 pd=1.16 ps=6.78
xbon3 gate3 band_b3 vss vss sky130_fd_pr__nfet_01v8 w=2.81 l=0.15 ad=0.8149 as=0.8149 pd=6.2 ps=6.2
xbop4 gate4 band_b4 vdd vdd sky130_fd_pr__pfet_01v8 w=19.24 l=0.15 nf=6 ad=2.7898 as=3.7197 pd=1.74 ps=8.73
xbon4 gate4 band_b4 vss vss sky130_fd_pr__nfet_01v8 w=5.39 l=0.15 nf=2 ad=0.7815 as=1.5631 pd=0.58 ps=6.55
xbop5 gate5 band_b5 vdd vdd sky130_fd_pr__pfet_01v8 w=34.86 l=0.15 nf=10 ad=5.0547 as=6.0656 pd=2.9 ps=10.45
xbon5 gate5 band_b5 vss vss sky130_fd_pr__nfet_01v8 w=10.36 l=0.15 nf=4 ad=1.5022 as=2.2533 pd=1.16 ps=6.92 $ 122 um of switch, 12 um of pull devices

* dummy gates, up to bit 5's output stage and voff switch
xbdp0 vdd band_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=32.25 l=0.15 nf=8 ad=4.6762 as=5.8453 pd=2.32 ps=10.96
xbdn0 vss band_b0 vss vss sky130_fd_pr__nfet_01v8 w=12.2 l=0.15 nf=4 ad=1.769 as=2.6535 pd=1.16 ps=7.84
xbdp1 vdd band_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=31.3 l=0.15 nf=8 ad=4.5385 as=5.6731 pd=2.32 ps=10.72
xbdn1 vss band_b1 vss vss sky130_fd_pr__nfet_01v8 w=11.9 l=0.15 nf=4 ad=1.7255 as=2.5882 pd=1.16 ps=7.69
xbdp2 vdd band_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=29.44 l=0.15 nf=8 ad=4.2688 as=5.336 pd=2.32 ps=10.26
xbdn2 vss band_b2 vss vss sky130_fd_pr__nfet_01v8 w=11.35 l=0.15 nf=4 ad=1.6457 as=2.4686 pd=1.16 ps=7.42
xbdp3 vdd band_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=24.79 l=0.15 nf=6 ad=3.5945 as=4.7927 pd=1.74 ps=10.58
xbdn3 vss band_b3 vss vss sky130_fd_pr__nfet_01v8 w=9.71 l=0.15 nf=4 ad=1.408 as=2.1119 pd=1.16 ps=6.6
xbdp4 vdd band_b4 vdd vdd sky130_fd_pr__pfet_01v8 w=15.62 l=0.15 nf=4 ad=2.2649 as=3.3973 pd=1.16 ps=9.55
xbdn4 vss band_b4 vss vss sky130_fd_pr__nfet_01v8 w=6.47 l=0.15 nf=2 ad=0.9381 as=1.8763 pd=0.58 ps=7.63

* driver wire loads, estimated
cw_band_b0 band_b0 vss 2f
cw_band_b1 band_b1 vss 2f
cw_band_b2 band_b2 vss 2f
cw_band_b3 band_b3 vss 2f
cw_band_b4 band_b4 vss 2f
cw_band_b5 band_b5 vss 2f
cw_band0 gate0 vss 3f
cw_band1 gate1 vss 3f
cw_band2 gate2 vss 3f
cw_band3 gate3 vss 4f
cw_band4 gate4 vss 6f
cw_band5 gate5 vss 8f

* bank reference wire loads, estimated
cw_voff voff vss 30f
cw_von von vss 30f
cw_off_fb off_fb vss 3f
cw_on_fb on_fb vss 3f
cw_off_gate off_gate vss 2f
cw_on_gate on_gate vss 2f
cw_bank_bias bank_bias vss 3f

* varactor pair
* Gates are AC-coupled to the tank and biased from vvar, and the wells follow vctrl through
* the well filter. 10 kohm bias resistors settle the gate level within a few ns and cost
* about 1 % of the tank's Q. The size keeps four steps of span in the lowest bands at ss_hot.
xcc_p tank_p var_p sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcc_n tank_n var_n sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xvar_p var_p vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=28
xvar_n var_n vwell vss sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=28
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

* wire loads
cw_tank_p tank_p vss 20f
cw_tank_n tank_n vss 20f
cw_src_p src_p vss 10f
cw_src_n src_n vss 10f
cw_tail_gate tail_gate vss 5f
cw_var_p var_p vss 3f
cw_var_n var_n vss 3f
cw_vwell vwell vss 5f
cw_ntail ntail vss 3f
cw_pbias pbias vss 3f
cw_vpeak vpeak vss 3f $ tag:aac
cw_cmp_s cmp_s vss 2f $ tag:aac
cw_steal steal vss 2f $ tag:aac
cw_vtap vtap vss 2f $ tag:aac
cw_vbase vbase vss 3f $ tag:aac
.ends vco_core
