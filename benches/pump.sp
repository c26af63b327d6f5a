pump core with its phase generator, settled at two vreg levels, loaded, and from cold
.options method=gear reltol=1e-4

.param alpha_est=0.006 iextra=100n
.param vlo=0.44 vhi=0.74
.param slo={vlo/(1+alpha_est)} shi={vhi/(1+alpha_est)} dstep={iextra/1meg/10p}

vsup vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 500n 1n 1n 499n 1000n)
vrun run 0 pwl(0 0 5n {vdd})
vbyp byp 0 {vdd}

* vreg 0.44 v
vsrc_lo vs_lo 0 {vlo}
vmeas_lo vs_lo vsm_lo 0
rsrc_lo vsm_lo vreg_lo 10
cdec_lo vreg_lo 0 0.4n
vdd_lo vdd vdd_lo 0
xpg_lo vdd_lo 0 vreg_lo clk run byp pv_lo nv_lo ae_lo be_lo ao_lo bo_lo abyp_lo bbyp_lo lift_lo mica_phasegen
xpump_lo vreg_lo pv_lo nv_lo ae_lo be_lo ao_lo bo_lo vpump_lo 0 mica_pump
cbyp_lo abyp_lo 0 52.5f
cbbyp_lo bbyp_lo 0 52.5f
clift_lo lift_lo 0 50f
cload_lo vpump_lo 0 2p
rroute_lo vpump_lo vmems_lo 1k
cmems_lo vmems_lo 0 5p
rmems_lo vmems_lo 0 10t
* settled values with both lines low
.ic v(xpump_lo.n1)={vlo} v(xpump_lo.n2)={vlo+slo} v(xpump_lo.n3)={vlo+2*slo} v(xpump_lo.n4)={vlo+3*slo} v(xpump_lo.n5)={vlo+4*slo} v(xpump_lo.n6)={vlo+5*slo} v(xpump_lo.n7)={vlo+6*slo} v(xpump_lo.n8)={vlo+7*slo} v(xpump_lo.n9)={vlo+8*slo} v(xpump_lo.n10)={vlo+9*slo} v(xpump_lo.n11)={vlo+10*slo} v(xpump_lo.n12)={vlo+11*slo} v(xpump_lo.n13)={vlo+12*slo}
.ic v(vpump_lo)={vlo+13*slo} v(vmems_lo)={vlo+13*slo}
.ic v(xpump_lo.xsw1.w)={vlo+slo} v(xpump_lo.xsw1.g)={vlo+slo} v(xpump_lo.xsw1.x)={vlo+slo-0.9*vdd}
.ic v(xpump_lo.xsw2.w)={vlo+2*slo} v(xpump_lo.xsw2.g)={vlo+2*slo} v(xpump_lo.xsw2.x)={vlo+2*slo-0.9*vdd}
.ic v(xpump_lo.xsw3.w)={vlo+3*slo} v(xpump_lo.xsw3.g)={vlo+3*slo} v(xpump_lo.xsw3.x)={vlo+3*slo-0.9*vdd}
.ic v(xpump_lo.xsw4.w)={vlo+4*slo} v(xpump_lo.xsw4.g)={vlo+4*slo} v(xpump_lo.xsw4.x)={vlo+4*slo-0.9*vdd}
.ic v(xpump_lo.xsw5.w)={vlo+5*slo} v(xpump_lo.xsw5.g)={vlo+5*slo} v(xpump_lo.xsw5.x)={vlo+5*slo-0.9*vdd}
.ic v(xpump_lo.xsw6.w)={vlo+6*slo} v(xpump_lo.xsw6.g)={vlo+6*slo} v(xpump_lo.xsw6.x)={vlo+6*slo-0.9*vdd}
.ic v(xpump_lo.xsw7.w)={vlo+7*slo} v(xpump_lo.xsw7.g)={vlo+7*slo} v(xpump_lo.xsw7.x)={vlo+7*slo-0.9*vdd}
.ic v(xpump_lo.xsw8.w)={vlo+8*slo} v(xpump_lo.xsw8.g)={vlo+8*slo} v(xpump_lo.xsw8.x)={vlo+8*slo-0.9*vdd}
.ic v(xpump_lo.xsw9.w)={vlo+9*slo} v(xpump_lo.xsw9.g)={vlo+9*slo} v(xpump_lo.xsw9.x)={vlo+9*slo-0.9*vdd}
.ic v(xpump_lo.xsw10.w)={vlo+10*slo} v(xpump_lo.xsw10.g)={vlo+10*slo} v(xpump_lo.xsw10.x)={vlo+10*slo-0.9*vdd}
.ic v(xpump_lo.xsw11.w)={vlo+11*slo} v(xpump_lo.xsw11.g)={vlo+11*slo} v(xpump_lo.xsw11.x)={vlo+11*slo-0.9*vdd}
.ic v(xpump_lo.xsw12.w)={vlo+12*slo} v(xpump_lo.xsw12.g)={vlo+12*slo} v(xpump_lo.xsw12.x)={vlo+12*slo-0.9*vdd}
.ic v(xpump_lo.xsw13.w)={vlo+13*slo} v(xpump_lo.xsw13.g)={vlo+13*slo} v(xpump_lo.xsw13.x)={vlo+13*slo-0.9*vdd}
.ic v(xpump_lo.xsw14.w)={vlo+13*slo} v(xpump_lo.xsw14.g)={vlo+13*slo} v(xpump_lo.xsw14.x)={vlo+13*slo-0.9*vdd}
.ic v(vreg_lo)={vlo}

