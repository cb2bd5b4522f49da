* lpf: loop filter, R1 in series with C1, C2 shunt
.subckt lpf vctrl vss

* R1, 28 kohm; the bias block's reference resistor has the same width
xr1 vctrl mid vss sky130_fd_pr__res_high_po w=1.41 l=120.2

* C1, 20 pF
xc1 mid vss sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85

* C2, 0.7 pF drawn
* The other 0.3 pF of C2 is taken as already on vctrl: about 0.1 pF from the
* pump's switches, amplifier inputs and hold resistors, and 0.2 pF from the
* varactors and their bias network.
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56

* wire loads
cmid mid vss 10f
.ends lpf
