Crossed corners
===============

Each block's shortest bench at corners that cross process, supply, temperature and the
passives inside the proof range (1.08 V to 1.32 V, -20 C to 80 C), outside the three locked
corners. The corners are defined in ``benches/crossed.toml``; the runs are started by
``make crossed`` on the schematics and recorded here by
``python3 -m mica.longruns record --suite crossed``. This file is generated, so edit the
script, not the file.

pump: pump and phase generator from a stiff input
-------------------------------------------------

Bench ``pump`` at ss_cold_hv, ss_hot, ff_hot_lv, ff_cold, ss_cold_bcs, ff_hot_wcs, sf_cold, fs_hot with code = [0, 63], commit 5b9ec73, started 2026-12-20 11:37 UTC, ended 2026-12-20 12:05 UTC, finished.

==============================  =====================  ============  ======
row                             where                  value         unit
==============================  =====================  ============  ======
pump_input_match                ss_cold_hv code=0.0    8.01362       %
pump_input_match                ss_cold_hv code=63.0   7.16748       %
pump_input_match                ss_hot code=0.0        1.02282       %
pump_input_match                ss_hot code=63.0       7.28714       %
pump_input_match                ff_hot_lv code=0.0     3.54682       %
pump_input_match                ff_hot_lv code=63.0    6.16207       %
pump_input_match                ff_cold code=0.0       0.182201      %
pump_input_match                ff_cold code=63.0      0.767895      %
pump_input_match                ss_cold_bcs code=0.0   16.7649       %
pump_input_match                ss_cold_bcs code=63.0  10.6978       %
pump_input_match                ff_hot_wcs code=0.0    19.0328       %
pump_input_match                ff_hot_wcs code=63.0   15.6242       %
pump_input_match                sf_cold code=0.0       6.41805       %
pump_input_match                sf_cold code=63.0      2.46632       %
pump_input_match                fs_hot code=0.0        8.51859       %
pump_input_match                fs_hot code=63.0       5.95813       %
==============================  =====================  ============  ======

Run ff_cold_code_0.0, CPU 159 s: alpha 0.0224989, cin_pf 1.7607, gate_off_cards 154, idd_phase_ua 2.65133, iin_ua 1.49513, rin_kohm 301.548, rin_match_pct 0.182201, vpump_drift_pct 0.0126476, vpump_v 6.183.

Run ff_cold_code_63.0, CPU 165 s: alpha 0.0186472, cin_pf 1.62505, gate_off_cards 154, idd_phase_ua 2.81078, iin_ua 2.27884, rin_kohm 325.48, rin_match_pct 0.767895, vpump_drift_pct 0.0127357, vpump_v 10.2075.

Run ff_hot_lv_code_0.0, CPU 200 s: alpha 0.0207221, cin_pf 1.71039, gate_off_cards 154, idd_phase_ua 2.43, iin_ua 1.48099, rin_kohm 304.428, rin_match_pct 3.54682, vpump_drift_pct 0.0443244, vpump_v 6.19298.

Run ff_hot_lv_code_63.0, CPU 196 s: alpha 0.0187029, cin_pf 1.59166, gate_off_cards 154, idd_phase_ua 2.58385, iin_ua 2.36653, rin_kohm 313.419, rin_match_pct 6.16207, vpump_drift_pct 0.0160674, vpump_v 10.207.

Run ff_hot_wcs_code_0.0, CPU 270 s: alpha 0.0241332, cin_pf 2.1331, gate_off_cards 154, idd_phase_ua 3.51742, iin_ua 1.84994, rin_kohm 243.711, rin_match_pct 19.0328, vpump_drift_pct 0.0227736, vpump_v 6.17381.

Run ff_hot_wcs_code_63.0, CPU 274 s: alpha 0.0191855, cin_pf 1.90351, gate_off_cards 154, idd_phase_ua 3.7034, iin_ua 2.72154, rin_kohm 272.534, rin_match_pct 15.6242, vpump_drift_pct 0.00196031, vpump_v 10.2025.

Run fs_hot_code_0.0, CPU 464 s: alpha 0.022764, cin_pf 1.89579, gate_off_cards 154, idd_phase_ua 2.8964, iin_ua 1.63733, rin_kohm 275.359, rin_match_pct 8.51859, vpump_drift_pct 0.0110815, vpump_v 6.1815.

Run fs_hot_code_63.0, CPU 387 s: alpha 0.018364, cin_pf 1.71025, gate_off_cards 154, idd_phase_ua 3.07452, iin_ua 2.44182, rin_kohm 303.755, rin_match_pct 5.95813, vpump_drift_pct 0.00489709, vpump_v 10.2101.

Run sf_cold_code_0.0, CPU 490 s: alpha 0.0181761, cin_pf 1.67579, gate_off_cards 154, idd_phase_ua 1.96, iin_ua 1.44104, rin_kohm 312.869, rin_match_pct 6.41805, vpump_drift_pct 0.0116797, vpump_v 6.20735.

Run sf_cold_code_63.0, CPU 475 s: alpha 0.0202003, cin_pf 1.58901, gate_off_cards 154, idd_phase_ua 2.13684, iin_ua 2.27686, rin_kohm 325.762, rin_match_pct 2.46632, vpump_drift_pct 0.0444417, vpump_v 10.1931.

Run ss_cold_bcs_code_0.0, CPU 158 s: alpha 0.0172382, cin_pf 1.51381, gate_off_cards 154, idd_phase_ua 1.75472, iin_ua 1.31335, rin_kohm 343.289, rin_match_pct 16.7649, vpump_drift_pct 0.00436205, vpump_v 6.21267.

Run ss_cold_bcs_code_63.0, CPU 244 s: alpha 0.0184737, cin_pf 1.413, gate_off_cards 154, idd_phase_ua 1.86749, iin_ua 2.00611, rin_kohm 369.731, rin_match_pct 10.6978, vpump_drift_pct 9.79511e-05, vpump_v 10.2092.

Run ss_cold_hv_code_0.0, CPU 257 s: alpha 0.0206059, cin_pf 1.88528, gate_off_cards 154, idd_phase_ua 2.45127, iin_ua 1.62834, rin_kohm 276.879, rin_match_pct 8.01362, vpump_drift_pct 0.0152092, vpump_v 6.19362.

Run ss_cold_hv_code_63.0, CPU 243 s: alpha 0.0171604, cin_pf 1.70167, gate_off_cards 154, idd_phase_ua 2.65195, iin_ua 2.47363, rin_kohm 299.849, rin_match_pct 7.16748, vpump_drift_pct 0.0207409, vpump_v 10.2213.

Run ss_hot_code_0.0, CPU 215 s: alpha 0.0183632, cin_pf 1.7592, gate_off_cards 154, idd_phase_ua 2.07346, iin_ua 1.54937, rin_kohm 290.993, rin_match_pct 1.02282, vpump_drift_pct 0.0097482, vpump_v 6.20627.

Run ss_hot_code_63.0, CPU 222 s: alpha 0.0187724, cin_pf 1.64986, gate_off_cards 154, idd_phase_ua 2.26632, iin_ua 2.39525, rin_kohm 309.661, rin_match_pct 7.28714, vpump_drift_pct 0.00685848, vpump_v 10.2064.

Note: Run with the delay cell of commit 9875bb9, whose fixed-gate pull-down was then made a short thick-oxide device; the phase generator bench gives the same dead times with both within 0.15 ns.

regdc: bias, regulator and divider operating points
---------------------------------------------------

Bench ``regdc`` at ss_cold_hv, ss_hot, ff_hot_lv, ff_cold, ss_cold_bcs, ff_hot_wcs, sf_cold, fs_hot, commit 71a3e54, started 2026-12-20 10:37 UTC, ended 2026-12-20 10:38 UTC, finished.

