* loaded state and gate current at codes 0 and 63 of the regulator, its bias and the divider
* the pump and filter are left out, because their floating pumped nodes defeat the operating
* point, and so is the phase generator, whose held state fails to converge at ss_cold; it
* starts from zero with RUN low and settles within nanoseconds
.include pump_load.inc
.include ../build/taps/vreg.inc

vsupply vdd 0 {vdd}
vground vss 0 0
vreference ref_source 0 0.3
rreference ref_source vref 10k
venable en 0 {vdd}
vbleed bleed 0 0
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0

xbias vdd vss en ibias mica_bias
xreg vdd vss en bleed vref fb ibias vreg mica_regulator
xdiv vdd vss vreg c0 c1 c2 c3 c4 c5 fb mica_divider
rpump vreg 0 {pump_rin0}
.csparam vdd_level={vdd} rin63={pump_rin63} vreg0_target={vreg_code0} vreg63_target={vreg_code63}

.control
* code 0
.include ../build/gate/settle_gate_on.inc
op
if abs(v(vreg) / vreg0_target - 1) gt 0.02
  echo "error: code 0 operating point is not the regulated one, vreg $&v(vreg)"
  quit 1
end
echo "state of code 0"
print all
let supply_on = -i(vsupply)
set supply_on_value = "$&supply_on"
.include ../build/gate/settle_gate_off.inc
op
let idd_gate_code0_ua = 1e6 * ($supply_on_value + i(vsupply))
echo "idd_gate_code0_ua = $&idd_gate_code0_ua"

* code 63
foreach bit vc0 vc1 vc2 vc3 vc4 vc5
  alter $bit dc = $&vdd_level
end
alter rpump r = $&rin63
.include ../build/gate/settle_gate_on.inc
op
if abs(v(vreg) / vreg63_target - 1) gt 0.02
  echo "error: code 63 operating point is not the regulated one, vreg $&v(vreg)"
  quit 1
end
echo "state of code 63"
print all
let supply_on = -i(vsupply)
set supply_on_value = "$&supply_on"
.include ../build/gate/settle_gate_off.inc
op
let idd_gate_code63_ua = 1e6 * ($supply_on_value + i(vsupply))
echo "idd_gate_code63_ua = $&idd_gate_code63_ua"
rusage totalcputime
.endc
