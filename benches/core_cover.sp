* core: the drawn core over every band at both ends of the pump window, with the coil and its real loads
.include $ROOT/spice/coil.sp
.include $ROOT/spice/bias.sp
.include $ROOT/spice/cml2cmos.sp
.include $ROOT/spice/div2.sp

* The oscillator bench without its lock-band and drift runs
.control
set bands_only
.endc
.include $ROOT/benches/osc.sp