==============================  ==================  ============  ======
row                             where               value         unit
==============================  ==================  ============  ======
regulator_dc                    ss_cold_hv          0.0672806     %
regulator_dc                    ss_hot              0.122407      %
regulator_dc                    ff_hot_lv           0.200982      %
regulator_dc                    ff_cold             0.22783       %
regulator_dc                    ss_cold_bcs         0.219801      %
regulator_dc                    ff_hot_wcs          0.284323      %
regulator_dc                    sf_cold             0.0598075     %
regulator_dc                    fs_hot              0.11249       %
regulator_gate_shift            ss_cold_hv          0.000404713   %
regulator_gate_shift            ss_hot              0.000674425   %
regulator_gate_shift            ff_hot_lv           0.00422256    %
regulator_gate_shift            ff_cold             0.0022196     %
regulator_gate_shift            ss_cold_bcs         0.000538233   %
regulator_gate_shift            ff_hot_wcs          0.0117735     %
regulator_gate_shift            sf_cold             0.00350434    %
regulator_gate_shift            fs_hot              0.00133043    %
==============================  ==================  ============  ======

Run ff_cold, CPU 14 s: decap_code0_pf 151.554, decap_code63_pf 453.43, decap_leak_code0_na 0, decap_leak_code63_na 0, gate_off_cards 185, gate_on_cards 185, idd_off_na 0.935915, idd_reg_ua 1.16655, vgate_code0_light_v 1.06355, vgate_code0_v 1.00989, vgate_code63_light_v 1.04965, vgate_code63_v 0.995119, vreg_code0_gate_off_v 0.450521, vreg_code0_light_v 0.450679, vreg_code0_v 0.450531, vreg_code63_gate_off_v 0.743199, vreg_code63_light_v 0.74343, vreg_code63_v 0.743192, vreg_err_pct 0.22783, vreg_gate_shift_pct 0.0022196.

Run ff_hot_lv, CPU 11 s: decap_code0_pf 284.333, decap_code63_pf 449.999, decap_leak_code0_na 0, decap_leak_code63_na 0, gate_off_cards 185, gate_on_cards 185, idd_off_na 7.19721, idd_reg_ua 1.57663, vgate_code0_light_v 0.912914, vgate_code0_v 0.844358, vgate_code63_light_v 0.893157, vgate_code63_v 0.826106, vreg_code0_gate_off_v 0.449945, vreg_code0_light_v 0.450577, vreg_code0_v 0.449964, vreg_code63_gate_off_v 0.742155, vreg_code63_light_v 0.742892, vreg_code63_v 0.742149, vreg_err_pct 0.200982, vreg_gate_shift_pct 0.00422256.

Run ff_hot_wcs, CPU 11 s: decap_code0_pf 284.585, decap_code63_pf 449.524, decap_leak_code0_na 0, decap_leak_code63_na 0, gate_off_cards 185, gate_on_cards 185, idd_off_na 8.38518, idd_reg_ua 1.06788, vgate_code0_light_v 1.17247, vgate_code0_v 1.08872, vgate_code63_light_v 1.15328, vgate_code63_v 1.06935, vreg_code0_gate_off_v 0.450109, vreg_code0_light_v 0.451027, vreg_code0_v 0.450162, vreg_code63_gate_off_v 0.739616, vreg_code63_light_v 0.740625, vreg_code63_v 0.739631, vreg_err_pct 0.284323, vreg_gate_shift_pct 0.0117735.

Run fs_hot, CPU 13 s: decap_code0_pf 252.56, decap_code63_pf 437.259, decap_leak_code0_na 0, decap_leak_code63_na 0, gate_off_cards 185, gate_on_cards 185, idd_off_na 1.99542, idd_reg_ua 1.27033, vgate_code0_light_v 1.09153, vgate_code0_v 1.01503, vgate_code63_light_v 1.07222, vgate_code63_v 0.995318, vreg_code0_gate_off_v 0.450975, vreg_code0_light_v 0.451259, vreg_code0_v 0.450981, vreg_code63_gate_off_v 0.74215, vreg_code63_light_v 0.742574, vreg_code63_v 0.742152, vreg_err_pct 0.11249, vreg_gate_shift_pct 0.00133043.

Run sf_cold, CPU 16 s: decap_code0_pf 125.906, decap_code63_pf 406.666, decap_leak_code0_na 0, decap_leak_code63_na 0, gate_off_cards 185, gate_on_cards 185, idd_off_na 0.237382, idd_reg_ua 0.728237, vgate_code0_light_v 0.807152, vgate_code0_v 0.746139, vgate_code63_light_v 0.793371, vgate_code63_v 0.732875, vreg_code0_gate_off_v 0.450831, vreg_code0_light_v 0.45098, vreg_code0_v 0.450827, vreg_code63_gate_off_v 0.741963, vreg_code63_light_v 0.742184, vreg_code63_v 0.741937, vreg_err_pct 0.0598075, vreg_gate_shift_pct 0.00350434.

Run ss_cold_bcs, CPU 20 s: decap_code0_pf 124.096, decap_code63_pf 389.878, decap_leak_code0_na 0, decap_leak_code63_na 0, gate_off_cards 185, gate_on_cards 185, idd_off_na 0.0491649, idd_reg_ua 0.918031, vgate_code0_light_v 0.729208, vgate_code0_v 0.674849, vgate_code63_light_v 0.715248, vgate_code63_v 0.661197, vreg_code0_gate_off_v 0.450501, vreg_code0_light_v 0.450623, vreg_code0_v 0.4505, vreg_code63_gate_off_v 0.743176, vreg_code63_light_v 0.74337, vreg_code63_v 0.743172, vreg_err_pct 0.219801, vreg_gate_shift_pct 0.000538233.

Run ss_cold_hv, CPU 18 s: decap_code0_pf 124.102, decap_code63_pf 388.892, decap_leak_code0_na 0, decap_leak_code63_na 0, gate_off_cards 185, gate_on_cards 185, idd_off_na 0.115408, idd_reg_ua 0.662523, vgate_code0_light_v 0.982914, vgate_code0_v 0.917739, vgate_code63_light_v 0.969434, vgate_code63_v 0.903325, vreg_code0_gate_off_v 0.451048, vreg_code0_light_v 0.451173, vreg_code0_v 0.451048, vreg_code63_gate_off_v 0.741269, vreg_code63_light_v 0.741471, vreg_code63_v 0.741266, vreg_err_pct 0.0672806, vreg_gate_shift_pct 0.000404713.

Run ss_hot, CPU 14 s: decap_code0_pf 173.167, decap_code63_pf 398.641, decap_leak_code0_na 0, decap_leak_code63_na 0, gate_off_cards 185, gate_on_cards 185, idd_off_na 0.674021, idd_reg_ua 0.866657, vgate_code0_light_v 0.836222, vgate_code0_v 0.75149, vgate_code63_light_v 0.816977, vgate_code63_v 0.733852, vreg_code0_gate_off_v 0.45114, vreg_code0_light_v 0.451422, vreg_code0_v 0.451141, vreg_code63_gate_off_v 0.741377, vreg_code63_light_v 0.741807, vreg_code63_v 0.741372, vreg_err_pct 0.122407, vreg_gate_shift_pct 0.000674425.

loop: regulator loop gain with the pump load
--------------------------------------------

Bench ``loop`` at ss_cold_hv, ss_hot, ff_hot_lv, ff_cold, ss_cold_bcs, ff_hot_wcs, sf_cold, fs_hot with code = [0, 63], commit 71a3e54, started 2026-12-20 10:38 UTC, ended 2026-12-20 10:39 UTC, finished.

==============================  =====================  ============  ======
row                             where                  value         unit
==============================  =====================  ============  ======
phase_margin                    ss_cold_hv code=0.0    121.167       deg
phase_margin                    ss_cold_hv code=63.0   107.602       deg
phase_margin                    ss_hot code=0.0        108.238       deg
phase_margin                    ss_hot code=63.0       95.5374       deg
phase_margin                    ff_hot_lv code=0.0     76.7902       deg
phase_margin                    ff_hot_lv code=63.0    76.1749       deg
phase_margin                    ff_cold code=0.0       99.5315       deg
phase_margin                    ff_cold code=63.0      88.3889       deg
phase_margin                    ss_cold_bcs code=0.0   110.454       deg
phase_margin                    ss_cold_bcs code=63.0  91.7958       deg
phase_margin                    ff_hot_wcs code=0.0    93.5035       deg
phase_margin                    ff_hot_wcs code=63.0   93.773        deg
phase_margin                    sf_cold code=0.0       119.353       deg
phase_margin                    sf_cold code=63.0      98.9974       deg
phase_margin                    fs_hot code=0.0        88.5527       deg
phase_margin                    fs_hot code=63.0       86.4507       deg
==============================  =====================  ============  ======

