* tolerances for picoampere currents on a 10 v node
.options reltol=1e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-14

* pump side and control phases
* the datum is the pump side, with vss at -vpump_dc: at 10 v a picoampere through the 55 mohm series
* resistor of a kit capacitor is a few rounding steps of the node voltage, and the held state drifts
vpump pin vss dc {vpump_dc} ac 1
rpump pin vpump {rpump}
vss vss 0 {-vpump_dc}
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
* hold-off rail, gate, clamp node and flying node are set relative to vpump from the transient
vhold hold_set vpump 0
rhold hold_set xdut.xbyp.hold 1e18
vgate gate_set vpump 0
rgate gate_set xdut.xbyp.g 1e18
vx x_set vpump 0
rx x_set xdut.xbyp.x 1e18
vfly fly_set vpump 0
rfly fly_set xdut.xbyp.fly 1e18

* start at the release, vbias at vpump
* filter_op.inc moves the bypass cell to its lifted levels and vbias to the settled drop
.param drop_guess=0 hold_start=0.3 gate_start=0.3 x_start=-0.4 fly_start=0
.nodeset v(vbias)={-drop_guess} v(pad)={-drop_guess}
.ic v(pin)=0 v(vpump)=0 v(vbias)={-drop_guess} v(pad)={-drop_guess}
+ v(xdut.xbyp.hold)={hold_start} v(xdut.xbyp.fly)={fly_start}
+ v(xdut.xbyp.g)={gate_start} v(xdut.xbyp.x)={x_start}
