* vwin: window comparator on vctrl for the band walk
.subckt vwin vctrl track_en vwin_hi vwin_lo vdd vss

* enable
xien track_en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1

* threshold ladder, thirds of vdd
* Equal segments put the taps at vdd/2 +- 0.3 V at 1.8 V. They follow vdd/3,
* so at the supply's ends they sit 15 mV off the ideal, well inside the window.
* The two switches have about the same on-resistance, so the window stays centred.
xlsp ltop en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrl1 ltop ref_hi vss sky130_fd_pr__res_high_po w=0.69 l=433 $ 200 kohm, 3 uA in the ladder
xrl2 ref_hi ref_lo vss sky130_fd_pr__res_high_po w=0.69 l=433
xrl3 ref_lo lbot vss sky130_fd_pr__res_high_po w=0.69 l=433
xlsn lbot track_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias, 1 uA
xbsw btop en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb btop vbn vss sky130_fd_pr__res_high_po w=0.35 l=1100 $ 1.1 Mohm
xbdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbmn vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbofn vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbofp vbp track_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* high comparator, NMOS pair
* The cross-coupled loads are a little stronger than the diodes, which gives
* 4 to 10 mV of hysteresis, so a flag does not chatter on the pump's ripple.
xhtl htail vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5 uA
xhi1 ha vctrl htail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, a few fF on vctrl
xhi2 hb ref_hi htail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhda ha ha vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhdb hb hb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhxa ha hb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 5 mV of hysteresis
xhxb hb ha vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xhma hc ha vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhmb ho hb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhnd hc hc vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhnm ho hc vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhof ho track_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhout ho en_b vss vss vdd vdd vwin_hi sky130_fd_sc_hd__nor2_1

* low comparator, PMOS pair
xltl ltail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5 uA
xli1 la vctrl ltail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS, since an NMOS pair has no tail headroom at 0.6 V
xli2 lb ref_lo ltail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlda la la vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldb lb lb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlxa la lb vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ 8 mV; hysteresis climbs steeply above this ratio
xlxb lb la vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xlma lc la vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlmb lo lb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpd lc lc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpm lo lc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlof lo en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlin lo vss vss vdd vdd lo_b sky130_fd_sc_hd__inv_1
xlout lo_b en_b vss vss vdd vdd vwin_lo sky130_fd_sc_hd__nor2_1

* wire loads
cvctrl vctrl vss 3f
cref_hi ref_hi vss 2f
cref_lo ref_lo vss 2f
cvbn vbn vss 2f
cvbp vbp vss 2f
cho ho vss 1f
clo lo vss 1f
cen_b en_b vss 3f
cvwin_hi vwin_hi vss 3f
cvwin_lo vwin_lo vss 3f
.ends vwin
