mica-lift regulator dc levels, gate-current shift, decoupling leakage, quiescent and power-down current
.include ../build/taps/vreg.inc
.include pump_load.inc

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

* pump input measured by the pump bench
rpump vreg 0 {pump_rin0}
.csparam vreg0={vreg_code0} vreg63={vreg_code63} rpump0={pump_rin0} rpump63={pump_rin63} vddc={vdd}

* from zero the operating point of one rhigh mismatch sample found a false state with the bottom
* string segment at 0 V and vreg 8% high, so vreg starts near its target
.nodeset v(vreg)={vreg_code0}

.options method=gear reltol=1e-4
.control
* code 0, pump load
op
let tap=v(fb)/v(vreg)
set tap0_pump=$&tap
let vgate=v(xreg.gate)
let err=100*abs(v(vreg)/vreg0-1)
let decap_leak_code0_na=1e9*@n.xreg.xd.nsg13_hv_nmos[ige]
let decap_code0_pf=1e12*@n.xreg.xd.nsg13_hv_nmos[cgg]
echo "vreg_code0_v = $&v(vreg)"
echo "vgate_code0_v = $&vgate"
echo "decap_leak_code0_na = $&decap_leak_code0_na"
echo "decap_code0_pf = $&decap_code0_pf"
set err0=$&err
set vreg0_on=$&v(vreg)

* code 0, divider alone
alter rpump r=1e12
op
let vgate=v(xreg.gate)
let err=100*abs(v(vreg)/vreg0-1)
let tap=v(fb)/v(vreg)
set tap0_light=$&tap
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
let tap=v(fb)/v(vreg)
set tap63_light=$&tap
echo "vreg_code63_light_v = $&v(vreg)"
echo "vgate_code63_light_v = $&vgate"
set err2=$&err

* code 63, pump load
alter rpump r=$&rpump63
op
let vgate=v(xreg.gate)
let err=100*abs(v(vreg)/vreg63-1)
let tap=v(fb)/v(vreg)
set tap63_pump=$&tap
let idd_reg_ua=1e6*(-i(vdd)-v(vreg)/rpump63)
let decap_leak_code63_na=1e9*@n.xreg.xd.nsg13_hv_nmos[ige]
let decap_code63_pf=1e12*@n.xreg.xd.nsg13_hv_nmos[cgg]
echo "vreg_code63_v = $&v(vreg)"
echo "vgate_code63_v = $&vgate"
echo "idd_reg_ua = $&idd_reg_ua"
echo "decap_leak_code63_na = $&decap_leak_code63_na"
echo "decap_code63_pf = $&decap_code63_pf"
set err3=$&err
set vreg63_on=$&v(vreg)
let errors=vector(4)
let errors[0]=$err0
let errors[1]=$err1
let errors[2]=$err2
let errors[3]=$err3
let worst=vecmax(errors)

* the load does not move the tap, so a tap that moved is a false operating point
let tap_shift0=abs($tap0_pump / $tap0_light - 1)
let tap_shift63=abs($tap63_pump / $tap63_light - 1)
if tap_shift0 gt 2e-4 or tap_shift63 gt 2e-4
  echo "regdc error: the tap moved with the load, a false operating point"
  quit 1
end
echo "vreg_err_pct = $&worst"

* a mismatch sample carries a drawn threshold shift on the pair; its run stops here, because only
* the vreg error row reads samples and the rest costs half the run
let drawn_shift=abs(@n.xreg.xp1.nsg13_lv_pmos[delvto])
if drawn_shift gt 0
  echo "mismatch_sample = 1"
  rusage totalcputime
  quit 0
end
echo "mismatch_sample = 0"

* gate current off, code 63 then code 0, pump load
.include ../build/gate/regdc_off.inc
op
set vreg63_off=$&v(vreg)
foreach bit vc0 vc1 vc2 vc3 vc4 vc5
  alter $bit dc=0
end
alter rpump r=$&rpump0
op
set vreg0_off=$&v(vreg)
let shift0=100*abs($vreg0_off / $vreg0_on - 1)
let shift63=100*abs($vreg63_off / $vreg63_on - 1)
let vreg_gate_shift_pct=shift0
if shift63 gt shift0
  let vreg_gate_shift_pct=shift63
end
echo "vreg_code0_gate_off_v = $vreg0_off"
echo "vreg_code63_gate_off_v = $vreg63_off"
echo "vreg_gate_shift_pct = $&vreg_gate_shift_pct"

* power-down with gate current back on, from a transient because a failed op would pass for one
.include ../build/gate/regdc_on.inc
alter ven dc=0
tran 100n 20u
meas tran ioff avg i(vdd) from=15u to=20u
let idd_off_na=-ioff*1e9
echo "idd_off_na = $&idd_off_na"
rusage totalcputime
.endc
.end
