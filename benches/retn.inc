* return from a power-down at code 63, re-enabled at the run's code
.param clock_start={off_time} supply_start=0 enable_at={off_time + 10u}
.param vout_target={6.0*pwr(10, 0.0704*code/20)}
.include ../build/taps/vreg.inc
.include pump_load.inc
.param pre_vreg={vreg_code63} pre_alpha={pump_alpha63} pre_scale=1 pre_drop=0.2 pre_lift=0.35
.param stop_time={enable_at + 1.07m}
.csparam enable_time={enable_at} vout_target={vout_target} stop_time={stop_time}

.include mica_stimulus.inc
.include ../circuits/mica_lift.spice

* en low with the clock stopped, then high at the new code
venable enable_source 0 pwl(0 0 {enable_at} 0 {enable_at + 2n} {vdd})
renable enable_source en 100
vc0 c0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vc3 c3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vc4 c4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vc5 c5 0 {vdd*(floor(code/32) - 2*floor(code/64))}

xdut vdd vss clk vref en c0 c1 c2 c3 c4 c5 vbias ready mica_lift

.include ../build/precharge/retn.inc
.ic v(pad)={vreg_code63*(1 + 13/(1 + pump_alpha63)) - 0.2}
.include ../build/probes/retn_saves.inc
.save v(xdut.xcore.vpump) v(vbias) v(ready) v(en)
.control
.include ../build/gate/retn_tran.inc
tran 100n $&stop_time 0 2m uic
let gap = abs(v(xdut.xcore.vpump) - v(vbias))
let gap_max_v = vecmax(gap)
let vdd_half = v(en)[length(v(en)) - 1] / 2
meas tran ready_time when v(ready)=vdd_half rise=1
meas tran vbias_ready find v(vbias) when v(ready)=vdd_half rise=1
let stop = length(time) - 1
let final_from = stop_time - 20u
meas tran vbias_final avg v(vbias) from=$&final_from to=$&stop_time
let outside = abs(v(vbias) - vbias_final) gt 0.01 * vbias_final
let last_outside = vecmax(time * outside)
let recover_us = (last_outside - enable_time) * 1e6
let ready_us = (ready_time - enable_time) * 1e6
let ready_error_pct = 100 * abs(vbias_ready / vout_target - 1)
echo "gap_max_v = $&gap_max_v"
echo "recover_us = $&recover_us"
echo "ready_us = $&ready_us"
echo "vbias_ready_v = $&vbias_ready"
echo "ready_error_pct = $&ready_error_pct"
rusage totalcputime
.endc
.include ../build/probes/retn_probes.inc
