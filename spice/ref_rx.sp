* ref_rx: AC-coupled reference receiver, self-biased first stage
.subckt ref_rx ref_in ref_clk vdd vss

* input coupling, 0.8 pF against about 10 fF of gate
xcc ref_in g1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* self-biased first stage
* The feedback resistor sets the input at the stage's own trip point; 100 kohm
* lets the coupling cap droop only about 50 mV over a half period.
xrf o1 g1 vss sky130_fd_pr__res_high_po w=0.69 l=146
xm1p o1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1n o1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58

* second stage at the same ratio, so its trip point tracks the first
xm2p o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2n o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58

* edge sharpening
xm3p o3 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3n o3 o2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output driver for the detector and the logic's clock root
xm4p ref_clk o3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm4n ref_clk o3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire loads
cg1 g1 vss 3f
co1 o1 vss 2f
co2 o2 vss 2f
co3 o3 vss 2f
cout ref_clk vss 10f
.ends ref_rx
