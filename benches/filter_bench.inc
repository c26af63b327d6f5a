* pump side and control phases
vpump pin vss dc {vpump_dc} ac 1
rpump pin vpump {rpump}
vss vss 0 0
vabyp abyp_in vss 0
rabyp abyp_in abyp 1k
vbbyp bbyp_in vss {vdd}
rbbyp bbyp_in bbyp 1k
vlift lift_in vss pulse(0 {vdd} 0 2n 2n 498n 1u)
rlift lift_in lift 1k

xdut vpump vbias abyp bbyp lift vss mica_filter

* routing and mems load
rroute vbias pad 1k
croute pad vss 1p
cmems pad vss 5p
rmems pad vss 10t

* bypass cell state for the small-signal runs
* an operating point cannot hold a pumped rail or a bootstrapped gate, so the
* hold-off rail, gate and clamp node are set relative to vpump from the transient
vhold hold_set vpump 0
rhold hold_set xdut.xbyp.hold 1e18
vgate gate_set vpump 0
rgate gate_set xdut.xbyp.g 1e18
vx x_set vpump 0
rx x_set xdut.xbyp.x 1e18

* a start near the answer, because the 10 tohm nodes defeat gmin stepping at ss_cold
.nodeset v(vbias)={vpump_dc-0.2} v(pad)={vpump_dc-0.2}
.ic v(pin)={vpump_dc} v(vpump)={vpump_dc} v(vbias)=10.0 v(pad)=10.0 v(xdut.xbyp.hold)={vpump_dc+0.3} v(xdut.xbyp.fly)={vpump_dc} v(xdut.xbyp.g)={vpump_dc+0.3} v(xdut.xbyp.x)={vpump_dc+0.3-0.7}
