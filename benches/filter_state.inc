* bypass cell state for the small-signal runs
* an operating point cannot hold a pumped rail or a bootstrapped gate, so the hold-off rail,
* gate, clamp node and flying node are set relative to vpump from the transient
save v(vpump) v(vbias) v(pad) v(xdut.xbyp.hold) v(xdut.xbyp.g) v(xdut.xbyp.x) v(xdut.xbyp.fly)
tran 10n 60u
let lift_wave = v(xdut.xbyp.hold) - v(vpump)
let gate_wave = v(xdut.xbyp.g) - v(vpump)
let x_wave = v(xdut.xbyp.x) - v(vpump)
let fly_wave = v(xdut.xbyp.fly) - v(vpump)
meas tran lift avg lift_wave from=40u to=60u
let lift_v = lift
meas tran gate avg gate_wave from=40u to=60u
meas tran x_level avg x_wave from=40u to=60u
meas tran fly avg fly_wave from=40u to=60u
if lift_v lt 0.05
  echo "error: hold-off rail did not lift"
end
echo "lift_v = $&lift_v"
set hold_lift = $&lift
set gate_lift = $&gate
set x_lift = $&x_level
set fly_lift = $&fly

.include filter_op.inc
let ifilter_pa = ifilter * 1e12
echo "ifilter_pa = $&ifilter_pa"
let drop_mv = drop * 1000
echo "drop_mv = $&drop_mv"
