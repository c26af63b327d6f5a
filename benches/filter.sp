MICA-LIFT output filter, released bypass, corner frequency
.param vpump_dc=10.1 rpump=10k
.csparam vpump_dc={vpump_dc}

.include filter_bench.inc
.control
.include filter_state.inc
ac dec 40 1m 100
let gain = abs(v(vbias)/v(vpump))
meas ac corner when gain=0.70711 fall=1
echo "corner_hz = $&corner"
rusage totalcputime
.endc
.end
