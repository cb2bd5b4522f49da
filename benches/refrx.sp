* refrx: reference receiver at 100 MHz, loaded by the detector's clock pin

vdd vdd 0 {vdd}
vrx vdd vrx 0
vref src 0 pulse(-0.5 0.5 2n 300p 300p 4.7n 10n)
rsrc src ref_in 50
cpad ref_in 0 0.5p

xdut ref_in ref_clk vrx 0 ref_rx

* detector clock pin as the load
xload ref_clk vdd rload 0 0 vdd vdd qload sky130_fd_sc_hd__dfrtp_1
rload rload 0 1meg

.tran 5p 400n
.options method=trap

.control
run
let vh = {vdd}/2
meas tran t_in_r when v(ref_in)=0 rise=1 td=300n
meas tran t_out_r when v(ref_clk)=vh rise=1 td=300n
meas tran t_out_f when v(ref_clk)=vh fall=1 td=300n
meas tran t_out_r2 when v(ref_clk)=vh rise=2 td=300n
meas tran t_in_f when v(ref_in)=0 fall=1 td=300n
meas tran t10 when v(ref_clk)=0.1*{vdd} rise=1 td=300n
meas tran t90 when v(ref_clk)=0.9*{vdd} rise=1 td=300n
meas tran f90 when v(ref_clk)=0.9*{vdd} fall=1 td=300n
meas tran f10 when v(ref_clk)=0.1*{vdd} fall=1 td=300n
meas tran iavg avg i(vrx) from=300n to=400n
let delay_rise_ns = (t_out_r - t_in_r)*1e9
let delay_fall_ns = (t_out_f - t_in_f)*1e9
let duty_pct = 100*(t_out_f - t_out_r)/(t_out_r2 - t_out_r)
let rise_ps = (t90 - t10)*1e12
let fall_ps = (f10 - f90)*1e12
let idd_ua = iavg*1e6
echo "duty_pct = $&duty_pct"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "idd_ua = $&idd_ua"
.endc
.end
