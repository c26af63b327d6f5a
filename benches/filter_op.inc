* held bypass state, levels above vpump from the shell variables hold_lift, gate_lift and x_lift
alter vhold dc = $hold_lift
alter rhold = 1
alter vgate dc = $gate_lift
alter rgate = 1
alter vx dc = $x_lift
alter rx = 1

* operating point from a sweep of the pump
* the 10 tohm load defeats gmin and source stepping, so the pump is swept up from zero, each
* point starting from the last, and the operating point then starts from the drop at its end
dc vpump 0 $&vpump_dc 0.05
let sweep_end = length(v(vbias)) - 1
let drop_swept = v(vpump)[sweep_end] - v(vbias)[sweep_end]
alterparam drop_guess = $&drop_swept
reset
alter vhold dc = $hold_lift
alter rhold = 1
alter vgate dc = $gate_lift
alter rgate = 1
alter vx dc = $x_lift
alter rx = 1
op
let drop = v(vpump) - v(vbias)
let iload = v(pad) / 10e12
* channel currents only, the junctions carry the rest
let ifilter = @n.xdut.xmf.nsg13_hv_pmos[ids] + @n.xdut.xmr.nsg13_hv_pmos[ids] + @n.xdut.xbyp.xmb.nsg13_hv_pmos[ids]
if ifilter lt 0.2 * iload or ifilter gt 1.05 * iload
  echo "error: operating point is not a dc solution, filter and load currents differ"
end
