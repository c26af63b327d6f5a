MICA-LIFT pump from a stiff input at code 63, alpha and input load
.param vin=0.744 alpha0=0.006 clock_start=1u supply_start={vdd}
.csparam vin={vin}
* a tight truncation tolerance and 1 fF on every node carry the run across the half-period
* crossovers, where looser settings stop with timestep too small
.options trtol=1 cshunt=1e-15 gmin=1e-15

.include mica_stimulus.inc

* stiff input with the regulator's decoupling
vinput input_source 0 {vin}
rinput input_source vreg 10
cinput vreg 0 0.4n

* phases running, bypass released
vrun run_source 0 {vdd}
rrun run_source run 1k
vbyp byp 0 0

xphase vdd vss vreg clk run byp pv nv ae be ao bo abyp bbyp lift mica_phasegen
xpump vreg pv nv ae be ao bo vpump vss mica_pump
chold vpump 0 1.3p
rleak vpump 0 10t

.ic v(xpump.n1)={vin*(1 + 1/(1+alpha0))} v(xpump.n2)={vin*(1 + 2/(1+alpha0))}
+ v(xpump.n3)={vin*(1 + 3/(1+alpha0))} v(xpump.n4)={vin*(1 + 4/(1+alpha0))}
+ v(xpump.n5)={vin*(1 + 5/(1+alpha0))} v(xpump.n6)={vin*(1 + 6/(1+alpha0))}
+ v(xpump.n7)={vin*(1 + 7/(1+alpha0))} v(xpump.n8)={vin*(1 + 8/(1+alpha0))}
+ v(xpump.n9)={vin*(1 + 9/(1+alpha0))} v(xpump.n10)={vin*(1 + 10/(1+alpha0))}
+ v(xpump.n11)={vin*(1 + 11/(1+alpha0))} v(xpump.n12)={vin*(1 + 12/(1+alpha0))}
+ v(xpump.n13)={vin*(1 + 13/(1+alpha0))} v(vpump)={vin*(1 + 13/(1+alpha0))}

.control
save v(vpump) vinput#branch vsupply#branch
tran 100n 150u
meas tran vpump_early avg v(vpump) from=110u to=130u
meas tran vpump_v avg v(vpump) from=130u to=150u
let vpump_drift_pct = 100 * abs(vpump_v - vpump_early) / vpump_v
let alpha = 13 * vin / (vpump_v - vin) - 1
let input = -vinput#branch
meas tran iin avg input from=130u to=150u
let iin_ua = iin * 1e6
let rin_kohm = vin / iin / 1e3
let supply = -vsupply#branch
meas tran idd avg supply from=130u to=150u
let idd_phase_ua = idd * 1e6
echo "vpump_v = $&vpump_v"
echo "vpump_drift_pct = $&vpump_drift_pct"
echo "alpha = $&alpha"
echo "iin_ua = $&iin_ua"
echo "rin_kohm = $&rin_kohm"
echo "idd_phase_ua = $&idd_phase_ua"
rusage totalcputime
.endc
.end
