mica-lift regulator start-up from enable, bias included
.param code=63
.param rpump0=150k rpump63=250k cpump=20p
.param rpump={rpump0 + (rpump63 - rpump0)*code/63}
.param bit0={floor(code/1) - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}
.param bit5={floor(code/32) - 2*floor(code/64)}

* supplies, the bias on its own source to read its current
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* enable with bleed, as the sequencer raises both
ven en 0 pwl(0 0 5u 0 5.1u {vdd})
vbleed bleed 0 pwl(0 0 5u 0 5.1u {vdd})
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
xbias vddb 0 en ibias mica_bias
xreg vdd 0 en bleed vref fb ibias vreg mica_regulator
xdiv vdd 0 vreg c0 c1 c2 c3 c4 c5 fb mica_divider

* pump input, placeholder
rpump vreg 0 {rpump}
cpump vreg 0 {cpump}

.options method=gear reltol=1e-4
.save v(vreg) i(vddb)
.control
tran 20n 200u
meas tran vfinal avg v(vreg) from=180u to=200u
let vreg_error=abs(v(vreg)/vfinal-1)
meas tran tlast when vreg_error=0.01 cross=last
meas tran ibias_supply avg i(vddb) from=180u to=200u
meas tran ibias_off avg i(vddb) from=2u to=4u
let settle_us=(tlast-5u)*1e6
let bias_on_na=-ibias_supply*1e9
let bias_off_na=-ibias_off*1e9
echo "vreg_final_v = $&vfinal"
echo "settle_us = $&settle_us"
echo "bias_supply_on_na = $&bias_on_na"
echo "bias_supply_off_na = $&bias_off_na"
rusage totalcputime
.endc
.end
