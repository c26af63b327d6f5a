MICA-LIFT cold-start stress, bypass on, code from the run
.param code=63 clock_start=11u supply_start=0

.include mica_stimulus.inc
* the macro's top level, not a listed cell, so that the drawn pump's extraction stays in
.include ../circuits/mica_core.spice

* sequencer levels during a start: run, bypass and bleed high
venable enable_source 0 pwl(0 0 12u 0 12.002u {vdd})
renable enable_source en 1k
vrun run_source 0 pwl(0 0 13u 0 13.002u {vdd})
rrun run_source run 1k
vbyp byp_source 0 pwl(0 0 13u 0 13.002u {vdd})
rbyp byp_source byp 1k
vbleed bleed_source 0 pwl(0 0 13u 0 13.002u {vdd})
rbleed bleed_source bleed 1k
vc0 c0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vc3 c3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vc4 c4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vc5 c5 0 {vdd*(floor(code/32) - 2*floor(code/64))}

xdut vdd vss clk vref en run byp bleed c0 c1 c2 c3 c4 c5 vbias mica_core

.include ../build/probes/stress_saves.inc
.save v(xdut.vpump) v(vbias)
.control
.include ../build/gate/stress_tran.inc
tran 100n 310u uic
let gap = abs(v(xdut.vpump) - v(vbias))
let gap_max_v = vecmax(gap)
meas tran vbias_end avg v(vbias) from=300u to=310u
echo "gap_max_v = $&gap_max_v"
echo "vbias_end_v = $&vbias_end"
rusage totalcputime
.endc
.include ../build/probes/stress_probes.inc
.end
