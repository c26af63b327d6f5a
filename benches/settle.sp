MICA-LIFT settled output at codes 0 and 63, from pre-charges 3% high and 3% low
.param code=63 start=1.03 clock_start=1u supply_start={vdd}
.param vout_target={6.0*pwr(10, 0.0704*code/20)}
.param vpump_target={vout_target + 0.2}
.param vreg_target={vpump_target/13.6}
.param step_target={(vpump_target - vreg_target)/13}

.include settle_bench.inc

.control
set start_list = ( 1.03 0.97 )
let vout = vector(4)
let vpump_end = vector(4)
let drift = vector(4)
let vreg_low = vector(4)
let vreg_mean = vector(4)
let vreg_high = vector(4)
let supply = vector(4)
let index = 0
foreach code 0 63
  foreach start $start_list
    .include settle_run.inc
    setplot const
    let vout[index] = $vout_value
    let vpump_end[index] = $vpump_value
    let drift[index] = $drift_value
    let vreg_low[index] = $vreg_min_value
    let vreg_mean[index] = $vreg_value
    let vreg_high[index] = $vreg_max_value
    let supply[index] = $idd_value
    let index = index + 1
  end
end

setplot const
* figures
let vout_code0_v = (vout[0] + vout[1]) / 2
let vout_code63_v = (vout[2] + vout[3]) / 2
let spread0 = 100 * abs(vout[0] - vout[1]) / vout_code0_v
let spread63 = 100 * abs(vout[2] - vout[3]) / vout_code63_v
let start_spread_pct = spread0
if spread63 gt spread0
  let start_spread_pct = spread63
end
let vpump_drift_pct = vecmax(drift)
let vpump_code0_v = (vpump_end[0] + vpump_end[1]) / 2
let vpump_code63_v = (vpump_end[2] + vpump_end[3]) / 2
let vreg_code0_mean_v = (vreg_mean[0] + vreg_mean[1]) / 2
let vreg_code63_mean_v = (vreg_mean[2] + vreg_mean[3]) / 2
let vreg_code0_min_v = vecmin(vreg_low[0,1])
let vreg_code0_max_v = vecmax(vreg_high[0,1])
let vreg_code63_min_v = vecmin(vreg_low[2,3])
let vreg_code63_max_v = vecmax(vreg_high[2,3])
let alpha_code0 = 13 * vreg_code0_mean_v / (vpump_code0_v - vreg_code0_mean_v) - 1
let alpha_code63 = 13 * vreg_code63_mean_v / (vpump_code63_v - vreg_code63_mean_v) - 1
let idd_code63_ua = 1e6 * (supply[2] + supply[3]) / 2
let idd_code0_ua = 1e6 * (supply[0] + supply[1]) / 2
echo "vout_code0_v = $&vout_code0_v"
echo "vout_code63_v = $&vout_code63_v"
echo "start_spread_pct = $&start_spread_pct"
echo "vpump_drift_pct = $&vpump_drift_pct"
echo "vpump_code0_v = $&vpump_code0_v"
echo "vpump_code63_v = $&vpump_code63_v"
echo "vreg_code0_min_v = $&vreg_code0_min_v"
echo "vreg_code0_mean_v = $&vreg_code0_mean_v"
echo "vreg_code0_max_v = $&vreg_code0_max_v"
echo "vreg_code63_min_v = $&vreg_code63_min_v"
echo "vreg_code63_mean_v = $&vreg_code63_mean_v"
echo "vreg_code63_max_v = $&vreg_code63_max_v"
echo "alpha_code0 = $&alpha_code0"
echo "alpha_code63 = $&alpha_code63"
echo "idd_code63_ua = $&idd_code63_ua"
echo "idd_code0_ua = $&idd_code0_ua"
rusage totalcputime
.endc
.end
