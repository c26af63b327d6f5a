mica-lift regulator start-up with the sequencer's enable and bleed edges and the pump's start-up draw
.param code=63
.include ../build/taps/vreg.inc
.include pump_load.inc
.param rpump={pump_rin0 + (pump_rin63 - pump_rin0)*code/63}
.param cpump={pump_cin0 + (pump_cin63 - pump_cin0)*code/63}
.param bit0={floor(code/1) - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}
.param bit5={floor(code/32) - 2*floor(code/64)}

* cold pump as its linear model referred to the input (output resistance over G squared in
* series with the output load times G squared): 90 uA at code 63 from a discharged output,
* falling with the pump's 140 us start-up time constant, and still on vreg once settled
.param pump_start_draw=90u pump_start_tau=140u
.param rstart={vreg_code63/pump_start_draw}
.param cstart={pump_start_tau/rstart}

* supplies, the bias on its own source to read its current
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* enable, then run, bleed and the latched code as mica_seq makes them: the synchroniser
* takes two clock edges, run rises on the third, bleed falls at count 924
.param clock_phase=0.5u en_at=10.3u
.param run_at={clock_phase + (floor((en_at - clock_phase)/1u) + 3)*1u}
.param bleed_off_at={run_at + 924u}
.param release_at={run_at + 1024u}
.csparam release_at={release_at} vreg_target={code < 32 ? vreg_code0 : vreg_code63}
ven en_source 0 pwl(0 0 {en_at} 0 {en_at + 2n} {vdd})
ren en_source en 1k
vrun run_source 0 pwl(0 0 {run_at} 0 {run_at + 1n} {vdd})
vbleed bleed_source 0 pwl(0 0 {run_at} 0 {run_at + 1n} {vdd} {bleed_off_at} {vdd} {bleed_off_at + 1n} 0)
vq0 q0_source 0 pwl(0 0 {run_at} 0 {run_at + 1n} {vdd*bit0})
vq1 q1_source 0 pwl(0 0 {run_at} 0 {run_at + 1n} {vdd*bit1})
vq2 q2_source 0 pwl(0 0 {run_at} 0 {run_at + 1n} {vdd*bit2})
vq3 q3_source 0 pwl(0 0 {run_at} 0 {run_at + 1n} {vdd*bit3})
vq4 q4_source 0 pwl(0 0 {run_at} 0 {run_at + 1n} {vdd*bit4})
vq5 q5_source 0 pwl(0 0 {run_at} 0 {run_at + 1n} {vdd*bit5})
xbrun run run_source vdd 0 sg13g2_buf_1
xbbleed bleed bleed_source vdd 0 sg13g2_buf_1
xbq0 q0 q0_source vdd 0 sg13g2_buf_1
xbq1 q1 q1_source vdd 0 sg13g2_buf_1
xbq2 q2 q2_source vdd 0 sg13g2_buf_1
xbq3 q3 q3_source vdd 0 sg13g2_buf_1
xbq4 q4 q4_source vdd 0 sg13g2_buf_1
xbq5 q5 q5_source vdd 0 sg13g2_buf_1

* reference
vref vrefs 0 0.3
rref vrefs vref 10k

* blocks as mica_core connects them
xbias vddb 0 en ibias mica_bias
xreg vdd 0 en bleed vref fb ibias vreg mica_regulator
xdiv vdd 0 vreg q0 q1 q2 q3 q4 q5 fb mica_divider

* estimated wire loads
crun run 0 20f
cbleed bleed 0 20f
cvreg vreg 0 0.3p
cfb fb 0 20f

* pump input: settled load of the code, and the cold pump's draw switched in by run
rpump vreg 0 {rpump}
cpump vreg 0 {cpump}
rstart vreg start {rstart}
cstart start sink {cstart}
xstart sink run 0 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.7u pd=20.7u

.options method=gear reltol=1e-4
.save v(vreg) v(en) v(bleed) v(run) i(vddb)
.control
* psp's gate-current, gidl and impact-ionisation branches return nan in newton iterations when
* the boost ends, so the transient runs with them off, as the whole-circuit runs do
.include ../build/gate/regstart_tran.inc
tran 500n 1070u

* enable and bleed edges
let threshold=0.5*v(en)[length(v(en))-1]
let t_en=-1
let t_run=-1
let t_bleed_off=-1
meas tran t_en when v(en)=threshold rise=1
meas tran t_run when v(run)=threshold rise=1
meas tran t_bleed_off when v(bleed)=threshold fall=1
if t_en lt 0 or t_run lt 0 or t_bleed_off lt 0
  echo "regstart error: an edge was not found"
  quit 1
end
let run_delay_us=(t_run-t_en)*1e6
let bleed_off_us=(t_bleed_off-t_en)*1e6
echo "run_delay_us = $&run_delay_us"
echo "bleed_off_us = $&bleed_off_us"

* start-up, judged before the bleed falls
let from_start=t_bleed_off-100u
let to_start=t_bleed_off-10u
let vstart=-1
meas tran vstart avg v(vreg) from=$&from_start to=$&to_start
let before_bleed=time lt t_bleed_off
let vreg_error=abs(v(vreg)/vstart-1)*before_bleed
let tlast=-1
meas tran tlast when vreg_error=0.01 cross=last
if vstart lt 0 or tlast lt t_en
  echo "regstart error: vreg never came within 1 percent"
  quit 1
end
let settle_us=(tlast-t_en)*1e6
echo "vreg_start_v = $&vstart"
echo "settle_us = $&settle_us"

* peaks against the tap target
let vfinal=-1
let vrelease=-1
let peak_start=-1
let peak_bleed=-1
meas tran vfinal avg v(vreg) from=1050u to=1070u
meas tran vrelease find v(vreg) at=$&release_at
meas tran peak_start max v(vreg) from=$&t_en to=$&t_bleed_off
meas tran peak_bleed max v(vreg) from=$&t_bleed_off to=1070u
if vfinal lt 0 or vrelease lt 0 or peak_start lt 0 or peak_bleed lt 0
  echo "regstart error: a level was not measured"
  quit 1
end
let vreg_release_pct=100*(vrelease/vreg_target-1)
let vreg_peak_start_pct=100*(peak_start/vreg_target-1)
let vreg_peak_bleed_pct=100*(peak_bleed/vreg_target-1)
let vreg_peak_pct=vreg_peak_start_pct
if vreg_peak_bleed_pct gt vreg_peak_pct
  let vreg_peak_pct=vreg_peak_bleed_pct
end
echo "vreg_final_v = $&vfinal"
echo "vreg_release_pct = $&vreg_release_pct"
echo "vreg_peak_start_pct = $&vreg_peak_start_pct"
echo "vreg_peak_bleed_pct = $&vreg_peak_bleed_pct"
echo "vreg_peak_pct = $&vreg_peak_pct"

* bias current, on and before the enable
meas tran ibias_supply avg i(vddb) from=1050u to=1070u
meas tran ibias_off avg i(vddb) from=2u to=4u
let bias_on_na=-ibias_supply*1e9
let bias_off_na=-ibias_off*1e9
echo "bias_supply_on_na = $&bias_on_na"
echo "bias_supply_off_na = $&bias_off_na"
rusage totalcputime
.endc
.end