Run ff_cold_code_0.0, CPU 7 s: dc_loop_gain_db 72.52, gain_margin_bleed_db 21.0358, gain_margin_db 18.25, phase_margin_bleed_deg 79.1256, phase_margin_deg 99.5315, pump_rin_kohm 301, ugf_khz 52.818, vreg_v 0.450531.

Run ff_cold_code_63.0, CPU 9 s: dc_loop_gain_db 72.0607, gain_margin_bleed_db 26.6541, gain_margin_db 25.1503, phase_margin_bleed_deg 63.2088, phase_margin_deg 88.3889, pump_rin_kohm 323, ugf_khz 19.3416, vreg_v 0.743192.

Run ff_hot_lv_code_0.0, CPU 6 s: dc_loop_gain_db 64.181, gain_margin_bleed_db 27.0174, gain_margin_db 25.2654, phase_margin_bleed_deg 48.2885, phase_margin_deg 76.7902, pump_rin_kohm 294, ugf_khz 27.2962, vreg_v 0.449964.

Run ff_hot_lv_code_63.0, CPU 7 s: dc_loop_gain_db 63.2815, gain_margin_bleed_db 28.6392, gain_margin_db 28.4646, phase_margin_bleed_deg 48.7198, phase_margin_deg 76.1749, pump_rin_kohm 334, ugf_khz 17.0929, vreg_v 0.742149.

Run ff_hot_wcs_code_0.0, CPU 7 s: dc_loop_gain_db 63.2641, gain_margin_bleed_db 26.3811, gain_margin_db 23.2351, phase_margin_bleed_deg 65.4625, phase_margin_deg 93.5035, pump_rin_kohm 301, ugf_khz 22.798, vreg_v 0.450162.

Run ff_hot_wcs_code_63.0, CPU 9 s: dc_loop_gain_db 63.6024, gain_margin_bleed_db 28.4136, gain_margin_db 25.9199, phase_margin_bleed_deg 65.271, phase_margin_deg 93.773, pump_rin_kohm 323, ugf_khz 12.4166, vreg_v 0.739631.

Run fs_hot_code_0.0, CPU 7 s: dc_loop_gain_db 69.9278, gain_margin_bleed_db 26.6551, gain_margin_db 23.4936, phase_margin_bleed_deg 60.1036, phase_margin_deg 88.5527, pump_rin_kohm 301, ugf_khz 26.9672, vreg_v 0.450981.

Run fs_hot_code_63.0, CPU 7 s: dc_loop_gain_db 69.5901, gain_margin_bleed_db 29.009, gain_margin_db 26.8541, phase_margin_bleed_deg 58.5131, phase_margin_deg 86.4507, pump_rin_kohm 323, ugf_khz 15.0687, vreg_v 0.742152.

Run sf_cold_code_0.0, CPU 9 s: dc_loop_gain_db 73.545, gain_margin_bleed_db 19.2526, gain_margin_db 16.1214, phase_margin_bleed_deg 91.0395, phase_margin_deg 119.353, pump_rin_kohm 294, ugf_khz 26.0906, vreg_v 0.450827.

Run sf_cold_code_63.0, CPU 9 s: dc_loop_gain_db 71.2368, gain_margin_bleed_db 25.9877, gain_margin_db 23.8311, phase_margin_bleed_deg 72.0886, phase_margin_deg 98.9974, pump_rin_kohm 334, ugf_khz 10.4054, vreg_v 0.741937.

Run ss_cold_bcs_code_0.0, CPU 9 s: dc_loop_gain_db 75.5188, gain_margin_bleed_db 19.1421, gain_margin_db 16.2498, phase_margin_bleed_deg 81.5702, phase_margin_deg 110.454, pump_rin_kohm 294, ugf_khz 29.2014, vreg_v 0.450501.

Run ss_cold_bcs_code_63.0, CPU 12 s: dc_loop_gain_db 73.8774, gain_margin_bleed_db 23.5069, gain_margin_db 23.906, phase_margin_bleed_deg 64.1951, phase_margin_deg 91.7958, pump_rin_kohm 334, ugf_khz 13.2905, vreg_v 0.743172.

Run ss_cold_hv_code_0.0, CPU 10 s: dc_loop_gain_db 76.1229, gain_margin_bleed_db 18.9278, gain_margin_db 15.5288, phase_margin_bleed_deg 100.622, phase_margin_deg 121.167, pump_rin_kohm 301, ugf_khz 37.3522, vreg_v 0.451048.

Run ss_cold_hv_code_63.0, CPU 12 s: dc_loop_gain_db 74.2262, gain_margin_bleed_db 25.2668, gain_margin_db 22.7115, phase_margin_bleed_deg 82.588, phase_margin_deg 107.602, pump_rin_kohm 323, ugf_khz 9.75858, vreg_v 0.741266.

Run ss_hot_code_0.0, CPU 8 s: dc_loop_gain_db 70.1977, gain_margin_bleed_db 23.7083, gain_margin_db 19.9146, phase_margin_bleed_deg 75.4807, phase_margin_deg 108.238, pump_rin_kohm 294, ugf_khz 19.8405, vreg_v 0.451141.

Run ss_hot_code_63.0, CPU 8 s: dc_loop_gain_db 69.0844, gain_margin_bleed_db 27.9296, gain_margin_db 25.501, phase_margin_bleed_deg 65.6839, phase_margin_deg 95.5374, pump_rin_kohm 334, ugf_khz 9.34579, vreg_v 0.741372.

Note: The pump load comes from benches/pump_load.inc, which picks a locked corner's figures by supply.

regstart: regulator start-up with the sequencer edges
-----------------------------------------------------

Bench ``regstart`` at ss_cold_hv, ss_hot, ff_hot_lv, ff_cold, ss_cold_bcs, ff_hot_wcs, sf_cold, fs_hot with code = [0, 63], commit 71a3e54, started 2026-12-20 10:39 UTC, ended 2026-12-20 10:42 UTC, finished.

==============================  =====================  ============  ======
row                             where                  value         unit
==============================  =====================  ============  ======
regulator_startup               ss_cold_hv code=0.0    55.0789       us
regulator_startup               ss_cold_hv code=63.0   72.4169       us
regulator_startup               ss_hot code=0.0        40.1762       us
regulator_startup               ss_hot code=63.0       53.8415       us
regulator_startup               ff_hot_lv code=0.0     17.9671       us
regulator_startup               ff_hot_lv code=63.0    24.1512       us
regulator_startup               ff_cold code=0.0       23.5002       us
regulator_startup               ff_cold code=63.0      31.0423       us
regulator_startup               ss_cold_bcs code=0.0   34.3254       us
regulator_startup               ss_cold_bcs code=63.0  45.5932       us
regulator_startup               ff_hot_wcs code=0.0    30.2785       us
regulator_startup               ff_hot_wcs code=63.0   40.5195       us
regulator_startup               sf_cold code=0.0       44.0374       us
regulator_startup               sf_cold code=63.0      58.8882       us
regulator_startup               fs_hot code=0.0        24.4468       us
regulator_startup               fs_hot code=63.0       32.3066       us
regulator_peak                  ss_cold_hv code=0.0    0.687671      %
regulator_peak                  ss_cold_hv code=63.0   0.479899      %
regulator_peak                  ss_hot code=0.0        0.545102      %
regulator_peak                  ss_hot code=63.0       0.444414      %
regulator_peak                  ff_hot_lv code=0.0     0.143145      %
regulator_peak                  ff_hot_lv code=63.0    0.376749      %
regulator_peak                  ff_cold code=0.0       0.349835      %
regulator_peak                  ff_cold code=63.0      0.578208      %
regulator_peak                  ss_cold_bcs code=0.0   0.505556      %
regulator_peak                  ss_cold_bcs code=63.0  0.65105       %
regulator_peak                  ff_hot_wcs code=0.0    0.293322      %
regulator_peak                  ff_hot_wcs code=63.0   0.234664      %
regulator_peak                  sf_cold code=0.0       0.60055       %
regulator_peak                  sf_cold code=63.0      0.511904      %
regulator_peak                  fs_hot code=0.0        0.409786      %
regulator_peak                  fs_hot code=63.0       0.4322        %
==============================  =====================  ============  ======