* vreg 0.74 v
vsrc_hi vs_hi 0 {vhi}
vmeas_hi vs_hi vsm_hi 0
rsrc_hi vsm_hi vreg_hi 10
cdec_hi vreg_hi 0 0.4n
vdd_hi vdd vdd_hi 0
xpg_hi vdd_hi 0 vreg_hi clk run byp pv_hi nv_hi ae_hi be_hi ao_hi bo_hi abyp_hi bbyp_hi lift_hi mica_phasegen
xpump_hi vreg_hi pv_hi nv_hi ae_hi be_hi ao_hi bo_hi vpump_hi 0 mica_pump
cbyp_hi abyp_hi 0 52.5f
cbbyp_hi bbyp_hi 0 52.5f
clift_hi lift_hi 0 50f
cload_hi vpump_hi 0 2p
rroute_hi vpump_hi vmems_hi 1k
cmems_hi vmems_hi 0 5p
rmems_hi vmems_hi 0 10t
* settled values with both lines low
.ic v(xpump_hi.n1)={vhi} v(xpump_hi.n2)={vhi+shi} v(xpump_hi.n3)={vhi+2*shi} v(xpump_hi.n4)={vhi+3*shi} v(xpump_hi.n5)={vhi+4*shi} v(xpump_hi.n6)={vhi+5*shi} v(xpump_hi.n7)={vhi+6*shi} v(xpump_hi.n8)={vhi+7*shi} v(xpump_hi.n9)={vhi+8*shi} v(xpump_hi.n10)={vhi+9*shi} v(xpump_hi.n11)={vhi+10*shi} v(xpump_hi.n12)={vhi+11*shi} v(xpump_hi.n13)={vhi+12*shi}
.ic v(vpump_hi)={vhi+13*shi} v(vmems_hi)={vhi+13*shi}
.ic v(xpump_hi.xsw1.w)={vhi+shi} v(xpump_hi.xsw1.g)={vhi+shi} v(xpump_hi.xsw1.x)={vhi+shi-0.9*vdd}
.ic v(xpump_hi.xsw2.w)={vhi+2*shi} v(xpump_hi.xsw2.g)={vhi+2*shi} v(xpump_hi.xsw2.x)={vhi+2*shi-0.9*vdd}
.ic v(xpump_hi.xsw3.w)={vhi+3*shi} v(xpump_hi.xsw3.g)={vhi+3*shi} v(xpump_hi.xsw3.x)={vhi+3*shi-0.9*vdd}
.ic v(xpump_hi.xsw4.w)={vhi+4*shi} v(xpump_hi.xsw4.g)={vhi+4*shi} v(xpump_hi.xsw4.x)={vhi+4*shi-0.9*vdd}
.ic v(xpump_hi.xsw5.w)={vhi+5*shi} v(xpump_hi.xsw5.g)={vhi+5*shi} v(xpump_hi.xsw5.x)={vhi+5*shi-0.9*vdd}
.ic v(xpump_hi.xsw6.w)={vhi+6*shi} v(xpump_hi.xsw6.g)={vhi+6*shi} v(xpump_hi.xsw6.x)={vhi+6*shi-0.9*vdd}
.ic v(xpump_hi.xsw7.w)={vhi+7*shi} v(xpump_hi.xsw7.g)={vhi+7*shi} v(xpump_hi.xsw7.x)={vhi+7*shi-0.9*vdd}
.ic v(xpump_hi.xsw8.w)={vhi+8*shi} v(xpump_hi.xsw8.g)={vhi+8*shi} v(xpump_hi.xsw8.x)={vhi+8*shi-0.9*vdd}
.ic v(xpump_hi.xsw9.w)={vhi+9*shi} v(xpump_hi.xsw9.g)={vhi+9*shi} v(xpump_hi.xsw9.x)={vhi+9*shi-0.9*vdd}
.ic v(xpump_hi.xsw10.w)={vhi+10*shi} v(xpump_hi.xsw10.g)={vhi+10*shi} v(xpump_hi.xsw10.x)={vhi+10*shi-0.9*vdd}
.ic v(xpump_hi.xsw11.w)={vhi+11*shi} v(xpump_hi.xsw11.g)={vhi+11*shi} v(xpump_hi.xsw11.x)={vhi+11*shi-0.9*vdd}
.ic v(xpump_hi.xsw12.w)={vhi+12*shi} v(xpump_hi.xsw12.g)={vhi+12*shi} v(xpump_hi.xsw12.x)={vhi+12*shi-0.9*vdd}
.ic v(xpump_hi.xsw13.w)={vhi+13*shi} v(xpump_hi.xsw13.g)={vhi+13*shi} v(xpump_hi.xsw13.x)={vhi+13*shi-0.9*vdd}
.ic v(xpump_hi.xsw14.w)={vhi+13*shi} v(xpump_hi.xsw14.g)={vhi+13*shi} v(xpump_hi.xsw14.x)={vhi+13*shi-0.9*vdd}
.ic v(vreg_hi)={vhi}

