* lpf: loop filter, R1 in series with C1, C2 shunt
.subckt lpf vctrl vss

* R1, 28 kohm; the bias block's reference resistor has the same width
xr1 vctrl mid vss sky130_fd_pr__res_high_po w=1.41 l=120.2

* C1, 20 pF
xc1 mid vss sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85

* C2, 0.07 pF drawn
* The blocks on vctrl already give about 0.93 pF at tt: the varactor wells
* behind their RC, the pump's switches and amplifier inputs, the hold
* resistors and vwin. A drawn 0.7 pF took C2 to 1.63 pF and the margin to
* 54 degrees, so only enough is drawn to bring C2 to about 1.0 pF.
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8

* wire loads
cmid mid vss 10f
.ends lpf
