* pfdcp: reference receiver, detector, pump and filter at fixed phase offsets

.param tfb=2.6n
.param vmid={vdd/2}

vdd vdd 0 {vdd}
vrx vdd vrx 0
vpf vdd vpf 0
vcp vdd vcp 0

* reference through 50 ohm, starting at its mean level
vref src1 0 pulse(-0.5 0.5 2n 300p 300p 4.7n 10n)
vref0 src src1 pwl(0 0.5 1p 0)
rsrc src ref_in 50
cpad ref_in 0 0.5p

* feedback clock from a bench edge through a kit buffer
vfb fbsrc 0 pulse(0 {vdd} {tfb} 100p 100p 4.9n 10n)
xbfb fbsrc 0 0 vdd vdd fb_clk sky130_fd_sc_hd__buf_2

* control inputs
vpe pesrc 0 {vdd}
xbpe pesrc 0 0 vdd vdd pump_en sky130_fd_sc_hd__buf_2
vho hosrc 0 0
xbho hosrc 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
ibias vdd ibias_cp 20u

* loop path
xrx ref_in ref_clk vrx 0 ref_rx
xpfd ref_clk fb_clk up up_b dn dn_b vpf 0 pfd
xcp up up_b dn dn_b pump_en hold ibias_cp vcp_out vcp 0 cp
vq vcp_out vctrl 0
xlpf vctrl 0 lpf
rdc vctrl vmidn 1g
vmidsrc vmidn 0 {vmid}
.ic v(vctrl)={vmid} v(xlpf.mid)={vmid}

* static pump for current, leak and hold figures
vsu su 0 0
vsub sub 0 {vdd}
vsd sd 0 0
vsdb sdb 0 {vdd}
vspe spe 0 {vdd}
xbsu su 0 0 vdd vdd s_up sky130_fd_sc_hd__buf_2
xbsub sub 0 0 vdd vdd s_upb sky130_fd_sc_hd__buf_2
xbsd sd 0 0 vdd vdd s_dn sky130_fd_sc_hd__buf_2
xbsdb sdb 0 0 vdd vdd s_dnb sky130_fd_sc_hd__buf_2
xbspe spe 0 0 vdd vdd s_pe sky130_fd_sc_hd__buf_2
ibs vdd s_ib 20u
xcps s_up s_upb s_dn s_dnb s_pe 0 s_ib s_vctrl vdd 0 cp
vforce s_vctrl 0 {vmid}

* pump in hold, pump off, filter alone on vctrl
vhh hh 0 {vdd}
xbhh hh 0 0 vdd vdd h_hold sky130_fd_sc_hd__buf_2
ibh vdd h_ib 20u
xcph 0 vdd 0 vdd 0 h_hold h_ib h_vctrl vdd 0 cp
xlpfh h_vctrl 0 lpf

.options method=trap
.control
op
let vsup = v(vdd)
set vsup = "$&vsup"
let vh = vsup/2
set vh = "$&vh"

* static pump currents at three points of the window
let worst = 0
foreach k 0 1 2
  let vv = 0.4 + $k*($vsup - 0.8)/2
  alter vforce dc = $&vv
  alter vsu dc = $vsup
  alter vsub dc = 0
  alter vsd dc = 0
  alter vsdb dc = $vsup
  op
  let iu = i(vforce)*1e6
  set iu = "$&iu"
  alter vsu dc = 0
  alter vsub dc = $vsup
  alter vsd dc = $vsup
  alter vsdb dc = 0
  op
  let iu = $iu
  let id = -i(vforce)*1e6
  let mm = 200*(iu - id)/(iu + id)
  if $k = 0
    echo "icp_up_ua_low = $&iu"
    echo "icp_dn_ua_low = $&id"
    echo "mismatch_pct_low = $&mm"
  end
  if $k = 1
    echo "icp_up_ua = $&iu"
    echo "icp_dn_ua = $&id"
    echo "mismatch_pct_mid = $&mm"
  end
  if $k = 2
    echo "icp_up_ua_high = $&iu"
    echo "icp_dn_ua_high = $&id"
    echo "mismatch_pct_high = $&mm"
  end
  let am = abs(mm)
  set am$k = "$&am"