Run ff_cold_code_0.0, CPU 26 s: bias_supply_off_na 0.219102, bias_supply_on_na 380.91, bleed_off_us 926.2, run_delay_us 2.19966, settle_us 23.5002, vreg_final_v 0.450938, vreg_peak_bleed_pct 0.349835, vreg_peak_pct 0.349835, vreg_peak_start_pct 0.0909797, vreg_release_pct 0.176459, vreg_start_v 0.450663.

Run ff_cold_code_63.0, CPU 24 s: bias_supply_off_na 0.219101, bias_supply_on_na 380.91, bleed_off_us 926.2, run_delay_us 2.19966, settle_us 31.0423, vreg_final_v 0.743916, vreg_peak_bleed_pct 0.578208, vreg_peak_pct 0.578208, vreg_peak_start_pct 0.399641, vreg_release_pct 0.426322, vreg_start_v 0.743419.

Run ff_hot_lv_code_0.0, CPU 23 s: bias_supply_off_na 0.665005, bias_supply_on_na 477.82, bleed_off_us 926.2, run_delay_us 2.19974, settle_us 17.9671, vreg_final_v 0.450084, vreg_peak_bleed_pct 0.143145, vreg_peak_pct 0.143145, vreg_peak_start_pct 0.0686894, vreg_release_pct -0.11378, vreg_start_v 0.45091.

Run ff_hot_lv_code_63.0, CPU 25 s: bias_supply_off_na 0.665007, bias_supply_on_na 477.82, bleed_off_us 926.2, run_delay_us 2.19974, settle_us 24.1512, vreg_final_v 0.742418, vreg_peak_bleed_pct 0.376749, vreg_peak_pct 0.376749, vreg_peak_start_pct 0.364683, vreg_release_pct 0.14857, vreg_start_v 0.743688.

Run ff_hot_wcs_code_0.0, CPU 25 s: bias_supply_off_na 1.02071, bias_supply_on_na 367.815, bleed_off_us 926.2, run_delay_us 2.19965, settle_us 30.2785, vreg_final_v 0.451837, vreg_peak_bleed_pct 0.244572, vreg_peak_pct 0.293322, vreg_peak_start_pct 0.293322, vreg_release_pct 0.239626, vreg_start_v 0.451157.

Run ff_hot_wcs_code_63.0, CPU 26 s: bias_supply_off_na 1.02071, bias_supply_on_na 367.815, bleed_off_us 926.2, run_delay_us 2.19965, settle_us 40.5195, vreg_final_v 0.742052, vreg_peak_bleed_pct 0.130275, vreg_peak_pct 0.234664, vreg_peak_start_pct 0.234664, vreg_release_pct 0.0873082, vreg_start_v 0.741312.

Run fs_hot_code_0.0, CPU 23 s: bias_supply_off_na 0.179392, bias_supply_on_na 410.355, bleed_off_us 926.2, run_delay_us 2.19969, settle_us 24.4468, vreg_final_v 0.451858, vreg_peak_bleed_pct 0.409786, vreg_peak_pct 0.409786, vreg_peak_start_pct 0.284738, vreg_release_pct 0.363098, vreg_start_v 0.451263.

Run fs_hot_code_63.0, CPU 21 s: bias_supply_off_na 0.179391, bias_supply_on_na 410.355, bleed_off_us 926.2, run_delay_us 2.19969, settle_us 32.3066, vreg_final_v 0.743494, vreg_peak_bleed_pct 0.4322, vreg_peak_pct 0.4322, vreg_peak_start_pct 0.367231, vreg_release_pct 0.347682, vreg_start_v 0.742609.

Run sf_cold_code_0.0, CPU 29 s: bias_supply_off_na 0.0305593, bias_supply_on_na 201.669, bleed_off_us 926.2, run_delay_us 2.19985, settle_us 44.0374, vreg_final_v 0.451756, vreg_peak_bleed_pct 0.60055, vreg_peak_pct 0.60055, vreg_peak_start_pct 0.309624, vreg_release_pct 0.348193, vreg_start_v 0.45096.

Run sf_cold_code_63.0, CPU 31 s: bias_supply_off_na 0.0305598, bias_supply_on_na 201.669, bleed_off_us 926.2, run_delay_us 2.19985, settle_us 58.8882, vreg_final_v 0.743524, vreg_peak_bleed_pct 0.511904, vreg_peak_pct 0.511904, vreg_peak_start_pct 0.411411, vreg_release_pct 0.354828, vreg_start_v 0.742185.

Run ss_cold_bcs_code_0.0, CPU 31 s: bias_supply_off_na 0.00753698, bias_supply_on_na 232.198, bleed_off_us 926.2, run_delay_us 2.19993, settle_us 34.3254, vreg_final_v 0.450739, vreg_peak_bleed_pct 0.505556, vreg_peak_pct 0.505556, vreg_peak_start_pct 0.165547, vreg_release_pct 0.0406326, vreg_start_v 0.450629.

Run ss_cold_bcs_code_63.0, CPU 32 s: bias_supply_off_na 0.00753698, bias_supply_on_na 232.198, bleed_off_us 926.2, run_delay_us 2.19993, settle_us 45.5932, vreg_final_v 0.743719, vreg_peak_bleed_pct 0.65105, vreg_peak_pct 0.65105, vreg_peak_start_pct 0.484752, vreg_release_pct 0.333459, vreg_start_v 0.7434.

Run ss_cold_hv_code_0.0, CPU 31 s: bias_supply_off_na 0.0206369, bias_supply_on_na 220.981, bleed_off_us 926.2, run_delay_us 2.19975, settle_us 55.0789, vreg_final_v 0.453496, vreg_peak_bleed_pct 0.687671, vreg_peak_pct 0.687671, vreg_peak_start_pct 0.419744, vreg_release_pct 0.674895, vreg_start_v 0.451148.

Run ss_cold_hv_code_63.0, CPU 30 s: bias_supply_off_na 0.0206375, bias_supply_on_na 220.981, bleed_off_us 926.2, run_delay_us 2.19975, settle_us 72.4169, vreg_final_v 0.744759, vreg_peak_bleed_pct 0.479899, vreg_peak_pct 0.479899, vreg_peak_start_pct 0.385297, vreg_release_pct 0.473818, vreg_start_v 0.741445.

Run ss_hot_code_0.0, CPU 25 s: bias_supply_off_na 0.0206702, bias_supply_on_na 253.442, bleed_off_us 926.2, run_delay_us 2.19989, settle_us 40.1762, vreg_final_v 0.452314, vreg_peak_bleed_pct 0.545102, vreg_peak_pct 0.545102, vreg_peak_start_pct 0.490496, vreg_release_pct 0.447623, vreg_start_v 0.451417.

Run ss_hot_code_63.0, CPU 23 s: bias_supply_off_na 0.0206717, bias_supply_on_na 253.442, bleed_off_us 926.2, run_delay_us 2.19989, settle_us 53.8415, vreg_final_v 0.743187, vreg_peak_bleed_pct 0.344258, vreg_peak_pct 0.444414, vreg_peak_start_pct 0.444414, vreg_release_pct 0.283671, vreg_start_v 0.74185.

phasegen: phase generator dead times
------------------------------------

Bench ``phasegen`` at ss_cold_hv, ss_hot, ff_hot_lv, ff_cold, ss_cold_bcs, ff_hot_wcs, sf_cold, fs_hot, commit 9c34c86, started 2026-12-20 12:57 UTC, ended 2026-12-20 12:58 UTC, finished.