* vreg 0.74 v with 100 na more load
vsrc_ld vs_ld 0 {vhi}
vmeas_ld vs_ld vsm_ld 0
rsrc_ld vsm_ld vreg_ld 10
cdec_ld vreg_ld 0 0.4n
vdd_ld vdd vdd_ld 0
xpg_ld vdd_ld 0 vreg_ld clk run byp pv_ld nv_ld ae_ld be_ld ao_ld bo_ld abyp_ld bbyp_ld lift_ld mica_phasegen
xpump_ld vreg_ld pv_ld nv_ld ae_ld be_ld ao_ld bo_ld vpump_ld 0 mica_pump
cbyp_ld abyp_ld 0 52.5f
cbbyp_ld bbyp_ld 0 52.5f
clift_ld lift_ld 0 50f
cload_ld vpump_ld 0 2p
rroute_ld vpump_ld vmems_ld 1k
cmems_ld vmems_ld 0 5p
rmems_ld vmems_ld 0 10t
iextra_ld vpump_ld 0 {iextra}
* settled values with both lines low
.ic v(xpump_ld.n1)={vhi-dstep} v(xpump_ld.n2)={vhi+shi-2*dstep} v(xpump_ld.n3)={vhi+2*shi-3*dstep} v(xpump_ld.n4)={vhi+3*shi-4*dstep} v(xpump_ld.n5)={vhi+4*shi-5*dstep} v(xpump_ld.n6)={vhi+5*shi-6*dstep} v(xpump_ld.n7)={vhi+6*shi-7*dstep} v(xpump_ld.n8)={vhi+7*shi-8*dstep} v(xpump_ld.n9)={vhi+8*shi-9*dstep} v(xpump_ld.n10)={vhi+9*shi-10*dstep} v(xpump_ld.n11)={vhi+10*shi-11*dstep} v(xpump_ld.n12)={vhi+11*shi-12*dstep} v(xpump_ld.n13)={vhi+12*shi-13*dstep}
.ic v(vpump_ld)={vhi+13*shi-14*dstep} v(vmems_ld)={vhi+13*shi-14*dstep}
.ic v(xpump_ld.xsw1.w)={vhi+shi-dstep} v(xpump_ld.xsw1.g)={vhi+shi-dstep} v(xpump_ld.xsw1.x)={vhi+shi-dstep-0.9*vdd}
.ic v(xpump_ld.xsw2.w)={vhi+2*shi-2*dstep} v(xpump_ld.xsw2.g)={vhi+2*shi-2*dstep} v(xpump_ld.xsw2.x)={vhi+2*shi-2*dstep-0.9*vdd}
.ic v(xpump_ld.xsw3.w)={vhi+3*shi-3*dstep} v(xpump_ld.xsw3.g)={vhi+3*shi-3*dstep} v(xpump_ld.xsw3.x)={vhi+3*shi-3*dstep-0.9*vdd}
.ic v(xpump_ld.xsw4.w)={vhi+4*shi-4*dstep} v(xpump_ld.xsw4.g)={vhi+4*shi-4*dstep} v(xpump_ld.xsw4.x)={vhi+4*shi-4*dstep-0.9*vdd}
.ic v(xpump_ld.xsw5.w)={vhi+5*shi-5*dstep} v(xpump_ld.xsw5.g)={vhi+5*shi-5*dstep} v(xpump_ld.xsw5.x)={vhi+5*shi-5*dstep-0.9*vdd}
.ic v(xpump_ld.xsw6.w)={vhi+6*shi-6*dstep} v(xpump_ld.xsw6.g)={vhi+6*shi-6*dstep} v(xpump_ld.xsw6.x)={vhi+6*shi-6*dstep-0.9*vdd}
.ic v(xpump_ld.xsw7.w)={vhi+7*shi-7*dstep} v(xpump_ld.xsw7.g)={vhi+7*shi-7*dstep} v(xpump_ld.xsw7.x)={vhi+7*shi-7*dstep-0.9*vdd}
.ic v(xpump_ld.xsw8.w)={vhi+8*shi-8*dstep} v(xpump_ld.xsw8.g)={vhi+8*shi-8*dstep} v(xpump_ld.xsw8.x)={vhi+8*shi-8*dstep-0.9*vdd}
.ic v(xpump_ld.xsw9.w)={vhi+9*shi-9*dstep} v(xpump_ld.xsw9.g)={vhi+9*shi-9*dstep} v(xpump_ld.xsw9.x)={vhi+9*shi-9*dstep-0.9*vdd}
.ic v(xpump_ld.xsw10.w)={vhi+10*shi-10*dstep} v(xpump_ld.xsw10.g)={vhi+10*shi-10*dstep} v(xpump_ld.xsw10.x)={vhi+10*shi-10*dstep-0.9*vdd}
.ic v(xpump_ld.xsw11.w)={vhi+11*shi-11*dstep} v(xpump_ld.xsw11.g)={vhi+11*shi-11*dstep} v(xpump_ld.xsw11.x)={vhi+11*shi-11*dstep-0.9*vdd}
.ic v(xpump_ld.xsw12.w)={vhi+12*shi-12*dstep} v(xpump_ld.xsw12.g)={vhi+12*shi-12*dstep} v(xpump_ld.xsw12.x)={vhi+12*shi-12*dstep-0.9*vdd}
.ic v(xpump_ld.xsw13.w)={vhi+13*shi-13*dstep} v(xpump_ld.xsw13.g)={vhi+13*shi-13*dstep} v(xpump_ld.xsw13.x)={vhi+13*shi-13*dstep-0.9*vdd}
.ic v(xpump_ld.xsw14.w)={vhi+13*shi-14*dstep} v(xpump_ld.xsw14.g)={vhi+13*shi-14*dstep} v(xpump_ld.xsw14.x)={vhi+13*shi-14*dstep-0.9*vdd}
.ic v(vreg_ld)={vhi}

