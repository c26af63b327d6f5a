MICA-LIFT pump and phase generator from a stiff input, gate current off, 1 ns steps
* the reference for pump_gate: the same steps, so the two differ only in gate current
.param code=63 gate_switch=0 tran_step=1n
.include pump.inc
.end