==============================  ==================  ============  ======
row                             where               value         unit
==============================  ==================  ============  ======
phase_clamp_to_switch           ss_cold_hv          8.994         ns
phase_clamp_to_switch           ss_hot              18.809        ns
phase_clamp_to_switch           ff_hot_lv           9.762         ns
phase_clamp_to_switch           ff_cold             5.588         ns
phase_clamp_to_switch           ss_cold_bcs         14.332        ns
phase_clamp_to_switch           ff_hot_wcs          7.107         ns
phase_clamp_to_switch           sf_cold             10.97         ns
phase_clamp_to_switch           fs_hot              8.64          ns
phase_switch_to_clamp           ss_cold_hv          13.752        ns
phase_switch_to_clamp           ss_hot              27.432        ns
phase_switch_to_clamp           ff_hot_lv           16.03         ns
phase_switch_to_clamp           ff_cold             9.244         ns
phase_switch_to_clamp           ss_cold_bcs         18.652        ns
phase_switch_to_clamp           ff_hot_wcs          14.093        ns
phase_switch_to_clamp           sf_cold             15.418        ns
phase_switch_to_clamp           fs_hot              15.288        ns
phase_line_to_clamp             ss_cold_hv          1.901         ns
phase_line_to_clamp             ss_hot              3.151         ns
phase_line_to_clamp             ff_hot_lv           2.5           ns
phase_line_to_clamp             ff_cold             1.644         ns
phase_line_to_clamp             ss_cold_bcs         2.501         ns
phase_line_to_clamp             ff_hot_wcs          2.002         ns
phase_line_to_clamp             sf_cold             2.013         ns
phase_line_to_clamp             fs_hot              2.354         ns
phase_line_to_line              ss_cold_hv          0.513         ns
phase_line_to_line              ss_hot              0.929         ns
phase_line_to_line              ff_hot_lv           0.547         ns
phase_line_to_line              ff_cold             0.344         ns
phase_line_to_line              ss_cold_bcs         0.972         ns
phase_line_to_line              ff_hot_wcs          0.353         ns
phase_line_to_line              sf_cold             0.769         ns
phase_line_to_line              fs_hot              0.445         ns
==============================  ==================  ============  ======

Run ff_cold, CPU 29 s: dead_a_b_ns 5.588, dead_a_line_ns 0.383, dead_b_a_ns 9.244, dead_line_a_ns 1.644, dead_lines_ns 0.344, gate_off_cards 98, idd_off_na 2.23042, idd_phase_ua 3.76601, ireg_ua 3.72888, lift_swing_byp_v 0.00473702, lift_swing_v 1.32364, nv_rise_ns 0.988977, pv_rise_ns 1.14676, safe_err_v 1.45658e-07, transfer_ns 482.508.

Run ff_hot_lv, CPU 22 s: dead_a_b_ns 9.762, dead_a_line_ns 0.613, dead_b_a_ns 16.03, dead_line_a_ns 2.5, dead_lines_ns 0.547, gate_off_cards 98, idd_off_na 97.9617, idd_phase_ua 3.23441, ireg_ua 3.74808, lift_swing_byp_v 0.00429517, lift_swing_v 1.08298, nv_rise_ns 1.95512, pv_rise_ns 2.26649, safe_err_v 1.19626e-05, transfer_ns 470.171.

Run ff_hot_wcs, CPU 27 s: dead_a_b_ns 7.107, dead_a_line_ns 0.434, dead_b_a_ns 14.093, dead_line_a_ns 2.002, dead_lines_ns 0.353, gate_off_cards 98, idd_off_na 114.769, idd_phase_ua 4.1652, ireg_ua 3.74875, lift_swing_byp_v 0.00496354, lift_swing_v 1.32286, nv_rise_ns 1.08753, pv_rise_ns 1.26056, safe_err_v 1.11126e-05, transfer_ns 475.694.

Run fs_hot, CPU 24 s: dead_a_b_ns 8.64, dead_a_line_ns 0.497, dead_b_a_ns 15.288, dead_line_a_ns 2.354, dead_lines_ns 0.445, gate_off_cards 98, idd_off_na 31.0913, idd_phase_ua 3.83484, ireg_ua 3.736, lift_swing_byp_v 0.00475728, lift_swing_v 1.32326, nv_rise_ns 1.16521, pv_rise_ns 1.35091, safe_err_v 1.82542e-06, transfer_ns 472.391.

Run sf_cold, CPU 25 s: dead_a_b_ns 10.97, dead_a_line_ns 0.708, dead_b_a_ns 15.418, dead_line_a_ns 2.013, dead_lines_ns 0.769, gate_off_cards 98, idd_off_na 0.868988, idd_phase_ua 2.9274, ireg_ua 3.72162, lift_swing_byp_v 0.00434586, lift_swing_v 1.08606, nv_rise_ns 3.34733, pv_rise_ns 3.87725, safe_err_v 1.37188e-07, transfer_ns 469.723.

Run ss_cold_bcs, CPU 25 s: dead_a_b_ns 14.332, dead_a_line_ns 0.855, dead_b_a_ns 18.652, dead_line_a_ns 2.501, dead_lines_ns 0.972, gate_off_cards 98, idd_off_na 0.527518, idd_phase_ua 2.87568, ireg_ua 3.72488, lift_swing_byp_v 0.00434083, lift_swing_v 1.08706, nv_rise_ns 4.07676, pv_rise_ns 4.71276, safe_err_v 1.1961e-07, transfer_ns 462.172.

Run ss_cold_hv, CPU 28 s: dead_a_b_ns 8.994, dead_a_line_ns 0.515, dead_b_a_ns 13.752, dead_line_a_ns 1.901, dead_lines_ns 0.513, gate_off_cards 98, idd_off_na 0.641469, idd_phase_ua 3.58868, ireg_ua 3.72238, lift_swing_byp_v 0.00458886, lift_swing_v 1.32579, nv_rise_ns 1.29877, pv_rise_ns 1.5052, safe_err_v 7.67621e-08, transfer_ns 473.959.

Run ss_hot, CPU 25 s: dead_a_b_ns 18.809, dead_a_line_ns 0.9, dead_b_a_ns 27.432, dead_line_a_ns 3.151, dead_lines_ns 0.929, gate_off_cards 98, idd_off_na 2.57084, idd_phase_ua 2.93829, ireg_ua 3.72309, lift_swing_byp_v 0.0043108, lift_swing_v 1.08555, nv_rise_ns 3.44433, pv_rise_ns 3.98947, safe_err_v 3.18183e-07, transfer_ns 448.251.

Note: Rerun after the delay-cell repairs (commit 9c34c86). An earlier run, before the bench took the transient gate-current list, stopped on a NaN at ss_cold_bcs.

filter: filter corner and hold-off lift
---------------------------------------

Bench ``filter`` at ss_cold_hv, ss_hot, ff_hot_lv, ff_cold, ss_cold_bcs, ff_hot_wcs, sf_cold, fs_hot, commit 71a3e54, started 2026-12-20 10:44 UTC, ended 2026-12-20 10:44 UTC, stopped with exit status 1.

Run ff_cold, CPU 4 s: stopped before its end or failed its own check, no figure kept.

Run ff_hot_lv, CPU 4 s: corner_hz 0.0798327, drop_mv 22.0047, ifilter_pa 0.619477, lift_v 0.355549.

Run ff_hot_wcs, CPU 4 s: corner_hz 0.0689856, drop_mv 27.2233, ifilter_pa 0.776236, lift_v 0.444727.

Run fs_hot, CPU 5 s: stopped before its end or failed its own check, no figure kept.

Run sf_cold, CPU 4 s: corner_hz 0.0689728, drop_mv 329.269, ifilter_pa 0.991372, lift_v 0.323737.

Run ss_cold_bcs, CPU 3 s: stopped before its end or failed its own check, no figure kept.

Run ss_cold_hv, CPU 4 s: corner_hz 0.0642398, drop_mv 406.931, ifilter_pa 1.01684, lift_v 0.32612.

Run ss_hot, CPU 3 s: stopped before its end or failed its own check, no figure kept.

Note: The runs named in the failures stopped on the filter block's own held-state check: the 300 s released transient ended more than 10 mV from the operating point. The offset comes with the capacitor branches of the filter (signoff/pending, crossed_filter_state), so these corners have no filter figure yet.

Failure: filter ss_hot: ngspice: error: the held state did not settle to the operating point; see build/crossed/filter/sim/spec/filter/ss_hot/run.log

Failure: filter ff_cold: ngspice: error: the held state did not settle to the operating point; see build/crossed/filter/sim/spec/filter/ff_cold/run.log

