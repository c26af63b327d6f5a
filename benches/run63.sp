MICA-LIFT settled output at code 63, typical corner, from the target's pre-charge
.param code=63 start=1.0 clock_start=1u supply_start={vdd}
.param vout_target={6.0*pwr(10, 0.0704*code/20)}
.param vpump_target={vout_target + 0.2}
.param vreg_target={vpump_target/13.6}
.param step_target={(vpump_target - vreg_target)/13}

.include settle_bench.inc

.control
set code = 63
set start = 1.0
.include settle_run.inc

echo "vreg_v = $vreg_value"
echo "vpump_v = $vpump_value"
echo "vbias_v = $vout_value"
rusage totalcputime
.endc
.end