end
let worst = $am0
if $am1 > worst
  let worst = $am1
end
if $am2 > worst
  let worst = $am2
end
echo "mismatch_pct = $&worst"

* leak with the pump off, up held on then dn held on
alter vforce dc = $vh
alter vspe dc = 0
alter vsu dc = $vsup
alter vsub dc = 0
alter vsd dc = 0
alter vsdb dc = $vsup
op
let lk = i(vforce)*1e9
echo "leak_up_na = $&lk"
alter vsu dc = 0
alter vsub dc = $vsup
alter vsd dc = $vsup
alter vsdb dc = 0
op
let lk = i(vforce)*1e9
echo "leak_dn_na = $&lk"
let vhold = v(h_vctrl)
let hold_err_mv = 1000*(vhold - $vh)
echo "hold_v = $&vhold"
echo "hold_err_mv = $&hold_err_mv"

* calibrate the feedback edge onto the reference edge at the detector
tran 10p 50n
meas tran tr_ref when v(ref_clk)=$vh rise=4
meas tran tr_fb when v(fb_clk)=$vh rise=4
let tcal = 2.6e-9 - (tr_fb - tr_ref)
set tcal = "$&tcal"

* charge per cycle against offset
set idx = 0
foreach off -500 -100 0 100 500
  let tnew = $tcal + $off*1e-12
  alterparam tfb = $&tnew
  reset
  tran 10p 50n
  meas tran ta when v(ref_clk)=$vh rise=4
  meas tran tb when v(fb_clk)=$vh rise=4
  meas tran qq integ i(vq) from=38n to=48n
  let qfc = qq*1e15
  let offm = (tb - ta)*1e12
  echo "offset_ps_at_$off = $&offm"
  echo "charge_fc_at_$off = $&qfc"
  set q$idx = "$&qfc"
  set t$idx = "$&offm"
  if $off = 0
    meas tran upr when v(up)=$vh rise=4
    meas tran upf when v(up)=$vh fall=4
    meas tran dnr when v(dn)=$vh rise=4
    meas tran dnf when v(dn)=$vh fall=4
    meas tran ubf when v(up_b)=$vh fall=4
    meas tran dbf when v(dn_b)=$vh fall=4
    meas tran irx avg i(vrx) from=10n to=50n
    meas tran ipf avg i(vpf) from=10n to=50n
    meas tran icp avg i(vcp) from=10n to=50n
    let tend = upf
    if dnf < upf
      let tend = dnf
    end
    let tstart = upr
    if dnr > upr
      let tstart = dnr
    end
    let overlap_ns = (tend - tstart)*1e9
    let up_skew_ps = (ubf - upr)*1e12
    let dn_skew_ps = (dbf - dnr)*1e12
    let idd_refrx_ua = irx*1e6
    let idd_pfd_ua = ipf*1e6
    let idd_cp_ua = icp*1e6
    echo "overlap_ns = $&overlap_ns"
    echo "up_skew_ps = $&up_skew_ps"
    echo "dn_skew_ps = $&dn_skew_ps"
    echo "idd_refrx_ua = $&idd_refrx_ua"
    echo "idd_pfd_ua = $&idd_pfd_ua"
    echo "idd_cp_ua = $&idd_cp_ua"
  end
  let nidx = $idx + 1
  set idx = "$&nidx"
end

* zero-offset charge and the lock offset it implies
let q0_fc = $q2
let icp_eff_ua = 1000*($q3 - $q1)/($t3 - $t1)
let offset_ps = -1000*q0_fc/icp_eff_ua
echo "q0_fc = $&q0_fc"
echo "icp_eff_ua = $&icp_eff_ua"
echo "offset_ps = $&offset_ps"
.endc
.end
