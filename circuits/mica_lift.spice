.include mica_seq_io.spice
.include mica_core.spice

.subckt mica_lift vdd vss clk vref en c0 c1 c2 c3 c4 c5 vbias ready

xseq vdd vss clk en c0 c1 c2 c3 c4 c5 run byp bleed ready q0 q1 q2 q3 q4 q5 mica_seq_io
xcore vdd vss clk vref en run byp bleed q0 q1 q2 q3 q4 q5 vbias mica_core
.ends mica_lift
