* cp_enable: pump current and mirror biases as pump_en rises
* Three idle pumps drive vctrl forced at the window's ends and middle, each with its own
* bias block. pump_en rises at 100 ns, and the mirrors' currents and gate biases are
* compared with their values 1.7 us later.

vdd vdd 0 {vdd}

* logic levels through kit buffers
ven ensrc 0 {vdd}
xben ensrc 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
vlo lo 0 0
xblo lo 0 0 vdd vdd off sky130_fd_sc_hd__buf_2
vhi hi 0 {vdd}
xbhi hi 0 0 vdd vdd on sky130_fd_sc_hd__buf_2
vpe pesrc 0 pwl(0 0 100n 0 100.3n {vdd})

* pumps at 0.4 V, mid-supply and vdd - 0.4 V
xbias1 bias_en ib1 nc1 vdd 0 bias
xbpe1 pesrc 0 0 vdd vdd pe1 sky130_fd_sc_hd__buf_2
xcp1 off on off on pe1 off ib1 vc1 vdd 0 cp
vf1 vc1 0 0.4
xbias2 bias_en ib2 nc2 vdd 0 bias
xbpe2 pesrc 0 0 vdd vdd pe2 sky130_fd_sc_hd__buf_2
xcp2 off on off on pe2 off ib2 vc2 vdd 0 cp
vf2 vc2 0 {vdd/2}
xbias3 bias_en ib3 nc3 vdd 0 bias
xbpe3 pesrc 0 0 vdd vdd pe3 sky130_fd_sc_hd__buf_2
xcp3 off on off on pe3 off ib3 vc3 vdd 0 cp
vf3 vc3 0 {vdd-0.4}

* oscillator bias outputs, loaded as vco_core's diode
xd1 nc1 nc1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 nc2 nc2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3 nc3 nc3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.options method=trap
.control
save v(vdd) v(pe1) v(xcp1.vbn) v(xcp2.vbn) v(xcp3.vbn) v(xcp1.vbp) v(xcp2.vbp) v(xcp3.vbp)
+ @m.xcp1.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xcp2.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xcp3.xmn1.msky130_fd_pr__nfet_01v8[id]
+ @m.xcp1.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xcp2.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xcp3.xmp1.msky130_fd_pr__pfet_01v8[id]
tran 0.1n 1.8u 0 0.5n
let half = v(vdd)[0]/2
meas tran t_en when v(pe1)=$&half rise=1
let from = t_en + 50n

* five equal devices make each mirror
let gate_n1 = v(xcp1.vbn)
let gate_n2 = v(xcp2.vbn)
let gate_n3 = v(xcp3.vbn)
let gate_p1 = v(xcp1.vbp)
let gate_p2 = v(xcp2.vbp)
let gate_p3 = v(xcp3.vbp)
let sink1 = 5*@m.xcp1.xmn1.msky130_fd_pr__nfet_01v8[id]
let sink2 = 5*@m.xcp2.xmn1.msky130_fd_pr__nfet_01v8[id]
let sink3 = 5*@m.xcp3.xmn1.msky130_fd_pr__nfet_01v8[id]
let source1 = 5*@m.xcp1.xmp1.msky130_fd_pr__pfet_01v8[id]
let source2 = 5*@m.xcp2.xmp1.msky130_fd_pr__pfet_01v8[id]
let source3 = 5*@m.xcp3.xmp1.msky130_fd_pr__pfet_01v8[id]
let vbn_worst = 0
let vbp_worst = 0
let up_worst = 0
let dn_worst = 0

* largest move after the edge against the settled value
foreach k 1 2 3
  meas tran vbn_set avg gate_n$k from=1.7u to=1.8u
  meas tran vbn_hi max gate_n$k from=90n to=1.8u
  meas tran vbn_lo min gate_n$k from=90n to=1.8u
  meas tran vbp_set avg gate_p$k from=1.7u to=1.8u
  meas tran vbp_hi max gate_p$k from=90n to=1.8u
  meas tran vbp_lo min gate_p$k from=90n to=1.8u
  meas tran dn_set avg sink$k from=1.7u to=1.8u
  meas tran dn_hi max sink$k from=$&from to=1.8u
  meas tran dn_lo min sink$k from=$&from to=1.8u
  meas tran up_set avg source$k from=1.7u to=1.8u
  meas tran up_hi max source$k from=$&from to=1.8u
  meas tran up_lo min source$k from=$&from to=1.8u
  let vbn_mv = 1000*(vbn_hi - vbn_set)
  if vbn_set - vbn_lo > vbn_hi - vbn_set
    let vbn_mv = 1000*(vbn_set - vbn_lo)
  end
  let vbp_mv = 1000*(vbp_hi - vbp_set)
  if vbp_set - vbp_lo > vbp_hi - vbp_set
    let vbp_mv = 1000*(vbp_set - vbp_lo)
  end
  let dn_err = 100*(dn_hi - dn_set)/dn_set
  if dn_set - dn_lo > dn_hi - dn_set
    let dn_err = 100*(dn_set - dn_lo)/dn_set
  end
  let up_err = 100*(up_hi - up_set)/up_set
  if up_set - up_lo > up_hi - up_set
    let up_err = 100*(up_set - up_lo)/up_set
  end
  let icp_up_ua = up_set*1e6
  let icp_dn_ua = dn_set*1e6
  echo "vbn_mv_$k = $&vbn_mv"
  echo "vbp_mv_$k = $&vbp_mv"
  echo "up_err_pct_$k = $&up_err"
  echo "dn_err_pct_$k = $&dn_err"
  echo "icp_up_ua_$k = $&icp_up_ua"
  echo "icp_dn_ua_$k = $&icp_dn_ua"
  if vbn_mv > vbn_worst
    let vbn_worst = vbn_mv
  end
  if vbp_mv > vbp_worst
    let vbp_worst = vbp_mv
  end
  if up_err > up_worst
    let up_worst = up_err
  end
  if dn_err > dn_worst
    let dn_worst = dn_err
  end
end
echo "vbn_mv = $&vbn_worst"
echo "vbp_mv = $&vbp_worst"
echo "up_err_pct = $&up_worst"
echo "dn_err_pct = $&dn_worst"
.endc
.end
