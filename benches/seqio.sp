mica-lift sequencer co-simulation from enable to release

.include $ROOT/circuits/mica_seq_io.spice

* supply, clock, enable
vsup vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_source clk 200
ven en 0 pwl(0 0 20.3u 0 20.305u {vdd} 1150u {vdd} 1150.005u 0)

* code 45, changed after enable
vc0 c0 0 {vdd}
vc1 c1 0 pwl(0 0 200u 0 200.005u {vdd})
vc2 c2 0 {vdd}
vc3 c3 0 {vdd}
vc4 c4 0 0
vc5 c5 0 pwl(0 {vdd} 300u {vdd} 300.005u 0)

xseq vdd 0 clk en c0 c1 c2 c3 c4 c5 run byp bleed ready q0 q1 q2 q3 q4 q5 mica_seq_io

* estimated wire loads
crun run 0 20f
cbyp byp 0 20f
cbleed bleed 0 20f
cready ready 0 20f

.options method=gear reltol=1e-4

.control
save vdd en run byp bleed ready q0 q1 q2 q3 q4 q5
tran 10n 1200u

let threshold = 0.5 * v(vdd)[0]
let t_en = -1
let t_run = -1
let t_byp = -1
let t_ready = -1
let t_bleed = -1
let t_en_off = -1
let t_run_off = -1
meas tran t_en when v(en)=threshold rise=1
meas tran t_run when v(run)=threshold rise=1
meas tran t_byp when v(byp)=threshold fall=1
meas tran t_ready when v(ready)=threshold rise=1
meas tran t_bleed when v(bleed)=threshold fall=1
meas tran t_en_off when v(en)=threshold fall=1
meas tran t_run_off when v(run)=threshold fall=1

* latched code while running
let q_low = (v(q0) gt threshold) + 2 * (v(q1) gt threshold) + 4 * (v(q2) gt threshold)
let q_weight = q_low + 8 * (v(q3) gt threshold) + 16 * (v(q4) gt threshold) + 32 * (v(q5) gt threshold)
meas tran code_q_value find q_weight at=1100u

if t_en lt 0 or t_run lt 0 or t_byp lt 0 or t_ready lt 0 or t_bleed lt 0 or t_en_off lt 0 or t_run_off lt 0
  echo "seqio error: an edge was not found"
  quit 1
end

let run_us = (t_run - t_en) * 1e6
let release_us = (t_byp - t_en) * 1e6
let ready_us = (t_ready - t_en) * 1e6
let bleed_off_us = (t_bleed - t_en) * 1e6
let run_off_ns = (t_run_off - t_en_off) * 1e9
let run_off_late = run_off_ns gt 100
echo "run_us = $&run_us"
echo "release_us = $&release_us"
echo "ready_us = $&ready_us"
echo "bleed_off_us = $&bleed_off_us"
echo "run_off_ns = $&run_off_ns"
echo "run_off_late = $&run_off_late"
echo "code_q = $&code_q_value"
rusage totalcputime
.endc

.end
