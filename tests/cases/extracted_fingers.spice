* pair, extracted by Magic
.subckt pair out_p out_n tail bias vdd vss
X0 out_p out_n tail vss sky130_fd_pr__nfet_01v8 ad=0.551 pd=4.09 as=0.551 ps=4.09 w=3.8 l=0.15
X1 out_p out_n tail vss sky130_fd_pr__nfet_01v8 ad=0.551 pd=4.09 as=0.551 ps=4.09 w=3.8 l=0.15
X2 tail out_n out_p vss sky130_fd_pr__nfet_01v8 ad=0.551 pd=4.09 as=0.551 ps=4.09 w=3.8 l=0.15
X3 out_p out_n tail vss sky130_fd_pr__nfet_01v8 ad=1.102 pd=8.18 as=0 ps=0 w=3.8 l=0.15
X4 tail out_p out_n vss sky130_fd_pr__nfet_01v8 ad=0.551 pd=4.09 as=0.551 ps=4.09 w=3.8 l=0.15
X5 tail bias vss vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=1.16 ps=8.58 w=4 l=0.5
X6 vss bias tail vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0 ps=0 w=4 l=0.5
X7 out_p vdd vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
X8 out_p vdd vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
X9 out_n vdd vss sky130_fd_pr__cap_var_lvt w=2 l=0.5
X10 bias vdd vss sky130_fd_pr__res_high_po_0p35 l=14.6
X11 vdd bias vss sky130_fd_pr__res_high_po_0p35 l=14.6
X12 out_p vss sky130_fd_pr__cap_mim_m3_1 l=2.84 w=2.84
X13 vss out_p sky130_fd_pr__cap_mim_m3_1 l=2.84 w=2.84
Cw0 out_p out_n 1.5e-15
Cw1 tail vss 2.5e-15
.ends pair
