alterparam supply_start = $&vdd_level
alterparam code = $code
alterparam start = $start
reset
save v(xdut.vpump) v(xdut.vreg) v(xdut.xfilt.xbyp.hold) v(xdut.xfilt.xbyp.g) v(xdut.xfilt.xbyp.x) vsupply#branch
tran 100n 320u

* settled: the last 20 cycles against the 20 before
meas tran vpump_early avg v(xdut.vpump) from=280u to=300u
meas tran vpump_late avg v(xdut.vpump) from=300u to=320u
meas tran vreg_min min v(xdut.vreg) from=300u to=320u
meas tran vreg_avg avg v(xdut.vreg) from=300u to=320u
meas tran vreg_max max v(xdut.vreg) from=300u to=320u
let current = -vsupply#branch
meas tran idd avg current from=300u to=320u
let hold_wave = v(xdut.xfilt.xbyp.hold) - v(xdut.vpump)
let gate_wave = v(xdut.xfilt.xbyp.g) - v(xdut.vpump)
let x_wave = v(xdut.xfilt.xbyp.x) - v(xdut.vpump)
meas tran hold_avg avg hold_wave from=300u to=320u
meas tran gate_avg avg gate_wave from=300u to=320u
meas tran x_avg avg x_wave from=300u to=320u
let drift_now = 100 * abs(vpump_late - vpump_early) / vpump_late
set vpump_value = "$&vpump_late"
set drift_value = "$&drift_now"
set vreg_min_value = "$&vreg_min"
set vreg_value = "$&vreg_avg"
set vreg_max_value = "$&vreg_max"
set idd_value = "$&idd"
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
let iload = v(pad_copy) / 10e12
let ifilter = @n.xcopy.xmf.nsg13_hv_pmos[ids] + @n.xcopy.xmr.nsg13_hv_pmos[ids] + @n.xcopy.xbyp.xmb.nsg13_hv_pmos[ids]
if ifilter lt 0.2 * iload or ifilter gt 1.05 * iload
  echo "error: filter operating point is not a dc solution"
end
set vout_value = "$&v(pad_copy)"
echo "run code $code start $start: vpump $vpump_value vout $vout_value vreg $vreg_value drift $drift_value"
