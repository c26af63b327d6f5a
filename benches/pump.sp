MICA-LIFT pump and phase generator from a stiff input, gate current off
.param code=63 gate_switch=0 tran_step=100n
.include pump.inc
.end
