mica-lift regulator dc levels, quiescent and power-down current
.param rpump0=150k rpump63=250k
.param gain=13.6 drop=0.12
.param vreg0={(6.0 + drop)/gain}
.param vreg63={(6.0*pwr(10, 0.0704*63/20) + drop)/gain}

* supply, enable and code
vdd vdd 0 {vdd}
ven en 0 {vdd}
vbleed bleed 0 0
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0

* reference
vref vrefs 0 0.3
rref vrefs vref 10k

* blocks
xbias vdd 0 en ibias mica_bias
xreg vdd 0 en bleed vref fb ibias vreg mica_regulator
xdiv vdd 0 vreg c0 c1 c2 c3 c4 c5 fb mica_divider

* pump input, placeholder
rpump vreg 0 {rpump0}
.csparam vreg0={vreg0} vreg63={vreg63} rpump63={rpump63} vddc={vdd}

.options method=gear reltol=1e-4
.control
* code 0, pump load
op
let vgate=v(xreg.gate)
let err=100*abs(v(vreg)/vreg0-1)
echo "vreg_code0_v = $&v(vreg)"
echo "vgate_code0_v = $&vgate"
set err0=$&err

* code 0, divider alone
alter rpump r=1e12
op
let vgate=v(xreg.gate)
let err=100*abs(v(vreg)/vreg0-1)
echo "vreg_code0_light_v = $&v(vreg)"
echo "vgate_code0_light_v = $&vgate"
set err1=$&err

* code 63, divider alone
foreach bit vc0 vc1 vc2 vc3 vc4 vc5
  alter $bit dc=$&vddc
end
op
let vgate=v(xreg.gate)
let err=100*abs(v(vreg)/vreg63-1)
echo "vreg_code63_light_v = $&v(vreg)"
echo "vgate_code63_light_v = $&vgate"
set err2=$&err

* code 63, pump load
alter rpump r=$&rpump63
op
let vgate=v(xreg.gate)
let err=100*abs(v(vreg)/vreg63-1)
let idd_reg_ua=1e6*(-i(vdd)-v(vreg)/rpump63)
echo "vreg_code63_v = $&v(vreg)"
echo "vgate_code63_v = $&vgate"
echo "idd_reg_ua = $&idd_reg_ua"
set err3=$&err
let errors=vector(4)
let errors[0]=$err0
let errors[1]=$err1
let errors[2]=$err2
let errors[3]=$err3
let worst=vecmax(errors)
echo "vreg_err_pct = $&worst"

* power-down, from a transient because a failed op would pass for one
alter ven dc=0
tran 100n 20u
meas tran ioff avg i(vdd) from=15u to=20u
let idd_off_na=-ioff*1e9
echo "idd_off_na = $&idd_off_na"
rusage totalcputime
.endc
.end
