* pump and phase generator from a stiff input: alpha, input load, phase generator supply
.param clock_start=1u supply_start={vdd} run_at=2.2u
.include ../build/taps/vreg.inc
.include pump_load.inc
.param vin={code < 32 ? vreg_code0 : vreg_code63}
.param rin_table={code < 32 ? pump_rin0 : pump_rin63}
.param pre_vreg={vin} pre_alpha={code < 32 ? pump_alpha0 : pump_alpha63} pre_scale=1 pre_drop=0 pre_lift=0
.csparam vin={vin} rin_table={rin_table} run_at={run_at} gate_switch={gate_switch} tran_step={tran_step}

.include mica_stimulus.inc

* stiff input with the regulator's decoupling
vinput input_source 0 {vin}
rinput input_source vreg 10
cinput vreg 0 0.4n

* phases start from the safe state on a clock edge, bypass released
vrun run_source 0 pwl(0 0 {run_at} 0 {run_at + 2n} {vdd})
rrun run_source run 1k
vbyp byp 0 0

xphase vdd vss vreg clk run byp pv nv ae be ao bo abyp bbyp lift mica_phasegen
xpump vreg pv nv ae be ao bo vpump vss mica_pump
chold vpump 0 1.3p
rleak vpump 0 10t

.include ../build/precharge/pump.inc

.control
if gate_switch eq 0
.include ../build/gate/pump_tran.inc
end
save v(vpump) v(vreg) vinput#branch vsupply#branch
tran $&tran_step 72u uic

* last 20 periods against the 20 before
meas tran vpump_early avg v(vpump) from=32u to=52u
meas tran vpump_v avg v(vpump) from=52u to=72u
meas tran vreg_v avg v(vreg) from=52u to=72u
let vpump_drift_pct = 100 * abs(vpump_v - vpump_early) / vpump_v
let alpha = 13 * vreg_v / (vpump_v - vreg_v) - 1

* input load as the regulator sees it
let input = -vinput#branch
meas tran iin avg input from=52u to=72u
let iin_ua = iin * 1e6
let rin_kohm = vreg_v / iin / 1e3
let rin_match_pct = 100 * abs(vreg_v / iin / rin_table - 1)
meas tran edge_charge integ input from=71u to=71.1u
meas tran rest_charge integ input from=71.4u to=71.5u
let cin_pf = 1e12 * (edge_charge - rest_charge) / vreg_v

* phase generator supply
let supply = -vsupply#branch
meas tran idd avg supply from=52u to=72u
let idd_phase_ua = idd * 1e6

echo "vpump_v = $&vpump_v"
echo "vpump_drift_pct = $&vpump_drift_pct"
echo "alpha = $&alpha"
echo "iin_ua = $&iin_ua"
echo "rin_kohm = $&rin_kohm"
echo "rin_match_pct = $&rin_match_pct"
echo "cin_pf = $&cin_pf"
echo "idd_phase_ua = $&idd_phase_ua"
rusage totalcputime
.endc
