mica-lift regulator loop gain by voltage injection at fb
.param code=0
.include pump_load.inc
.param rpump={pump_rin0 + (pump_rin63 - pump_rin0)*code/63}
.param cpump={pump_cin0 + (pump_cin63 - pump_cin0)*code/63}
.param bit0={floor(code/1) - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}
.param bit5={floor(code/32) - 2*floor(code/64)}

* supply, enable and code
vdd vdd 0 {vdd}
ven en 0 {vdd}
vbleed bleed 0 0
vc0 c0 0 {vdd*bit0}
vc1 c1 0 {vdd*bit1}
vc2 c2 0 {vdd*bit2}
vc3 c3 0 {vdd*bit3}
vc4 c4 0 {vdd*bit4}
vc5 c5 0 {vdd*bit5}

* reference
vref vrefs 0 0.3
rref vrefs vref 10k

* blocks
xbias vdd 0 en ibias mica_bias
xreg vdd 0 en bleed vref fbo ibias vreg mica_regulator
xdiv vdd 0 vreg c0 c1 c2 c3 c4 c5 fbd mica_divider

* loop break
* the fb input is a gate behind the switch tree, so it is far above the tap impedance at crossover and a voltage injection alone reads the loop gain
vinj fbo fbd dc 0 ac 1

* pump input measured by the pump bench, and the routing estimates of mica_core
rpump vreg 0 {rpump}
cpump vreg 0 {cpump}
cvreg vreg 0 0.3p
cfb fbd 0 20f
.csparam vddc={vdd}

.options method=gear reltol=1e-4
.control
op
let vreg_op=v(vreg)
let rpump_kohm=@rpump[resistance]/1e3
echo "vreg_v = $&vreg_op"
echo "pump_rin_kohm = $&rpump_kohm"
ac dec 40 1 100meg
let tloop=-v(fbd)/v(fbo)
let tdb=db(tloop)
let tph=180/pi*cph(tloop)
meas ac a0 find tdb at=1
meas ac ugf when tdb=0 fall=1
meas ac phase_ugf find tph when tdb=0 fall=1
meas ac gm_at find tdb when tph=-180 fall=1
let ugf_khz=ugf/1e3
let pm=phase_ugf+180
let gmdb=-gm_at
echo "dc_loop_gain_db = $&a0"
echo "ugf_khz = $&ugf_khz"
echo "phase_margin_deg = $&pm"
echo "gain_margin_db = $&gmdb"

* bleed high, as during start-up
alter vbleed dc=$&vddc
op
ac dec 40 1 100meg
let tloop=-v(fbd)/v(fbo)
let tdb=db(tloop)
let tph=180/pi*cph(tloop)
meas ac ugf_bleed when tdb=0 fall=1
meas ac phase_ugf_bleed find tph when tdb=0 fall=1
meas ac gm_at_bleed find tdb when tph=-180 fall=1
let pm_bleed=phase_ugf_bleed+180
let gmdb_bleed=-gm_at_bleed
echo "phase_margin_bleed_deg = $&pm_bleed"
echo "gain_margin_bleed_db = $&gmdb_bleed"
rusage totalcputime
.endc
.end
