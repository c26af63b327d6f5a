phase generator with pumping-line and a/b load estimates
.options method=gear reltol=1e-4
.param vreg_level=0.44

vsup vdd 0 {vdd}
vregsrc vregs 0 {vreg_level}
rreg vregs vreg 100
cdec vreg 0 0.4n
vclk clk 0 pulse(0 {vdd} 0 1n 1n 499n 1000n)
vrun run 0 pwl(0 0 1.005u 0 1.006u {vdd} 8.005u {vdd} 8.006u 0)

* bypass released one period before run falls, as the sequencer does on a clock edge
vbyp byp 0 pwl(0 {vdd} 7.005u {vdd} 7.006u 0)

xdut vdd 0 vreg clk run byp pv nv ae be ao bo abyp bbyp lift mica_phasegen

* load estimates: bottom plates plus 10 pf in series with the node
cpv pv 0 4.5p
cnv nv 0 3.9p
* seven 50 ff coupling capacitors and their bottom plates
cae ae 0 367.5f
cbe be 0 367.5f
cao ao 0 367.5f
cbo bo 0 367.5f
cabyp abyp 0 52.5f
cbbyp bbyp 0 52.5f
clift lift 0 50f

.tran 5n 10u
.save v(vdd) v(vreg) v(pv) v(nv) v(ae) v(be) v(ao) v(bo) v(abyp) v(bbyp) v(lift) v(run) i(vsup) i(vregsrc)

.control
.include ../build/gate/phasegen_tran.inc
run
let half = v(vdd)[0]/2
meas tran vr find v(vreg) at=5u
let hreg = vr/2
let lreg = 0.1*vr
let ureg = 0.9*vr

* edges of one period
meas tran pv_up when v(pv)=$&hreg rise=1 td=5u
meas tran ae_up when v(ae)=$&half rise=1 td=5u
meas tran be_dn when v(be)=$&half fall=1 td=5u
meas tran be_up when v(be)=$&half rise=1 td=5.3u
meas tran ae_dn when v(ae)=$&half fall=1 td=5.3u
meas tran pv_dn when v(pv)=$&hreg fall=1 td=5.3u
meas tran nv_up when v(nv)=$&hreg rise=1 td=5.3u
meas tran ao_up when v(ao)=$&half rise=1 td=5.3u
meas tran bo_dn when v(bo)=$&half fall=1 td=5.3u
meas tran bo_up when v(bo)=$&half rise=1 td=5.8u
meas tran ao_dn when v(ao)=$&half fall=1 td=5.8u
meas tran nv_dn when v(nv)=$&hreg fall=1 td=5.8u
meas tran pv_up2 when v(pv)=$&hreg rise=1 td=5.8u
meas tran pv_rise trig v(pv) val=$&lreg rise=1 td=5u targ v(pv) val=$&ureg rise=1 td=5u
meas tran nv_rise trig v(nv) val=$&lreg rise=1 td=5.3u targ v(nv) val=$&ureg rise=1 td=5.3u

* currents running and in power-down
meas tran idd avg i(vsup) from=5u to=7u
meas tran ireg avg i(vregsrc) from=5u to=7u
meas tran idd_off avg i(vsup) from=9u to=10u
meas tran ae_off find v(ae) at=9.9u
meas tran be_off find v(be) at=9.9u
meas tran pv_off find v(pv) at=9.9u
meas tran lift_off find v(lift) at=9.9u

* lift clock held while the bypass is on, running once it is released
meas tran lift_byp_max max v(lift) from=2u to=7u
meas tran lift_byp_min min v(lift) from=2u to=7u
meas tran lift_run_max max v(lift) from=7.1u to=8u
meas tran lift_run_min min v(lift) from=7.1u to=8u

let dead_line_a_ns = 1e9*min(ae_up - pv_up, ao_up - nv_up)
let dead_a_b_ns = 1e9*min(be_dn - ae_up, bo_dn - ao_up)
let dead_b_a_ns = 1e9*min(ae_dn - be_up, ao_dn - bo_up)
let dead_a_line_ns = 1e9*min(pv_dn - ae_dn, nv_dn - ao_dn)
let dead_lines_ns = 1e9*min(nv_up - pv_dn, pv_up2 - nv_dn)
let transfer_ns = 1e9*min(be_up - be_dn, bo_up - bo_dn)
let idd_phase_ua = -1e6*idd
let ireg_ua = -1e6*ireg
let idd_off_na = -1e9*idd_off
let pv_rise_ns = 1e9*pv_rise
let nv_rise_ns = 1e9*nv_rise
let safe_err_v = abs(ae_off) + abs(be_off - 2*half) + abs(pv_off) + abs(lift_off)
let lift_swing_byp_v = lift_byp_max - lift_byp_min
let lift_swing_v = lift_run_max - lift_run_min
echo "dead_line_a_ns = $&dead_line_a_ns"
echo "dead_a_b_ns = $&dead_a_b_ns"
echo "dead_b_a_ns = $&dead_b_a_ns"
echo "dead_a_line_ns = $&dead_a_line_ns"
echo "dead_lines_ns = $&dead_lines_ns"
echo "transfer_ns = $&transfer_ns"
echo "idd_phase_ua = $&idd_phase_ua"
echo "ireg_ua = $&ireg_ua"
echo "idd_off_na = $&idd_off_na"
echo "pv_rise_ns = $&pv_rise_ns"
echo "nv_rise_ns = $&nv_rise_ns"
echo "safe_err_v = $&safe_err_v"
echo "lift_swing_byp_v = $&lift_swing_byp_v"
echo "lift_swing_v = $&lift_swing_v"
rusage totalcputime
.endc
.end
