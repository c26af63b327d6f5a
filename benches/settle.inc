* whole macro at one code from the pump's periodic steady state, found by mica.pump at the
* regulator's loaded vreg, every other block in its loaded operating point, bypass released
* the phases start at once: the regulator leaves its operating point with the pump's current, and
* waiting without the pump charged vreg up by several millivolts before the first edge
.param clock_start=50n supply_start={vdd} run_at=50n
.param stop_time={run_at + periods*1u} window={min(20, floor(periods/2))}
.csparam run_at={run_at} stop_time={stop_time} periods={periods} window={window}

.include mica_stimulus.inc
* the macro's top level, not a listed cell, so that the drawn pump's extraction stays in
.include ../circuits/mica_core.spice

* phases start on a clock edge, bypass released
vrun run_source 0 pwl(0 0 {run_at} 0 {run_at + 2n} {vdd})
rrun run_source run 1k
vbyp byp_source 0 0
rbyp byp_source byp 1k
vbleed bleed_source 0 0
rbleed bleed_source bleed 1k
venable enable_source 0 {vdd}
renable enable_source en 1k
vc0 c0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vc3 c3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vc4 c4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vc5 c5 0 {vdd*(floor(code/32) - 2*floor(code/64))}

xdut vdd vss clk vref en run byp bleed c0 c1 c2 c3 c4 c5 vbias mica_core

.control
* written into the run folder by mica.settle from the netlist that is simulated
.include gate_tran.inc
save v(xdut.vpump) v(xdut.vreg) vsupply#branch
* the operating point holds the pre-charged nodes, so every device starts with its charge; under
* uic the kit's osdi models start from zero charge whatever the .ic, which emptied the vreg
* decoupling and restarted the regulator
tran 100n $&stop_time

* cycle averages, then the last window of at most 20 periods against the one before
let k = 0
while k < periods
  let from = run_at + k*1u
  let to = from + 1u
  meas tran period_avg avg v(xdut.vpump) from=$&from to=$&to
  echo "period $&k = $&period_avg"
  let k = k + 1
end
let late_from = stop_time - window*1u
let early_from = stop_time - 2*window*1u
meas tran vpump_early avg v(xdut.vpump) from=$&early_from to=$&late_from
meas tran vpump_late avg v(xdut.vpump) from=$&late_from to=$&stop_time
meas tran vreg_low min v(xdut.vreg) from=$&late_from to=$&stop_time
meas tran vreg_avg avg v(xdut.vreg) from=$&late_from to=$&stop_time
meas tran vreg_high max v(xdut.vreg) from=$&late_from to=$&stop_time
let current = -vsupply#branch
meas tran idd avg current from=$&late_from to=$&stop_time
let vpump_drift_pct = 100 * abs(vpump_late - vpump_early) / vpump_late
let alpha = 13 * vreg_avg / (vpump_late - vreg_avg) - 1
let idd_tran_ua = idd * 1e6
echo "vpump_v = $&vpump_late"
echo "vpump_drift_pct = $&vpump_drift_pct"
echo "vreg_min_v = $&vreg_low"
echo "vreg_mean_v = $&vreg_avg"
echo "vreg_max_v = $&vreg_high"
echo "alpha = $&alpha"
echo "idd_tran_ua = $&idd_tran_ua"
rusage totalcputime

.endc
