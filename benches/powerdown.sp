MICA-LIFT supply current in power-down, clock running
.param supply_start=0 clock_start=5u

.include mica_stimulus.inc
.include ../circuits/mica_lift.spice

* en low throughout
venable enable_source 0 0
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
save v(xdut.xcore.vreg) v(xdut.run) vsupply#branch
tran 10n 60u
let supply = -vsupply#branch
meas tran idd_off avg supply from=40u to=60u
let idd_off_na = idd_off * 1e9
meas tran vreg_off max v(xdut.xcore.vreg) from=40u to=60u
let vreg_off_v = vreg_off
echo "idd_off_na = $&idd_off_na"
echo "vreg_off_v = $&vreg_off_v"
rusage totalcputime
.endc
.end