Failure: filter ss_cold_bcs: ngspice: error: the held state did not settle to the operating point; see build/crossed/filter/sim/spec/filter/ss_cold_bcs/run.log

Failure: filter fs_hot: ngspice: error: the held state did not settle to the operating point; see build/crossed/filter/sim/spec/filter/fs_hot/run.log

Failure: row filter_corner, not measured: 4 of 8 runs gave no value: at ss_hot, ngspice: error: the held state did not settle to the operating point; see build/crossed/filter/sim/spec/filter/ss_hot/run.log

Failure: row filter_lift_low, not measured: 4 of 8 runs gave no value: at ss_hot, ngspice: error: the held state did not settle to the operating point; see build/crossed/filter/sim/spec/filter/ss_hot/run.log

Failure: row filter_lift_high, not measured: 4 of 8 runs gave no value: at ss_hot, ngspice: error: the held state did not settle to the operating point; see build/crossed/filter/sim/spec/filter/ss_hot/run.log

Failure: ff_cold: the run's own check failed (error: the held state did not settle to the operating point), figures not kept

Failure: fs_hot: the run's own check failed (error: the held state did not settle to the operating point), figures not kept

Failure: ss_cold_bcs: the run's own check failed (error: the held state did not settle to the operating point), figures not kept

Failure: ss_hot: the run's own check failed (error: the held state did not settle to the operating point), figures not kept

noise: output noise estimate
----------------------------

Bench ``noise`` at ss_cold_hv, ss_hot, ff_hot_lv, ff_cold, ss_cold_bcs, ff_hot_wcs, sf_cold, fs_hot, commit 71a3e54, started 2026-12-20 10:44 UTC, ended 2026-12-20 10:44 UTC, stopped with exit status 1.

Run ff_cold, CPU 4 s: stopped before its end or failed its own check, no figure kept.

Run ff_hot_lv, CPU 4 s: drop_mv 20.2752, ifilter_pa 0.568702, lift_v 0.349854, vout_noise_uvrms 0.487806.

Run ff_hot_wcs, CPU 3 s: drop_mv 20.43, ifilter_pa 0.572895, lift_v 0.438192, vout_noise_uvrms 0.412835.

Run fs_hot, CPU 4 s: stopped before its end or failed its own check, no figure kept.

Run sf_cold, CPU 4 s: drop_mv 329.701, ifilter_pa 1.00392, lift_v 0.323642, vout_noise_uvrms 0.317356.

Run ss_cold_bcs, CPU 4 s: stopped before its end or failed its own check, no figure kept.

Run ss_cold_hv, CPU 4 s: drop_mv 407.395, ifilter_pa 1.0305, lift_v 0.326025, vout_noise_uvrms 0.295188.

Run ss_hot, CPU 4 s: drop_mv 87.0143, ifilter_pa 0.556873, lift_v 0.325346, vout_noise_uvrms 0.277044.

Note: The runs named in the failures stopped on the filter block's own held-state check: the 300 s released transient ended more than 10 mV from the operating point. The offset comes with the capacitor branches of the filter (signoff/pending, crossed_filter_state), so these corners have no filter figure yet.

Failure: noise ff_cold: ngspice: error: the held state did not settle to the operating point; see build/crossed/noise/sim/spec/noise/ff_cold/run.log

Failure: noise ss_cold_bcs: ngspice: error: the held state did not settle to the operating point; see build/crossed/noise/sim/spec/noise/ss_cold_bcs/run.log

Failure: noise fs_hot: ngspice: error: the held state did not settle to the operating point; see build/crossed/noise/sim/spec/noise/fs_hot/run.log

Failure: row output_noise, not measured: 3 of 8 runs gave no value: at ff_cold, ngspice: error: the held state did not settle to the operating point; see build/crossed/noise/sim/spec/noise/ff_cold/run.log

Failure: ff_cold: the run's own check failed (error: the held state did not settle to the operating point), figures not kept

Failure: fs_hot: the run's own check failed (error: the held state did not settle to the operating point), figures not kept

Failure: ss_cold_bcs: the run's own check failed (error: the held state did not settle to the operating point), figures not kept

powerdown: power-down supply current
------------------------------------

Bench ``powerdown`` at ss_cold_hv, ss_hot, ff_hot_lv, ff_cold, ss_cold_bcs, ff_hot_wcs, sf_cold, fs_hot, commit 9c34c86, started 2026-12-20 12:58 UTC, ended 2026-12-20 13:01 UTC, finished.

==============================  ==================  ============  ======
row                             where               value         unit
==============================  ==================  ============  ======
powerdown_current               ss_cold_hv          1.71337       nA
powerdown_current               ss_hot              4.37503       nA
powerdown_current               ff_hot_lv           153.905       nA
powerdown_current               ff_cold             17.5074       nA
powerdown_current               ss_cold_bcs         0.766683      nA
powerdown_current               ff_hot_wcs          196.16        nA
powerdown_current               sf_cold             2.63659       nA
powerdown_current               fs_hot              48.9876       nA
==============================  ==================  ============  ======

Run ff_cold, CPU 95 s: idd_off_na 17.5074, vreg_off_v 1.24106e-07.

Run ff_hot_lv, CPU 98 s: idd_off_na 153.905, vreg_off_v 6.69138e-06.

Run ff_hot_wcs, CPU 117 s: idd_off_na 196.16, vreg_off_v 5.03347e-06.

Run fs_hot, CPU 96 s: idd_off_na 48.9876, vreg_off_v 9.77566e-07.

Run sf_cold, CPU 107 s: idd_off_na 2.63659, vreg_off_v 7.8199e-08.

Run ss_cold_bcs, CPU 106 s: idd_off_na 0.766683, vreg_off_v 1.25462e-08.

Run ss_cold_hv, CPU 113 s: idd_off_na 1.71337, vreg_off_v 1.70744e-08.

Run ss_hot, CPU 88 s: idd_off_na 4.37503, vreg_off_v 1.01494e-06.

Note: The stretch row misses at the two fast and hot corners as at ff_hot; the phase generator's VDD drivers hold most of the off-state leakage (the B drivers about 18 nA each at ff_hot).

release: output 1 s after the bypass release
--------------------------------------------

Bench ``release`` at ss_cold_hv, ss_hot, ff_hot_lv, ff_cold, ss_cold_bcs, ff_hot_wcs, sf_cold, fs_hot with code = [0, 63], commit 71a3e54, started 2026-12-20 10:51 UTC, ended 2026-12-20 10:51 UTC, stopped with exit status 1.

Run ff_cold_code_0.0, CPU 4 s: stopped before its end or failed its own check, no figure kept.

Run ff_cold_code_63.0, CPU 4 s: stopped before its end or failed its own check, no figure kept.

Run ff_hot_lv_code_0.0, CPU 3 s: drop_mv 10.3556, ifilter_pa 0.285957, lift_v 0.349855, release_error_pct 0.0981697, vbias_dc_v 6.18964.

Run ff_hot_lv_code_63.0, CPU 3 s: drop_mv 24.1816, ifilter_pa 0.684354, lift_v 0.349854, release_error_pct 0.139379, vbias_dc_v 10.1758.

Run ff_hot_wcs_code_0.0, CPU 3 s: drop_mv 9.49034, ifilter_pa 0.261649, lift_v 0.438195, release_error_pct 0.110027, vbias_dc_v 6.19051.

Run ff_hot_wcs_code_63.0, CPU 4 s: drop_mv 20.7947, ifilter_pa 0.583574, lift_v 0.438193, release_error_pct 0.138479, vbias_dc_v 10.1792.

Run fs_hot_code_0.0, CPU 4 s: stopped before its end or failed its own check, no figure kept.

Run fs_hot_code_63.0, CPU 4 s: drop_mv 77.1512, ifilter_pa 0.721305, lift_v 0.368668, release_error_pct 0.623864, vbias_dc_v 10.1228.

Run sf_cold_code_0.0, CPU 4 s: stopped before its end or failed its own check, no figure kept.

Run sf_cold_code_63.0, CPU 4 s: drop_mv 329.557, ifilter_pa 0.999708, lift_v 0.323642, release_error_pct 3.17674, vbias_dc_v 9.87044.

