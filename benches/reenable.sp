MICA-LIFT output filter, enable at code 0 after settling at code 63
.param vpump_high=10.2 vpump_low=6.2 rpump=1.3meg vout_target=6.0
.param enable_at=20u bypass_clocks=1024
.param ready_at={enable_at + bypass_clocks*1u} stop_at={enable_at + bypass_clocks*1u + 40u}
.param vpump_dc={vpump_high}
.csparam vpump_dc={vpump_dc} ready_at={ready_at} stop_at={stop_at} vout_target={vout_target}
.options reltol=1e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-14

* pump as its thevenin equivalent, code 63 level, then code 0 from the enable
* the datum is the pump side, as in filter_bench.inc, so vss carries the negated level
vpump pin vss pwl(0 {vpump_high} {enable_at} {vpump_high} {enable_at + 1u} {vpump_low})
rpump pin vpump {rpump}
vss vss 0 pwl(0 {-vpump_high} {enable_at} {-vpump_high} {enable_at + 1u} {-vpump_low})

* phases as the phase generator drives them, 1 mhz from clock edges at whole microseconds
* bypass phases for the 1024 clocks from the enable, lift before the enable and after the release
vabyp abyp_in vss pulse(0 {vdd} {enable_at + 16n} 2n 2n 498n 1u {bypass_clocks})
rabyp abyp_in abyp 5k
vbbyp bbyp_in vss pulse({vdd} 0 {enable_at + 35n} 2n 2n 465n 1u {bypass_clocks})
rbbyp bbyp_in bbyp 5k
vlift lift_mid vss pulse(0 {vdd} 0 2n 2n 498n 1u {enable_at/1u})
vliftrun lift_in lift_mid pulse(0 {vdd} {ready_at} 2n 2n 498n 1u)
rlift lift_in lift 5k

xdut vpump vbias abyp bbyp lift vss mica_filter

* routing and mems load
rroute vbias pad 1k
croute pad vss 1p
cmems pad vss 5p
rmems pad vss 10t

* held bypass state for the settled start, disconnected during the run
vhold hold_set vpump 0
rhold hold_set xdut.xbyp.hold 1e18
vgate gate_set vpump 0
rgate gate_set xdut.xbyp.g 1e18
vx x_set vpump 0
rx x_set xdut.xbyp.x 1e18
vfly fly_set vpump 0
rfly fly_set xdut.xbyp.fly 1e18

.param drop_guess=0 hold_start=0.3 gate_start=0.3 x_start=-0.4 fly_start=0
.nodeset v(vbias)={-drop_guess} v(pad)={-drop_guess}
.ic v(pin)=0 v(vpump)=0 v(vbias)={-drop_guess} v(pad)={-drop_guess}
+ v(xdut.xbyp.hold)={hold_start} v(xdut.xbyp.fly)={fly_start}
+ v(xdut.xbyp.g)={gate_start} v(xdut.xbyp.x)={x_start}

.include ../build/probes/reenable_saves.inc
.control
* settled code 63 state, with the enable moved past the settling runs
alterparam enable_at = 1000
reset
.include filter_state.inc

* enable at code 0 from the settled state
alterparam enable_at = 20u
reset
save v(vss) v(vpump) v(vbias) v(abyp) v(bbyp) v(lift) v(xdut.xbyp.hold) v(xdut.xbyp.g) v(xdut.xbyp.x) v(xdut.xbyp.fly)
tran 2n $&stop_at
let vbias_wave = v(vbias) - v(vss)
let vpump_wave = v(vpump) - v(vss)
meas tran vbias_ready find vbias_wave at=$&ready_at
meas tran vpump_ready find vpump_wave at=$&ready_at
let rail_wave = v(xdut.xbyp.hold) - v(vpump)
meas tran rail_ready find rail_wave at=$&ready_at
meas tran rail_max max rail_wave from=1u to=$&stop_at
meas tran lift_end avg rail_wave from=$&ready_at to=$&stop_at
let gap = abs(v(vbias) - v(vpump))
meas tran gap_ready find gap at=$&ready_at
let vbias_ready_error_pct = 100 * abs(vbias_ready / vout_target - 1)
echo "vbias_ready_error_pct = $&vbias_ready_error_pct"
rusage totalcputime
.endc
.include ../build/probes/reenable_probes.inc
.end
