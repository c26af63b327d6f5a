MICA-LIFT output filter, output error 1 s after the bypass release
.param code=63 vpump_code0=6.2 vpump_code63=10.2 rpump=1.3meg
.param vpump_dc={vpump_code0 + (vpump_code63 - vpump_code0)*(pwr(10, 0.0704*code/20) - 1)/(pwr(10, 0.0704*63/20) - 1)}
.csparam vpump_dc={vpump_dc} code={code}

* pump as its thevenin equivalent at the code, open-circuit level between the measured ends on
* the code law; the released bypass is held at its lifted levels (filter_op.inc)
.include filter_bench.inc
.control
.include filter_state.inc
let release_error_pct = 100 * abs($vbias_release / vbias_dc - 1)
let vbias_dc_v = vbias_dc
echo "vbias_dc_v = $&vbias_dc_v"
echo "release_error_pct = $&release_error_pct"
rusage totalcputime
.endc
.end
