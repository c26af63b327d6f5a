* mica_seq_io: sequencer rtl in icarus through bridges and kit buffers
.subckt mica_seq_io vdd vss clk en c0 c1 c2 c3 c4 c5 run byp bleed ready q0 q1 q2 q3 q4 q5

* inputs to logic levels
ain [en clk c5 c4 c3 c2 c1 c0] [den dclk dc5 dc4 dc3 dc2 dc1 dc0] seq_io_in

* sequencer rtl
aseq [den dclk dc5 dc4 dc3 dc2 dc1 dc0] [drun dbyp dbleed dready dq5 dq4 dq3 dq2 dq1 dq0] seq_io_rtl

* logic levels to analog edges
aout [drun dbyp dbleed dready dq5 dq4 dq3 dq2 dq1 dq0]
+ [arun abyp ableed aready aq5 aq4 aq3 aq2 aq1 aq0] seq_io_out

* output buffers
xbrun run arun vdd vss sg13g2_buf_1 $ smallest kit buffer, each output drives a few gates
xbbyp byp abyp vdd vss sg13g2_buf_1 $ smallest kit buffer, each output drives a few gates
xbbleed bleed ableed vdd vss sg13g2_buf_1 $ smallest kit buffer, each output drives a few gates
xbready ready aready vdd vss sg13g2_buf_1 $ smallest kit buffer, each output drives a few gates
xbq0 q0 aq0 vdd vss sg13g2_buf_1 $ code bits feed switch-tree decoders only
xbq1 q1 aq1 vdd vss sg13g2_buf_1 $ code bits feed switch-tree decoders only
xbq2 q2 aq2 vdd vss sg13g2_buf_1 $ code bits feed switch-tree decoders only
xbq3 q3 aq3 vdd vss sg13g2_buf_1 $ code bits feed switch-tree decoders only
xbq4 q4 aq4 vdd vss sg13g2_buf_1 $ code bits feed switch-tree decoders only
xbq5 q5 aq5 vdd vss sg13g2_buf_1 $ code bits feed switch-tree decoders only

* one threshold for both levels, because an unknown clock gives icarus two rising edges
.model seq_io_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd+1e-6}
.model seq_io_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mica_seq.vvp"]
.model seq_io_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=2n t_fall=2n

.ends mica_seq_io
