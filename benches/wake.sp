MICA-LIFT wake at code 63, sequencer in the loop
.param supply_start=0 clock_start=20u enable_at=30u

.include mica_stimulus.inc
.include ../circuits/mica_lift.spice

* supply ramps with en held low
venable enable_source 0 pwl(0 0 {enable_at} 0 {enable_at+2n} {vdd})
renable enable_source en 100

* code 63
vcode code_source 0 {vdd}
rc0 code_source c0 1k
rc1 code_source c1 1k
rc2 code_source c2 1k
rc3 code_source c3 1k
rc4 code_source c4 1k
rc5 code_source c5 1k

xdut vdd vss clk vref en c0 c1 c2 c3 c4 c5 vbias ready mica_lift

.control
.include ../build/gate/wake_tran.inc
save v(vbias) v(pad) v(ready) v(en) v(xdut.xcore.vpump) v(xdut.xcore.vreg) v(xdut.byp) v(xdut.run) vsupply#branch
tran 100n 1.15m uic
let vdd_half = v(en)[length(v(en)) - 1] / 2
meas tran enable_time when v(en)=vdd_half rise=1
meas tran release_time when v(xdut.byp)=vdd_half fall=1
meas tran ready_time when v(ready)=vdd_half rise=1
meas tran vout_end avg v(vbias) from=1.12m to=1.15m
let vout_code63_v = vout_end
meas tran vpump_end avg v(xdut.xcore.vpump) from=1.12m to=1.15m
let vpump_v = vpump_end
meas tran vreg_end avg v(xdut.xcore.vreg) from=1.12m to=1.15m
let vreg_v = vreg_end
let vbias_90 = 0.9 * vout_end
meas tran rise90_time when v(vbias)=vbias_90 rise=1
let release_us = (release_time - enable_time) * 1e6
let ready_us = (ready_time - enable_time) * 1e6
let rise90_us = (rise90_time - enable_time) * 1e6
let supply = -vsupply#branch
meas tran idd_end avg supply from=1.12m to=1.15m
let idd_wake_ua = idd_end * 1e6
echo "vout_code63_v = $&vout_code63_v"
echo "vpump_v = $&vpump_v"
echo "vreg_v = $&vreg_v"
echo "release_us = $&release_us"
echo "ready_us = $&ready_us"
echo "rise90_us = $&rise90_us"
echo "idd_wake_ua = $&idd_wake_ua"
rusage totalcputime
.endc
.end
