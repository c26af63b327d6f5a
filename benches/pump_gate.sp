MICA-LIFT pump and phase generator from a stiff input, gate current on
* gate current on stops on a NaN without 1 ns step marks (tool notes), so this runs in make long
* against pump_fine, which has the same start and steps with gate current off
.param code=63 tran_step=1n
.include pump.inc
.param vin={code < 32 ? vreg_code0 : vreg_code63} iload=0 run_at=2.2u stop_at=1
.param pre_vreg={vin} pre_alpha={code < 32 ? pump_alpha0 : pump_alpha63} pre_scale=1 pre_drop=0 pre_lift=0
.csparam tran_step={tran_step}
.include ../build/precharge/pump.inc

.control
save v(vpump) v(vreg) vinput#branch vsupply#branch
tran $&tran_step 72u uic

* last 20 periods against the 20 before
meas tran vpump_early avg v(vpump) from=32u to=52u
meas tran vpump_v avg v(vpump) from=52u to=72u
meas tran vreg_v avg v(vreg) from=52u to=72u
let vpump_drift_pct = 100 * abs(vpump_v - vpump_early) / vpump_v
let input = -vinput#branch
meas tran iin avg input from=52u to=72u
let iin_ua = iin * 1e6
let supply = -vsupply#branch
meas tran idd avg supply from=52u to=72u
let idd_phase_ua = idd * 1e6

echo "vpump_v = $&vpump_v"
echo "vpump_drift_pct = $&vpump_drift_pct"
echo "vreg_v = $&vreg_v"
echo "iin_ua = $&iin_ua"
echo "idd_phase_ua = $&idd_phase_ua"
rusage totalcputime
.endc
.end
