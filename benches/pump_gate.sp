MICA-LIFT pump and phase generator from a stiff input, gate current on
* gate current on stops on a NaN without 1 ns step marks (tool notes), so this runs in make long
.param code=63 gate_switch=1 tran_step=1n
.include pump.inc
.end
