MICA-LIFT output noise at code 63, estimate from .noise
.param vpump_dc=10.25 rpump=1.3meg
.csparam vpump_dc={vpump_dc}

* the pump is its equivalent output resistance, 13 stages / (1 MHz x 10 pF), whose thermal
* noise stands in for the pump's own. ngspice has no periodic noise analysis, so this is an estimate.
.include filter_bench.inc
.control
.include filter_state.inc

delete all
noise v(vbias, vss) vpump dec 40 20 20k
let vout_noise_uvrms = onoise_total * 1e6
echo "vout_noise_uvrms = $&vout_noise_uvrms"
rusage totalcputime
.endc
.end
