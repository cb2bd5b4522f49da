* coil: 2 nH centre-tapped coil, pi model, Q = 11 at 3.2 GHz and 27 C

.subckt coil tank_p tank_n ct vss

* windings
* The metal's 0.39 %/C sets Q near 14.9 at -40 C and 8.0 at 125 C (tnom 27 C).
l_p tank_p wind_p 1n
r_p wind_p ct 1.775 tc1=0.0039
l_n ct wind_n 1n
r_n wind_n tank_n 1.775 tc1=0.0039

* substrate capacitance and loss
c_subp tank_p sub_p 40f
r_subp sub_p vss 100
c_subn tank_n sub_n 40f
r_subn sub_n vss 100
.ends coil
