MICA-LIFT phase generator with the pump as its load, simulation cost a clock period
.param clock_start=10u supply_start=0 run_at=11.2u vin=0.744
.param pre_vreg={vin} pre_alpha=0.03 pre_scale=1 pre_drop=0 pre_lift=0
.csparam vin={vin} half={vdd/2}

.include mica_stimulus.inc

* stiff input with the regulator's decoupling
vinput input_source 0 {vin}
rinput input_source vreg 10
cinput vreg 0 0.4n

* phases start once the supply is up, bypass released
vrun run_source 0 pwl(0 0 {run_at} 0 {run_at + 2n} {vdd})
rrun run_source run 1k
vbyp byp 0 0

xphase vdd vss vreg clk run byp pv nv ae be ao bo abyp bbyp lift mica_phasegen
xpump vreg pv nv ae be ao bo vpump vss mica_pump
chold vpump 0 1.3p
rleak vpump 0 10t

.include ../build/precharge/phasecost.inc

.control
.include ../build/gate/phasecost_off.inc
save v(vpump) v(vreg) v(pv) v(nv) v(ae) v(be) v(ao) v(bo) vinput#branch vsupply#branch

* cpu time and accepted points of the last ten periods
stop when time > 22u
tran 100n 32u uic
rusage trantime
let time_before = length(time)
delete all
resume
rusage trantime
let points_period = (length(time) - time_before) / 10

* edges of one period late in the run
let hreg = vin / 2
meas tran pv_up when v(pv)=$&hreg rise=1 td=30u
meas tran ae_up when v(ae)=$&half rise=1 td=30u
meas tran be_dn when v(be)=$&half fall=1 td=30u
meas tran be_up when v(be)=$&half rise=1 td=30.3u
meas tran ae_dn when v(ae)=$&half fall=1 td=30.3u
meas tran pv_dn when v(pv)=$&hreg fall=1 td=30.3u
meas tran nv_up when v(nv)=$&hreg rise=1 td=30.3u
meas tran ao_up when v(ao)=$&half rise=1 td=30.3u
meas tran bo_dn when v(bo)=$&half fall=1 td=30.3u
meas tran bo_up when v(bo)=$&half rise=1 td=30.8u
meas tran ao_dn when v(ao)=$&half fall=1 td=30.8u
meas tran nv_dn when v(nv)=$&hreg fall=1 td=30.8u
meas tran pv_up2 when v(pv)=$&hreg rise=1 td=30.8u
let dead_line_a_ns = 1e9*min(ae_up - pv_up, ao_up - nv_up)
let dead_a_b_ns = 1e9*min(be_dn - ae_up, bo_dn - ao_up)
let dead_b_a_ns = 1e9*min(ae_dn - be_up, ao_dn - bo_up)
let dead_a_line_ns = 1e9*min(pv_dn - ae_dn, nv_dn - ao_dn)
let dead_lines_ns = 1e9*min(nv_up - pv_dn, pv_up2 - nv_dn)

meas tran vpump_v avg v(vpump) from=22u to=32u
let supply = -vsupply#branch
meas tran idd avg supply from=22u to=32u
let idd_ua = idd * 1e6
echo "points_period = $&points_period"
echo "dead_line_a_ns = $&dead_line_a_ns"
echo "dead_a_b_ns = $&dead_a_b_ns"
echo "dead_b_a_ns = $&dead_b_a_ns"
echo "dead_a_line_ns = $&dead_a_line_ns"
echo "dead_lines_ns = $&dead_lines_ns"
echo "vpump_v = $&vpump_v"
echo "idd_ua = $&idd_ua"
rusage totalcputime
.endc
.end
