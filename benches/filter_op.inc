* held bypass state
* levels above vpump come from the shell variables hold_lift, gate_lift, x_lift and fly_lift
alterparam hold_start = $hold_lift
alterparam gate_start = $gate_lift
alterparam x_start = $x_lift
alterparam fly_start = $fly_lift
reset
alter vhold dc = $hold_lift
alter rhold = 1
alter vgate dc = $gate_lift
alter rgate = 1
alter vx dc = $x_lift
alter rx = 1
alter vfly dc = $fly_lift
alter rfly = 1
alter @vlift[pulse] = [ 0 0 0 2n 2n 1 1000 ]

* release and settle
* vbias starts at vpump, as the bypass leaves it, and the load pulls the drop up over tens of
* seconds; nothing switches, so large steps are accurate
save v(vpump) v(vbias) v(vss)
tran 10m 300 0 100m
let vbias_wave = v(vbias) - v(vss)
let settle_end = length(vbias_wave) - 1
meas tran vbias_release find vbias_wave at=1
let drop_settled = v(vpump)[settle_end] - v(vbias)[settle_end]
meas tran vbias_late find vbias_wave at=250
let creep_late = abs(vbias_wave[settle_end] - vbias_late)
set drop_settled = $&drop_settled
set creep_late = $&creep_late
set vbias_release = $&vbias_release

* operating point started from the settled drop
* the 10 tohm load defeats gmin and source stepping from a distant start
alterparam drop_guess = $drop_settled
reset
alter vhold dc = $hold_lift
alter rhold = 1
alter vgate dc = $gate_lift
alter rgate = 1
alter vx dc = $x_lift
alter rx = 1
alter vfly dc = $fly_lift
alter rfly = 1
save v(vpump) v(vbias) v(pad) v(vss)
op
let drop = v(vpump) - v(vbias)
let vbias_dc = v(vbias) - v(vss)
let vout = v(pad) - v(vss)
let iload = vout / 10e12
* channel currents only; the junctions carry the rest, most of it at ff_hot and a small drop
let ifilter = @n.xdut.xmf.nsg13_hv_pmos[ids] + @n.xdut.xmr.nsg13_hv_pmos[ids] + @n.xdut.xbyp.xmb.nsg13_hv_pmos[ids]
if ifilter gt 1.05 * iload + 0.1e-12
  echo "error: operating point is not a dc solution, filter and load currents differ"
end
* with abstol at the load current the flat ff_hot diode curve leaves a few millivolts of spread
if abs(drop - $drop_settled) gt 0.01 or $creep_late gt 0.005
  echo "error: the held state did not settle to the operating point"
end
