* pfd: tri-state phase-frequency detector with delayed reset
.subckt pfd ref_clk fb_clk up up_b dn dn_b vdd vss

* state flops
xfup ref_clk vdd rst_b vss vss vdd vdd qup sky130_fd_sc_hd__dfrtp_1
xfdn fb_clk vdd rst_b vss vss vdd vdd qdn sky130_fd_sc_hd__dfrtp_1

* reset path
* The reset is held back by one buffer so that coincident edges still give
* both pump switches a full pulse, which removes the dead zone.
xboth qup qdn vss vss vdd vdd both sky130_fd_sc_hd__and2_1
xdly both vss vss vdd vdd both_d sky130_fd_sc_hd__buf_1
xrst both_d vss vss vdd vdd rst_b sky130_fd_sc_hd__inv_1

* up outputs
xupa qup vss vss vdd vdd upa sky130_fd_sc_hd__inv_1
xupt upa vss vss vdd vdd up sky130_fd_sc_hd__inv_2
xupc qup vss vss vdd vdd upc sky130_fd_sc_hd__buf_1
xupbt upc vss vss vdd vdd up_b sky130_fd_sc_hd__inv_2
* weak latch pulls the two crossings together
xupl1 up vss vss vdd vdd up_b sky130_fd_sc_hd__inv_1
xupl2 up_b vss vss vdd vdd up sky130_fd_sc_hd__inv_1

* dn outputs
xdna qdn vss vss vdd vdd dna sky130_fd_sc_hd__inv_1
xdnt dna vss vss vdd vdd dn sky130_fd_sc_hd__inv_2
xdnc qdn vss vss vdd vdd dnc sky130_fd_sc_hd__buf_1
xdnbt dnc vss vss vdd vdd dn_b sky130_fd_sc_hd__inv_2
xdnl1 dn vss vss vdd vdd dn_b sky130_fd_sc_hd__inv_1
xdnl2 dn_b vss vss vdd vdd dn sky130_fd_sc_hd__inv_1

* wire loads
cqup qup vss 2f
cqdn qdn vss 2f
crst rst_b vss 3f
cup up vss 3f
cupb up_b vss 3f
cdn dn vss 3f
cdnb dn_b vss 3f
.ends pfd
