save v(vpump) v(vbias) v(pad) v(xdut.xbyp.hold) v(xdut.xbyp.g) v(xdut.xbyp.x)
tran 10n 60u
let lift_wave = v(xdut.xbyp.hold) - v(vpump)
let gate_wave = v(xdut.xbyp.g) - v(vpump)
let x_wave = v(xdut.xbyp.x) - v(vpump)
meas tran lift avg lift_wave from=40u to=60u
let lift_v = lift
meas tran gate avg gate_wave from=40u to=60u
let gate_v = gate
meas tran x_level avg x_wave from=40u to=60u
let x_v = x_level
if lift_v lt 0.05
  echo "error: hold-off rail did not lift"
end
echo "lift_v = $&lift_v"

alter vhold dc = lift_v
alter rhold = 1
alter vgate dc = gate_v
alter rgate = 1
alter vx dc = x_v
alter rx = 1
alter vlift dc = 0
alter @vlift[pulse] = [ 0 0 0 2n 2n 498n 1u ]
op
let drop = v(vpump) - v(vbias)
let iload = v(pad) / 10e12
* channel currents only, the junctions carry the rest
let ifilter = @n.xdut.xmf.nsg13_hv_pmos[ids] + @n.xdut.xmr.nsg13_hv_pmos[ids] + @n.xdut.xbyp.xmb.nsg13_hv_pmos[ids]
if ifilter lt 0.2 * iload or ifilter gt 1.05 * iload
  echo "error: operating point is not a dc solution, filter and load currents differ"
end
let ifilter_pa = ifilter * 1e12
echo "ifilter_pa = $&ifilter_pa"
let drop_mv = drop * 1000
echo "drop_mv = $&drop_mv"

