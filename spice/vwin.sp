* vwin: window comparator on vctrl for the band walk, with an outer pair for held walks
.subckt vwin vctrl track_en vwin_hi vwin_lo vwin_far_hi vwin_far_lo vdd vss

* enable
xien track_en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1

* threshold ladder, fifteen equal segments
* Taps at 4, 5, 10 and 11 segments put the thresholds at vdd/2 +- 0.3 V and
* vdd/2 +- 0.42 V at 1.8 V. They follow vdd, so at 1.71 V the outer pair sits
* 56 mV inside the pump window, and every segment is the same resistor so
* that the heads' spread cancels in the ratios. The two switches have about
* the same on-resistance, so the window stays centred.
xlsp ltop en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrl1 ltop lt1 vss sky130_fd_pr__res_high_po w=0.69 l=86.6 $ 40 kohm each, 3 uA in the ladder
xrl2 lt1 lt2 vss sky130_fd_pr__res_high_po w=0.69 l=86.6
xrl3 lt2 lt3 vss sky130_fd_pr__res_high_po w=0.69 l=86.6
xrl4 lt3 ref_far_hi vss sky130_fd_pr__res_high_po w=0.69 l=86.6
xrl5 ref_far_hi ref_hi vss sky130_fd_pr__res_high_po w=0.69 l=86.6
xrl6 ref_hi lm1 vss sky130_fd_pr__res_high_po w=0.69 l=86.6
xrl7 lm1 lm2 vss sky130_fd_pr__res_high_po w=0.69 l=86.6
xrl8 lm2 lm3 vss sky130_fd_pr__res_high_po w=0.69 l=86.6
xrl9 lm3 lm4 vss sky130_fd_pr__res_high_po w=0.69 l=86.6
xrl10 lm4 ref_lo vss sky130_fd_pr__res_high_po w=0.69 l=86.6
xrl11 ref_lo ref_far_lo vss sky130_fd_pr__res_high_po w=0.69 l=86.6
xrl12 ref_far_lo lb1 vss sky130_fd_pr__res_high_po w=0.69 l=86.6
xrl13 lb1 lb2 vss sky130_fd_pr__res_high_po w=0.69 l=86.6
xrl14 lb2 lb3 vss sky130_fd_pr__res_high_po w=0.69 l=86.6
xrl15 lb3 lbot vss sky130_fd_pr__res_high_po w=0.69 l=86.6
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

* high flag, gated by track_en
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

* low flag, gated by track_en
xlma lc la vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlmb lo lb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpd lc lc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpm lo lc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlof lo en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlin lo vss vss vdd vdd lo_b sky130_fd_sc_hd__inv_1
xlout lo_b en_b vss vss vdd vdd vwin_lo sky130_fd_sc_hd__nor2_1

* outer high comparator, as the high one
xuhtl uhtail vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xuhi1 uha vctrl uhtail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xuhi2 uhb ref_far_hi uhtail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xuhda uha uha vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xuhdb uhb uhb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xuhxa uha uhb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xuhxb uhb uha vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xuhma uhc uha vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xuhmb uho uhb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xuhnd uhc uhc vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xuhnm uho uhc vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xuhof uho track_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xuhout uho en_b vss vss vdd vdd vwin_far_hi sky130_fd_sc_hd__nor2_1

* outer low comparator, as the low one
xultl ultail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xuli1 ula vctrl ultail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xuli2 ulb ref_far_lo ultail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xulda ula ula vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xuldb ulb ulb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xulxa ula ulb vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xulxb ulb ula vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xulma ulc ula vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xulmb ulo ulb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xulpd ulc ulc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xulpm ulo ulc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xulof ulo en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xulin ulo vss vss vdd vdd ulo_b sky130_fd_sc_hd__inv_1
xulout ulo_b en_b vss vss vdd vdd vwin_far_lo sky130_fd_sc_hd__nor2_1

* wire loads
cvctrl vctrl vss 5f
cref_hi ref_hi vss 2f
cref_lo ref_lo vss 2f
cref_far_hi ref_far_hi vss 2f
cref_far_lo ref_far_lo vss 2f
cvbn vbn vss 3f
cvbp vbp vss 3f
cho ho vss 1f
clo lo vss 1f
cuho uho vss 1f
culo ulo vss 1f
cen_b en_b vss 5f
cvwin_hi vwin_hi vss 3f
cvwin_lo vwin_lo vss 3f
cvwin_far_hi vwin_far_hi vss 3f
cvwin_far_lo vwin_far_lo vss 3f
.ends vwin