* cold start at vreg 0.74 v, bypass on
vsrc_cs vs_cs 0 {vhi}
vmeas_cs vs_cs vsm_cs 0
rsrc_cs vsm_cs vreg_cs 10
cdec_cs vreg_cs 0 0.4n
vdd_cs vdd vdd_cs 0
xpg_cs vdd_cs 0 vreg_cs clk run byp pv_cs nv_cs ae_cs be_cs ao_cs bo_cs abyp_cs bbyp_cs lift_cs mica_phasegen
xpump_cs vreg_cs pv_cs nv_cs ae_cs be_cs ao_cs bo_cs vpump_cs 0 mica_pump
cbyp_cs abyp_cs 0 52.5f
cbbyp_cs bbyp_cs 0 52.5f
clift_cs lift_cs 0 50f
cload_cs vpump_cs 0 64p
rroute_cs vpump_cs vmems_cs 1k
cmems_cs vmems_cs 0 5p
rmems_cs vmems_cs 0 10t
* every node from zero
.ic v(xpump_cs.n1)=0 v(xpump_cs.n2)=0 v(xpump_cs.n3)=0 v(xpump_cs.n4)=0 v(xpump_cs.n5)=0 v(xpump_cs.n6)=0 v(xpump_cs.n7)=0 v(xpump_cs.n8)=0 v(xpump_cs.n9)=0 v(xpump_cs.n10)=0 v(xpump_cs.n11)=0 v(xpump_cs.n12)=0 v(xpump_cs.n13)=0 v(vpump_cs)=0 v(vmems_cs)=0
.ic v(xpump_cs.xsw1.w)=0 v(xpump_cs.xsw1.g)=0 v(xpump_cs.xsw1.x)=0
.ic v(xpump_cs.xsw2.w)=0 v(xpump_cs.xsw2.g)=0 v(xpump_cs.xsw2.x)=0
.ic v(xpump_cs.xsw3.w)=0 v(xpump_cs.xsw3.g)=0 v(xpump_cs.xsw3.x)=0
.ic v(xpump_cs.xsw4.w)=0 v(xpump_cs.xsw4.g)=0 v(xpump_cs.xsw4.x)=0
.ic v(xpump_cs.xsw5.w)=0 v(xpump_cs.xsw5.g)=0 v(xpump_cs.xsw5.x)=0
.ic v(xpump_cs.xsw6.w)=0 v(xpump_cs.xsw6.g)=0 v(xpump_cs.xsw6.x)=0
.ic v(xpump_cs.xsw7.w)=0 v(xpump_cs.xsw7.g)=0 v(xpump_cs.xsw7.x)=0
.ic v(xpump_cs.xsw8.w)=0 v(xpump_cs.xsw8.g)=0 v(xpump_cs.xsw8.x)=0
.ic v(xpump_cs.xsw9.w)=0 v(xpump_cs.xsw9.g)=0 v(xpump_cs.xsw9.x)=0
.ic v(xpump_cs.xsw10.w)=0 v(xpump_cs.xsw10.g)=0 v(xpump_cs.xsw10.x)=0
.ic v(xpump_cs.xsw11.w)=0 v(xpump_cs.xsw11.g)=0 v(xpump_cs.xsw11.x)=0
.ic v(xpump_cs.xsw12.w)=0 v(xpump_cs.xsw12.g)=0 v(xpump_cs.xsw12.x)=0
.ic v(xpump_cs.xsw13.w)=0 v(xpump_cs.xsw13.g)=0 v(xpump_cs.xsw13.x)=0
.ic v(xpump_cs.xsw14.w)=0 v(xpump_cs.xsw14.g)=0 v(xpump_cs.xsw14.x)=0
.ic v(vreg_cs)={vhi}