Run ss_cold_bcs_code_0.0, CPU 3 s: stopped before its end or failed its own check, no figure kept.

Run ss_cold_bcs_code_63.0, CPU 4 s: stopped before its end or failed its own check, no figure kept.

Run ss_cold_hv_code_0.0, CPU 4 s: drop_mv 381.693, ifilter_pa 0.492548, lift_v 0.326027, release_error_pct 6.41895, vbias_dc_v 5.81831.

Run ss_cold_hv_code_63.0, CPU 4 s: drop_mv 407.241, ifilter_pa 1.02594, lift_v 0.326025, release_error_pct 4.02075, vbias_dc_v 9.79276.

Run ss_hot_code_0.0, CPU 4 s: stopped before its end or failed its own check, no figure kept.

Run ss_hot_code_63.0, CPU 3 s: stopped before its end or failed its own check, no figure kept.

Note: The runs named in the failures stopped on the filter block's own held-state check: the 300 s released transient ended more than 10 mV from the operating point. The offset comes with the capacitor branches of the filter (signoff/pending, crossed_filter_state), so these corners have no filter figure yet. Where the runs finished, the release error is 3.2% to 6.4% where the pseudo-resistor drop is 0.33 V to 0.41 V (cold) and 0.10% to 0.62% hot, as at the locked corners (signoff/pending, release_error).

Failure: release ss_cold_hv code=0.0: lift=0.32603, gate=0.32603, x_level=-0.39924, fly=0.21111, lift_v=0.32603, vbias_release=6.1918, vbias_late=5.8194, ifilter_pa=0.49255, drop_mv=381.69, vbias_dc_v=5.8183, release_error_pct=6.4189

Failure: release ss_cold_hv code=63.0: lift=0.32603, gate=0.32603, x_level=-0.39925, fly=0.21111, lift_v=0.32603, vbias_release=10.186, vbias_late=9.7936, ifilter_pa=1.0259, drop_mv=407.24, vbias_dc_v=9.7928, release_error_pct=4.0207

Failure: release ss_hot code=0.0: ngspice: error: the held state did not settle to the operating point; see build/crossed/release/sim/spec/release/ss_hot_code_0.0/run.log

Failure: release ss_hot code=63.0: ngspice: error: the held state did not settle to the operating point; see build/crossed/release/sim/spec/release/ss_hot_code_63.0/run.log

Failure: release ff_hot_lv code=0.0: lift=0.34985, gate=0.34384, x_level=0.34821, fly=0.14073, lift_v=0.34986, vbias_release=6.1957, vbias_late=6.1888, ifilter_pa=0.28596, drop_mv=10.356, vbias_dc_v=6.1896, release_error_pct=0.09817

Failure: release ff_hot_lv code=63.0: lift=0.34985, gate=0.34384, x_level=0.34821, fly=0.14073, lift_v=0.34985, vbias_release=10.19, vbias_late=10.184, ifilter_pa=0.68435, drop_mv=24.182, vbias_dc_v=10.176, release_error_pct=0.13938

Failure: release ff_cold code=0.0: ngspice: error: the held state did not settle to the operating point; see build/crossed/release/sim/spec/release/ff_cold_code_0.0/run.log

Failure: release ff_cold code=63.0: ngspice: error: the held state did not settle to the operating point; see build/crossed/release/sim/spec/release/ff_cold_code_63.0/run.log

Failure: release ss_cold_bcs code=0.0: ngspice: error: the held state did not settle to the operating point; see build/crossed/release/sim/spec/release/ss_cold_bcs_code_0.0/run.log

Failure: release ss_cold_bcs code=63.0: ngspice: error: the held state did not settle to the operating point; see build/crossed/release/sim/spec/release/ss_cold_bcs_code_63.0/run.log

Failure: release ff_hot_wcs code=0.0: lift=0.4382, gate=0.4353, x_level=0.41289, fly=0.17585, lift_v=0.4382, vbias_release=6.1973, vbias_late=6.1925, ifilter_pa=0.26165, drop_mv=9.4903, vbias_dc_v=6.1905, release_error_pct=0.11003

Failure: release ff_hot_wcs code=63.0: lift=0.43819, gate=0.4353, x_level=0.41288, fly=0.17585, lift_v=0.43819, vbias_release=10.193, vbias_late=10.177, ifilter_pa=0.58357, drop_mv=20.795, vbias_dc_v=10.179, release_error_pct=0.13848

Failure: release sf_cold code=0.0: ngspice: error: the held state did not settle to the operating point; see build/crossed/release/sim/spec/release/sf_cold_code_0.0/run.log

Failure: release sf_cold code=63.0: lift=0.32364, gate=0.32364, x_level=-0.39272, fly=0.15476, lift_v=0.32364, vbias_release=10.184, vbias_late=9.864, ifilter_pa=0.99971, drop_mv=329.56, vbias_dc_v=9.8704, release_error_pct=3.1767

Failure: release fs_hot code=0.0: ngspice: error: the held state did not settle to the operating point; see build/crossed/release/sim/spec/release/fs_hot_code_0.0/run.log

Failure: release fs_hot code=63.0: lift=0.36867, gate=0.36867, x_level=-0.34782, fly=0.13943, lift_v=0.36867, vbias_release=10.186, vbias_late=10.121, ifilter_pa=0.7213, drop_mv=77.151, vbias_dc_v=10.123, release_error_pct=0.62386

Failure: row release_error, not measured: 8 of 16 runs gave no value: at ss_hot code=0.0, ngspice: error: the held state did not settle to the operating point; see build/crossed/release/sim/spec/release/ss_hot_code_0.0/run.log

Failure: ff_cold_code_0.0: the run's own check failed (error: the held state did not settle to the operating point), figures not kept

Failure: ff_cold_code_63.0: the run's own check failed (error: the held state did not settle to the operating point), figures not kept

Failure: fs_hot_code_0.0: the run's own check failed (error: the held state did not settle to the operating point), figures not kept

Failure: sf_cold_code_0.0: the run's own check failed (error: the held state did not settle to the operating point), figures not kept

Failure: ss_cold_bcs_code_0.0: the run's own check failed (error: the held state did not settle to the operating point), figures not kept

Failure: ss_cold_bcs_code_63.0: the run's own check failed (error: the held state did not settle to the operating point), figures not kept

Failure: ss_hot_code_0.0: the run's own check failed (error: the held state did not settle to the operating point), figures not kept

Failure: ss_hot_code_63.0: the run's own check failed (error: the held state did not settle to the operating point), figures not kept

reenable: code 0 enable after code 63
-------------------------------------

Bench ``reenable`` at ss_cold_hv, ss_hot, ff_hot_lv, ff_cold, ss_cold_bcs, ff_hot_wcs, sf_cold, fs_hot, commit 71a3e54, started 2026-12-20 10:51 UTC, ended 2026-12-20 11:00 UTC, stopped with exit status 1.

Run ff_cold, CPU 179 s: stopped before its end or failed its own check, no figure kept.

Run ff_hot_lv, CPU 159 s: drop_mv 22.8536, ifilter_pa 0.644701, lift_v 0.349809, lv_max_v 1.25112, vbias_ready_error_pct 3.2715.

Run ff_hot_wcs, CPU 173 s: drop_mv 24.5532, ifilter_pa 0.695141, lift_v 0.438143, lv_max_v 1.48984, vbias_ready_error_pct 3.26658.

Run fs_hot, CPU 169 s: drop_mv 76.3544, ifilter_pa 0.709883, lift_v 0.368636, lv_max_v 1.53476, vbias_ready_error_pct 3.2648.

Run sf_cold, CPU 160 s: drop_mv 329.558, ifilter_pa 0.99975, lift_v 0.32363, lv_max_v 1.35732, vbias_ready_error_pct 3.27807.

Run ss_cold_bcs, CPU 173 s: stopped before its end or failed its own check, no figure kept.

Run ss_cold_hv, CPU 165 s: drop_mv 407.242, ifilter_pa 1.02597, lift_v 0.326003, lv_max_v 1.63732, vbias_ready_error_pct 3.27223.

