* bias: bias block into the real pump and an oscillator-like diode

vdd vdd 0 {vdd}
vbi vdd vbi 0

* bias block with its loads
ven ensrc 0 {vdd}
xben ensrc 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
xdut bias_en ibias_cp_b ibias_vco_b vbi 0 bias
vmcp ibias_cp_b ibias_cp 0
vmvco ibias_vco_b ibias_vco 0
xvd ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* real pump, up or dn held on, vctrl forced to mid-supply
vsu su 0 {vdd}
vsub sub 0 0
vsd sd 0 0
vsdb sdb 0 {vdd}
vspe spe 0 {vdd}
xbsu su 0 0 vdd vdd s_up sky130_fd_sc_hd__buf_2
xbsub sub 0 0 vdd vdd s_upb sky130_fd_sc_hd__buf_2
xbsd sd 0 0 vdd vdd s_dn sky130_fd_sc_hd__buf_2
xbsdb sdb 0 0 vdd vdd s_dnb sky130_fd_sc_hd__buf_2
xbspe spe 0 0 vdd vdd s_pe sky130_fd_sc_hd__buf_2
xcp s_up s_upb s_dn s_dnb s_pe 0 ibias_cp vctrl vdd 0 cp
vforce vctrl 0 {vdd/2}

* loop filter alone, for R1
vr1 r1n 0 dc 0 ac 1
xlpf r1n 0 lpf

* second copy started from a supply ramp over 1 us
vramp vr 0 pwl(0 0 1u {vdd})
xbenr vr 0 0 vr vr en_r sky130_fd_sc_hd__buf_2
xbr en_r icp_rb ivco_rb vr 0 bias
vicp icp_rb icp_r 0
vivco ivco_rb ivco_r 0
xdcp icp_r icp_r 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdvco ivco_r ivco_r 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.options method=trap
.control
* operating point, up held on
op
let vsup = v(vdd)
set vsup = "$&vsup"
let ibias_vco_ua = i(vmvco)*1e6
let ibias_cp_ua = i(vmcp)*1e6
let vvco = v(ibias_vco)
let vcpd = v(ibias_cp)
let idd_bias_ua = i(vbi)*1e6
let iup = i(vforce)
set iup = "$&iup"
echo "ibias_vco_ua = $&ibias_vco_ua"
echo "ibias_cp_ua = $&ibias_cp_ua"
set vco_op = "$&ibias_vco_ua"
set cp_op = "$&ibias_cp_ua"
echo "vco_diode_v = $&vvco"
echo "cp_diode_v = $&vcpd"
echo "idd_bias_ua = $&idd_bias_ua"

* dn held on
alter vsu dc = 0
alter vsub dc = $vsup
alter vsd dc = $vsup
alter vsdb dc = 0
op
let idn = -i(vforce)
let icp = ($iup + idn)/2
set icp = "$&icp"

* R1 from the filter's admittance well above its zero
ac lin 1 20meg 20meg
let r1 = 1/real(-i(vr1))
let r1_kohm = r1/1000
let icp_ua = $icp*1e6
let icp_r1_v = $icp*r1
let icp_r1_per_vdd = icp_r1_v/$vsup
echo "r1_kohm = $&r1_kohm"
echo "icp_ua = $&icp_ua"
echo "icp_r1_v = $&icp_r1_v"
echo "icp_r1_per_vdd = $&icp_r1_per_vdd"

* start-up from the supply ramp
* Start-up is judged against the currents the ramped copy settles to at the end of
* the run, which must match the enabled block's own currents. Both outputs must then
* stay within 10 % of their settled values from 2 us on, the START state's wait.
tran 2n 3u
meas tran icp_start avg i(vicp) from=2.8u to=3u
meas tran ivco_start avg i(vivco) from=2.8u to=3u
let outside_cp = abs(i(vicp) - icp_start) gt 0.1*abs(icp_start)
let outside_vco = abs(i(vivco) - ivco_start) gt 0.1*abs(ivco_start)
let outside = (outside_cp + outside_vco) gt 0
let startup_time_us = vecmax(outside*time)*1e6
let startup_icp_ua = icp_start*1e6
let startup_ivco_ua = ivco_start*1e6
let startup_icp_ratio = startup_icp_ua/$cp_op
let startup_ivco_ratio = startup_ivco_ua/$vco_op
let startup_ok = (startup_time_us le 2) * (abs(startup_icp_ratio - 1) le 0.1) * (abs(startup_ivco_ratio - 1) le 0.1)
echo "startup_icp_ua = $&startup_icp_ua"
echo "startup_ivco_ua = $&startup_ivco_ua"
echo "startup_icp_ratio = $&startup_icp_ratio"
echo "startup_ivco_ratio = $&startup_ivco_ratio"
echo "startup_time_us = $&startup_time_us"
echo "startup_ok = $&startup_ok"

* bias_en low
alter ven dc = 0
op
let ioff_na = i(vbi)*1e9
let ioff_out_na = (i(vmcp) + i(vmvco))*1e9
echo "off_current_na = $&ioff_na"
echo "off_output_na = $&ioff_out_na"
.endc
.end