.tran 20n 7u
.save v(vpump_cs) v(vpump_hi) v(vreg_cs) v(xpump_cs.n1) v(xpump_cs.n13) v(xpump_cs.xsw1.g) v(xpump_cs.xsw1.w) v(xpump_cs.xsw1.x) v(xpump_cs.xsw14.g) v(xpump_cs.xsw14.w) v(xpump_cs.xsw14.x) v(xpump_hi.n1) v(xpump_hi.n13) v(xpump_hi.n2) v(xpump_hi.xsw14.g) v(xpump_hi.xsw14.w) v(xpump_hi.xsw14.x) v(xpump_hi.xsw2.g) v(xpump_hi.xsw2.w) v(xpump_hi.xsw2.x) v(vpump_lo) v(vreg_lo) i(vmeas_lo) i(vdd_lo) v(vpump_hi) v(vreg_hi) i(vmeas_hi) i(vdd_hi) v(vpump_ld) v(vreg_ld) i(vmeas_ld) i(vdd_ld) v(vpump_cs) v(vreg_cs) i(vmeas_cs) i(vdd_cs)

.control
run

* settled cycle averages
meas tran vout_lo avg v(vpump_lo) from=4.5u to=6.5u
meas tran vout_hi avg v(vpump_hi) from=4.5u to=6.5u
meas tran vout_ld avg v(vpump_ld) from=4.5u to=6.5u
meas tran vout_lo_early avg v(vpump_lo) from=2.5u to=4.5u
meas tran vout_hi_early avg v(vpump_hi) from=2.5u to=4.5u
meas tran vin_lo avg v(vreg_lo) from=4.5u to=6.5u
meas tran vin_hi avg v(vreg_hi) from=4.5u to=6.5u
meas tran ireg_lo avg i(vmeas_lo) from=4.5u to=6.5u
meas tran ireg_hi avg i(vmeas_hi) from=4.5u to=6.5u
meas tran idd_hi avg i(vdd_hi) from=4.5u to=6.5u
meas tran vcold find v(vpump_cs) at=6.5u