Run ss_hot, CPU 157 s: drop_mv 88.4757, ifilter_pa 0.572643, lift_v 0.325331, lv_max_v 1.35177, vbias_ready_error_pct 3.28437.

Note: The runs named in the failures stopped on the filter block's own held-state check: the 300 s released transient ended more than 10 mV from the operating point. The offset comes with the capacitor branches of the filter (signoff/pending, crossed_filter_state), so these corners have no filter figure yet. Where the runs finished, the largest sg13_lv voltage is 1.637 V at ss_cold_hv against 1.65 V (1.42 V at the locked ss_cold), the least margin of any row at these corners, at a corner that joins the cold slow devices with the high supply on the bypass cell's VDD-level phases.

Failure: reenable ss_cold_hv: lift=0.326, gate=0.326, x_level=-0.39927, fly=0.21116, lift_v=0.326, vbias_release=10.186, vbias_late=9.7936, ifilter_pa=1.026, drop_mv=407.24, vbias_ready=6.1963, vpump_ready=6.2032, rail_ready=0.020094, rail_max=0.66656, lift_end=0.1192, gap_ready=0.0068702, vbias_ready_error_pct=3.2722, lv_max_v=1.6373

Failure: reenable ss_hot: lift=0.32533, gate=0.32533, x_level=-0.38584, fly=0.14058, lift_v=0.32533, vbias_release=10.192, vbias_late=10.12, ifilter_pa=0.57264, drop_mv=88.476, vbias_ready=6.1971, vpump_ready=6.2026, rail_ready=0.017898, rail_max=0.5764, lift_end=0.12814, gap_ready=0.0055838, vbias_ready_error_pct=3.2844, lv_max_v=1.3518

Failure: reenable ff_hot_lv: lift=0.34981, gate=0.3438, x_level=0.34816, fly=0.14072, lift_v=0.34981, vbias_release=10.191, vbias_late=10.183, ifilter_pa=0.6447, drop_mv=22.854, vbias_ready=6.1963, vpump_ready=6.2028, rail_ready=0.016918, rail_max=0.59011, lift_end=0.28003, gap_ready=0.0065401, vbias_ready_error_pct=3.2715, lv_max_v=1.2511

Failure: reenable ff_cold: ngspice: error: the held state did not settle to the operating point; see build/crossed/reenable/sim/spec/reenable/ff_cold/run.log

Failure: reenable ss_cold_bcs: ngspice: error: the held state did not settle to the operating point; see build/crossed/reenable/sim/spec/reenable/ss_cold_bcs/run.log

Failure: reenable ff_hot_wcs: lift=0.43814, gate=0.43525, x_level=0.41284, fly=0.17583, lift_v=0.43814, vbias_release=10.193, vbias_late=10.178, ifilter_pa=0.69514, drop_mv=24.553, vbias_ready=6.196, vpump_ready=6.2034, rail_ready=0.015995, rail_max=0.65272, lift_end=0.36832, gap_ready=0.007398, vbias_ready_error_pct=3.2666, lv_max_v=1.4898

Failure: reenable sf_cold: lift=0.32363, gate=0.32363, x_level=-0.39273, fly=0.15481, lift_v=0.32363, vbias_release=10.184, vbias_late=9.864, ifilter_pa=0.99975, drop_mv=329.56, vbias_ready=6.1967, vpump_ready=6.2027, rail_ready=0.018744, rail_max=0.66204, lift_end=0.12138, gap_ready=0.0060515, vbias_ready_error_pct=3.2781, lv_max_v=1.3573

Failure: reenable fs_hot: lift=0.36864, gate=0.36864, x_level=-0.34782, fly=0.13943, lift_v=0.36864, vbias_release=10.186, vbias_late=10.121, ifilter_pa=0.70988, drop_mv=76.354, vbias_ready=6.1959, vpump_ready=6.2034, rail_ready=0.019856, rail_max=0.61303, lift_end=0.24973, gap_ready=0.0074848, vbias_ready_error_pct=3.2648, lv_max_v=1.5348

Failure: row reenable_ready, not measured: 2 of 8 runs gave no value: at ff_cold, ngspice: error: the held state did not settle to the operating point; see build/crossed/reenable/sim/spec/reenable/ff_cold/run.log

Failure: row reenable_devices, not measured: 2 of 8 runs gave no value: at ff_cold, ngspice: error: the held state did not settle to the operating point; see build/crossed/reenable/sim/spec/reenable/ff_cold/run.log

Failure: ff_cold: the run's own check failed (error: the held state did not settle to the operating point), figures not kept

Failure: ss_cold_bcs: the run's own check failed (error: the held state did not settle to the operating point), figures not kept

settle: whole macro settled at codes 0 and 63
---------------------------------------------

Bench ``settle`` at ss_cold_hv, ff_hot_lv, commit 560780f, started 2026-12-20 11:10 UTC, ended 2026-12-20 11:43 UTC, stopped with exit status 1.

==============================  ==================  ============  ======
row                             where               value         unit
==============================  ==================  ============  ======
output_code0                    ss_cold_hv          5.81207       V
output_code0                    ff_hot_lv           6.16882       V
output_code63                   ss_cold_hv          9.79724       V
output_code63                   ff_hot_lv           10.1943       V
supply_current                  ss_cold_hv          5.72267       uA
supply_current                  ff_hot_lv           6.55003       uA
settle_drift                    ss_cold_hv          0.0589951     %
settle_drift                    ff_hot_lv           0.0398499     %
==============================  ==================  ============  ======

Run ff_hot_lv, CPU 1687 s: alpha_code0 0.0201259, alpha_code63 0.0187436, cpu_period_code0_s 8.2459, cpu_period_code63_s 8.50589, idd_code63_ua 6.55003, idd_gate_code0_ua 0.000228504, idd_gate_code63_ua -0.000168206, idd_tran_code0_ua 5.30992, idd_tran_code63_ua 6.5502, vout_code0_v 6.16882, vout_code63_v 10.1943, vpump_code0_v 6.18069, vpump_code63_v 10.2131, vpump_drift_pct 0.0398499, vreg_code0_max_v 0.450989, vreg_code0_mean_v 0.449717, vreg_code0_min_v 0.448474, vreg_code63_max_v 0.743483, vreg_code63_mean_v 0.742191, vreg_code63_min_v 0.741063.

Run ss_cold_hv, CPU 2171 s: alpha_code0 0.0183516, alpha_code63 0.0155088, cpu_period_code0_s 11.1609, cpu_period_code63_s 10.3674, idd_code63_ua 5.72267, idd_gate_code0_ua 5.08989e-05, idd_gate_code63_ua -1.84045e-05, idd_tran_code0_ua 4.77078, idd_tran_code63_ua 5.72269, vout_code0_v 5.81207, vout_code63_v 9.79724, vpump_code0_v 6.19373, vpump_code63_v 10.2045, vpump_drift_pct 0.0589951, vreg_code0_max_v 0.452936, vreg_code0_mean_v 0.449939, vreg_code0_min_v 0.446799, vreg_code63_max_v 0.741233, vreg_code63_mean_v 0.739374, vreg_code63_min_v 0.737601.

Note: Both corners settle inside the output rows (5.70 V to 6.30 V and 9.50 V to 10.50 V). The drift row is missed at both, as at the locked corners with 100 periods (signoff/pending, settle_drift).

Failure: row model_code0, not measured: 2 of 2 runs gave no value: at ss_cold_hv, no line 'model_error_code0_pct = number' was printed (only: vout_code0_v, vpump_code0_v, vreg_code0_min_v, vreg_code0_mean_v, vreg_code0_max_v, alpha_code0, idd_tran_code0_ua, idd_gate_code0_ua and 12 more); see build/crossed/settle/sim/spec/settle/ss_cold_hv/command.log

Failure: row model_code63, not measured: 2 of 2 runs gave no value: at ss_cold_hv, no line 'model_error_code63_pct = number' was printed (only: vout_code0_v, vpump_code0_v, vreg_code0_min_v, vreg_code0_mean_v, vreg_code0_max_v, alpha_code0, idd_tran_code0_ua, idd_gate_code0_ua and 12 more); see build/crossed/settle/sim/spec/settle/ss_cold_hv/command.log
