MICA-LIFT settled output at code 63, typical corner, from the target's pre-charge
.param code=63 start=1.0 clock_start=1u supply_start={vdd}
.param vout_target={6.0*pwr(10, 0.0704*code/20)}
.param vpump_target={vout_target + 0.2}
.param vreg_target={vpump_target/13.6}
.param step_target={(vpump_target - vreg_target)/13}

.include settle_bench.inc

.control
save v(xdut.vpump) v(xdut.vreg) v(xdut.xfilt.xbyp.hold) v(xdut.xfilt.xbyp.g) v(xdut.xfilt.xbyp.x)
tran 100n 320u
meas tran vpump_late avg v(xdut.vpump) from=300u to=320u
meas tran vreg_avg avg v(xdut.vreg) from=300u to=320u
let hold_wave = v(xdut.xfilt.xbyp.hold) - v(xdut.vpump)
let gate_wave = v(xdut.xfilt.xbyp.g) - v(xdut.vpump)
let x_wave = v(xdut.xfilt.xbyp.x) - v(xdut.vpump)
meas tran hold_avg avg hold_wave from=300u to=320u
meas tran gate_avg avg gate_wave from=300u to=320u
meas tran x_avg avg x_wave from=300u to=320u
set vpump_value = "$&vpump_late"
set vreg_value = "$&vreg_avg"
set hold_value = "$&hold_avg"
set gate_value = "$&gate_avg"
set x_value = "$&x_avg"

* filter drop from the copy, with the macro powered off
alterparam supply_start = 0
reset
alter vpump_copy dc = $vpump_value
alter vhold_copy dc = $hold_value
alter vgate_copy dc = $gate_value
alter vx_copy dc = $x_value
option abstol=1e-12 vntol=1e-6 reltol=1e-4 chgtol=1e-14
op
echo "vreg_v = $vreg_value"
echo "vpump_v = $vpump_value"
echo "vbias_v = $&v(pad_copy)"
rusage totalcputime
.endc
.end