let vpump_lo_v = vout_lo
let vpump_hi_v = vout_hi
let drift_lo_mv = 1e3*(vout_lo - vout_lo_early)
let drift_hi_mv = 1e3*(vout_hi - vout_hi_early)
let alpha = 13*vin_hi/(vout_hi - vin_hi) - 1
let alpha_lo = 13*vin_lo/(vout_lo - vin_lo) - 1
let iin_lo_ua = 1e6*ireg_lo
let iin_hi_ua = 1e6*ireg_hi
let rin_lo_kohm = vin_lo/ireg_lo/1e3
let rin_hi_kohm = vin_hi/ireg_hi/1e3
let idd_phase_ua = 1e6*idd_hi
let rout_mohm = (vout_hi - vout_ld)/100e-9/1e6
* a full cold start takes about 300 cycles, so its time is extrapolated from the level reached here as one exponential
let cold_frac = vcold/vout_hi
let tstart_us = 6.5*log(10)/(-log(1 - cold_frac))
echo "vpump_lo_v = $&vpump_lo_v"
echo "vpump_hi_v = $&vpump_hi_v"
echo "drift_lo_mv = $&drift_lo_mv"
echo "drift_hi_mv = $&drift_hi_mv"
echo "alpha = $&alpha"
echo "alpha_lo = $&alpha_lo"
echo "iin_lo_ua = $&iin_lo_ua"
echo "iin_hi_ua = $&iin_hi_ua"
echo "rin_lo_kohm = $&rin_lo_kohm"
echo "rin_hi_kohm = $&rin_hi_kohm"
echo "idd_phase_ua = $&idd_phase_ua"
echo "rout_mohm = $&rout_mohm"
echo "cold_frac = $&cold_frac"
echo "tstart_us = $&tstart_us"

