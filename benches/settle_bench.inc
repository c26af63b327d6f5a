.include mica_stimulus.inc

* released bypass, phases running, code from the run's parameter
vrun run_source 0 {vdd}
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

* filter copy for the dc drop at the settled vpump, same load
* an operating point cannot hold the pumped hold-off rail or the bootstrapped
* gate, so these are set relative to vpump from the transient
vpump_copy copy_source 0 {vpump_target}
rpump_copy copy_source vpump_copy 10k
vabyp_copy abyp_copy 0 0
vbbyp_copy bbyp_copy 0 {vdd}
vlift_copy lift_copy 0 0
xcopy vpump_copy vbias_copy abyp_copy bbyp_copy lift_copy vss mica_filter
rroute_copy vbias_copy pad_copy 1k
croute_copy pad_copy 0 1p
cmems_copy pad_copy 0 5p
rmems_copy pad_copy 0 10t
vhold_copy hold_set vpump_copy 0.35
rhold_copy hold_set xcopy.xbyp.hold 1
vgate_copy gate_set vpump_copy 0.35
rgate_copy gate_set xcopy.xbyp.g 1
vx_copy x_set vpump_copy -0.8
rx_copy x_set xcopy.xbyp.x 1
.csparam vdd_level={vdd}
.nodeset v(vbias_copy)={vpump_target-0.2} v(pad_copy)={vpump_target-0.2}

.include settle_precharge.inc