* largest voltage between terminals of a switch-cell device
let stress = 0
let st = vecmax(abs(v(vreg_cs) - v(xpump_cs.n1)))
let stress = stress + (st - stress) * (st gt stress)
let st = vecmax(abs(v(vreg_cs) - v(xpump_cs.xsw1.w)))
let stress = stress + (st - stress) * (st gt stress)
let st = vecmax(abs(v(xpump_cs.n1) - v(xpump_cs.xsw1.w)))
let stress = stress + (st - stress) * (st gt stress)
let st = vecmax(abs(v(xpump_cs.xsw1.g) - v(xpump_cs.xsw1.w)))
let stress = stress + (st - stress) * (st gt stress)
let st = vecmax(abs(v(xpump_cs.xsw1.x) - v(xpump_cs.xsw1.w)))
let stress = stress + (st - stress) * (st gt stress)
let st = vecmax(abs(v(xpump_cs.xsw1.x) - v(xpump_cs.xsw1.g)))
let stress = stress + (st - stress) * (st gt stress)
let st = vecmax(abs(v(xpump_cs.xsw1.g) - v(vreg_cs)))
let stress = stress + (st - stress) * (st gt stress)
let st = vecmax(abs(v(xpump_cs.xsw1.g) - v(xpump_cs.n1)))
let stress = stress + (st - stress) * (st gt stress)
let st = vecmax(abs(v(xpump_cs.n13) - v(vpump_cs)))
let stress = stress + (st - stress) * (st gt stress)
let st = vecmax(abs(v(xpump_cs.n13) - v(xpump_cs.xsw14.w)))
let stress = stress + (st - stress) * (st gt stress)
let st = vecmax(abs(v(vpump_cs) - v(xpump_cs.xsw14.w)))
let stress = stress + (st - stress) * (st gt stress)
let st = vecmax(abs(v(xpump_cs.xsw14.g) - v(xpump_cs.xsw14.w)))
let stress = stress + (st - stress) * (st gt stress)
let st = vecmax(abs(v(xpump_cs.xsw14.x) - v(xpump_cs.xsw14.w)))
let stress = stress + (st - stress) * (st gt stress)
let st = vecmax(abs(v(xpump_cs.xsw14.x) - v(xpump_cs.xsw14.g)))
let stress = stress + (st - stress) * (st gt stress)
let st = vecmax(abs(v(xpump_cs.xsw14.g) - v(xpump_cs.n13)))
let stress = stress + (st - stress) * (st gt stress)
let st = vecmax(abs(v(xpump_cs.xsw14.g) - v(vpump_cs)))
let stress = stress + (st - stress) * (st gt stress)
let st = vecmax(abs(v(xpump_hi.n13) - v(vpump_hi)))
let stress = stress + (st - stress) * (st gt stress)
let st = vecmax(abs(v(xpump_hi.n13) - v(xpump_hi.xsw14.w)))
let stress = stress + (st - stress) * (st gt stress)
let st = vecmax(abs(v(vpump_hi) - v(xpump_hi.xsw14.w)))
let stress = stress + (st - stress) * (st gt stress)
let st = vecmax(abs(v(xpump_hi.xsw14.g) - v(xpump_hi.xsw14.w)))
let stress = stress + (st - stress) * (st gt stress)
let st = vecmax(abs(v(xpump_hi.xsw14.x) - v(xpump_hi.xsw14.w)))
let stress = stress + (st - stress) * (st gt stress)
let st = vecmax(abs(v(xpump_hi.xsw14.x) - v(xpump_hi.xsw14.g)))
let stress = stress + (st - stress) * (st gt stress)
let st = vecmax(abs(v(xpump_hi.xsw14.g) - v(xpump_hi.n13)))
let stress = stress + (st - stress) * (st gt stress)
let st = vecmax(abs(v(xpump_hi.xsw14.g) - v(vpump_hi)))
let stress = stress + (st - stress) * (st gt stress)
let st = vecmax(abs(v(xpump_hi.n1) - v(xpump_hi.n2)))
let stress = stress + (st - stress) * (st gt stress)
let st = vecmax(abs(v(xpump_hi.n1) - v(xpump_hi.xsw2.w)))
let stress = stress + (st - stress) * (st gt stress)
let st = vecmax(abs(v(xpump_hi.n2) - v(xpump_hi.xsw2.w)))
let stress = stress + (st - stress) * (st gt stress)
let st = vecmax(abs(v(xpump_hi.xsw2.g) - v(xpump_hi.xsw2.w)))
let stress = stress + (st - stress) * (st gt stress)
let st = vecmax(abs(v(xpump_hi.xsw2.x) - v(xpump_hi.xsw2.w)))
let stress = stress + (st - stress) * (st gt stress)
let st = vecmax(abs(v(xpump_hi.xsw2.x) - v(xpump_hi.xsw2.g)))
let stress = stress + (st - stress) * (st gt stress)
let st = vecmax(abs(v(xpump_hi.xsw2.g) - v(xpump_hi.n1)))
let stress = stress + (st - stress) * (st gt stress)
let st = vecmax(abs(v(xpump_hi.xsw2.g) - v(xpump_hi.n2)))
let stress = stress + (st - stress) * (st gt stress)
echo "stress_max_v = $&stress"
rusage all
.endc
.end
