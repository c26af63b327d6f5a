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

Bench ``filter`` at ss_cold_hv, ss_hot, ff_hot_lv, ff_cold, ss_cold_bcs, ff_hot_wcs, sf_cold, fs_hot, commit d6b3e40+, started 2026-12-20 15:11 UTC, ended 2026-12-20 15:11 UTC, finished.

==============================  ==================  ============  ======
row                             where               value         unit
==============================  ==================  ============  ======
filter_corner                   ss_cold_hv          0.0609591     Hz
filter_corner                   ss_hot              0.029271      Hz
filter_corner                   ff_hot_lv           0.0807823     Hz
filter_corner                   ff_cold             0.0749921     Hz
filter_corner                   ss_cold_bcs         0.0730729     Hz
filter_corner                   ff_hot_wcs          0.0664277     Hz
filter_corner                   sf_cold             0.0678126     Hz
filter_corner                   fs_hot              0.033903      Hz
filter_lift_low                 ss_cold_hv          0.326124      V
filter_lift_low                 ss_hot              0.325515      V
filter_lift_low                 ff_hot_lv           0.355553      V
filter_lift_low                 ff_cold             0.360965      V
filter_lift_low                 ss_cold_bcs         0.305334      V
filter_lift_low                 ff_hot_wcs          0.444729      V
filter_lift_low                 sf_cold             0.323735      V
filter_lift_low                 fs_hot              0.371095      V
filter_lift_high                ss_cold_hv          0.326124      V
filter_lift_high                ss_hot              0.325515      V
filter_lift_high                ff_hot_lv           0.355553      V
filter_lift_high                ff_cold             0.360965      V
filter_lift_high                ss_cold_bcs         0.305334      V
filter_lift_high                ff_hot_wcs          0.444729      V
filter_lift_high                sf_cold             0.323735      V
filter_lift_high                fs_hot              0.371095      V
==============================  ==================  ============  ======

Run ff_cold, CPU 4 s: corner_hz 0.0749921, drop_mv 303.486, ifilter_pa 0.977994, lift_v 0.360965.

Run ff_hot_lv, CPU 4 s: corner_hz 0.0807823, drop_mv 23.7748, ifilter_pa 0.672104, lift_v 0.355553.

Run ff_hot_wcs, CPU 4 s: corner_hz 0.0664277, drop_mv 21.7684, ifilter_pa 0.612208, lift_v 0.444729.

Run fs_hot, CPU 3 s: corner_hz 0.033903, drop_mv 72.398, ifilter_pa 0.655158, lift_v 0.371095.

Run sf_cold, CPU 4 s: corner_hz 0.0678126, drop_mv 328.696, ifilter_pa 0.974959, lift_v 0.323735.

Run ss_cold_bcs, CPU 4 s: corner_hz 0.0730729, drop_mv 405.135, ifilter_pa 0.96556, lift_v 0.305334.

Run ss_cold_hv, CPU 4 s: corner_hz 0.0609591, drop_mv 405.133, ifilter_pa 0.965503, lift_v 0.326124.

Run ss_hot, CPU 4 s: corner_hz 0.029271, drop_mv 96.9063, ifilter_pa 0.671214, lift_v 0.325515.

Note: Rerun after the filter benches moved their datum to the pump side (doc/design_notes.rst, held state off its operating point). The four corners that stopped on the held-state check before now run and meet both rows.

noise: output noise estimate
----------------------------

Bench ``noise`` at ss_cold_hv, ss_hot, ff_hot_lv, ff_cold, ss_cold_bcs, ff_hot_wcs, sf_cold, fs_hot, commit d6b3e40+, started 2026-12-20 15:05 UTC, ended 2026-12-20 15:05 UTC, finished.

==============================  ==================  ============  ======
row                             where               value         unit
==============================  ==================  ============  ======
output_noise                    ss_cold_hv          0.287982      uVrms
output_noise                    ss_hot              0.294988      uVrms
output_noise                    ff_hot_lv           0.493375      uVrms
output_noise                    ff_cold             0.346873      uVrms
output_noise                    ss_cold_bcs         0.345197      uVrms
output_noise                    ff_hot_wcs          0.414956      uVrms
output_noise                    sf_cold             0.315164      uVrms
output_noise                    fs_hot              0.331644      uVrms
==============================  ==================  ============  ======

Run ff_cold, CPU 5 s: drop_mv 304.008, ifilter_pa 0.993017, lift_v 0.359254, vout_noise_uvrms 0.346873.

Run ff_hot_lv, CPU 5 s: drop_mv 24.3831, ifilter_pa 0.690405, lift_v 0.349856, vout_noise_uvrms 0.493375.

Run ff_hot_wcs, CPU 6 s: drop_mv 22.4093, ifilter_pa 0.631156, lift_v 0.438198, vout_noise_uvrms 0.414956.

Run fs_hot, CPU 5 s: drop_mv 73.5875, ifilter_pa 0.671273, lift_v 0.368662, vout_noise_uvrms 0.331644.

Run sf_cold, CPU 5 s: drop_mv 329.221, ifilter_pa 0.989989, lift_v 0.32364, vout_noise_uvrms 0.315164.

Run ss_cold_bcs, CPU 5 s: drop_mv 405.671, ifilter_pa 0.980587, lift_v 0.305288, vout_noise_uvrms 0.345197.

Run ss_cold_hv, CPU 5 s: drop_mv 405.669, ifilter_pa 0.980528, lift_v 0.326029, vout_noise_uvrms 0.287982.

Run ss_hot, CPU 5 s: drop_mv 98.061, ifilter_pa 0.6858, lift_v 0.325348, vout_noise_uvrms 0.294988.

Note: Rerun after the filter benches moved their datum to the pump side; every corner now runs.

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

Failure: row powerdown_current, missed on the schematic: 196.16 nA (at most 100) at ff_hot_wcs; 8 values from 0.76668 to 196.16, 2 outside

release: output 1 s after the bypass release
--------------------------------------------

Bench ``release`` at ss_cold_hv, ss_hot, ff_hot_lv, ff_cold, ss_cold_bcs, ff_hot_wcs, sf_cold, fs_hot with code = [0, 63], commit d6b3e40+, started 2026-12-20 15:05 UTC, ended 2026-12-20 15:05 UTC, stopped with exit status 1.

==============================  =====================  ============  ======
row                             where                  value         unit
==============================  =====================  ============  ======
release_error                   ss_cold_hv code=0.0    6.52443       %
release_error                   ss_cold_hv code=63.0   3.99604       %
release_error                   ss_hot code=0.0        0.885603      %
release_error                   ss_hot code=63.0       0.866556      %
release_error                   ff_hot_lv code=0.0     0.10854       %
release_error                   ff_hot_lv code=63.0    0.145968      %
release_error                   ff_cold code=0.0       4.67113       %
release_error                   ff_cold code=63.0      2.89947       %
release_error                   ss_cold_bcs code=0.0   6.49537       %
release_error                   ss_cold_bcs code=63.0  3.96748       %
release_error                   ff_hot_wcs code=0.0    0.0943984     %
release_error                   ff_hot_wcs code=63.0   0.145837      %
release_error                   sf_cold code=0.0       5.13343       %
release_error                   sf_cold code=63.0      3.17749       %
release_error                   fs_hot code=0.0        0.556886      %
release_error                   fs_hot code=63.0       0.61884       %
==============================  =====================  ============  ======

Run ff_cold_code_0.0, CPU 4 s: drop_mv 286.487, ifilter_pa 0.596203, lift_v 0.359254, release_error_pct 4.67113, vbias_dc_v 5.91351.

Run ff_cold_code_63.0, CPU 4 s: drop_mv 303.835, ifilter_pa 0.988009, lift_v 0.359255, release_error_pct 2.89947, vbias_dc_v 9.89616.

Run ff_hot_lv_code_0.0, CPU 4 s: drop_mv 10.7969, ifilter_pa 0.298288, lift_v 0.349857, release_error_pct 0.10854, vbias_dc_v 6.1892.

Run ff_hot_lv_code_63.0, CPU 4 s: drop_mv 24.252, ifilter_pa 0.686467, lift_v 0.349857, release_error_pct 0.145968, vbias_dc_v 10.1757.

Run ff_hot_wcs_code_0.0, CPU 4 s: drop_mv 8.65372, ifilter_pa 0.238395, lift_v 0.438198, release_error_pct 0.0943984, vbias_dc_v 6.19135.

Run ff_hot_wcs_code_63.0, CPU 4 s: drop_mv 22.2416, ifilter_pa 0.626191, lift_v 0.438198, release_error_pct 0.145837, vbias_dc_v 10.1778.

Run fs_hot_code_0.0, CPU 4 s: drop_mv 38.979, ifilter_pa 0.295416, lift_v 0.368662, release_error_pct 0.556886, vbias_dc_v 6.16102.

Run fs_hot_code_63.0, CPU 4 s: drop_mv 73.0682, ifilter_pa 0.664204, lift_v 0.368662, release_error_pct 0.61884, vbias_dc_v 10.1269.

Run sf_cold_code_0.0, CPU 4 s: drop_mv 311.606, ifilter_pa 0.593577, lift_v 0.323639, release_error_pct 5.13343, vbias_dc_v 5.88839.

Run sf_cold_code_63.0, CPU 3 s: drop_mv 329.047, ifilter_pa 0.984979, lift_v 0.323639, release_error_pct 3.17749, vbias_dc_v 9.87095.

Run ss_cold_bcs_code_0.0, CPU 4 s: drop_mv 387.784, ifilter_pa 0.586467, lift_v 0.305288, release_error_pct 6.49537, vbias_dc_v 5.81222.

Run ss_cold_bcs_code_63.0, CPU 4 s: drop_mv 405.493, ifilter_pa 0.975578, lift_v 0.305289, release_error_pct 3.96748, vbias_dc_v 9.79451.

Run ss_cold_hv_code_0.0, CPU 4 s: drop_mv 387.774, ifilter_pa 0.586299, lift_v 0.326029, release_error_pct 6.52443, vbias_dc_v 5.81223.

Run ss_cold_hv_code_63.0, CPU 4 s: drop_mv 405.491, ifilter_pa 0.975519, lift_v 0.326029, release_error_pct 3.99604, vbias_dc_v 9.79451.

Run ss_hot_code_0.0, CPU 4 s: drop_mv 59.2518, ifilter_pa 0.31524, lift_v 0.325348, release_error_pct 0.885603, vbias_dc_v 6.14075.

Run ss_hot_code_63.0, CPU 4 s: drop_mv 97.7404, ifilter_pa 0.681722, lift_v 0.325348, release_error_pct 0.866556, vbias_dc_v 10.1023.

Note: Rerun after the filter benches moved their datum to the pump side; every corner now runs. The error is 2.9% to 6.5% at the cold corners, where the pseudo-resistor drop is 0.29 V to 0.41 V, and 0.09% to 0.89% at the hot ones (ss_hot misses by a little at both codes), as at the locked corners (signoff/pending, release_error).

Failure: row release_error, missed on the schematic: 6.52443 % (at most 0.81) at ss_cold_hv code=0.0; 16 values from 0.094398 to 6.5244, 10 outside

reenable: code 0 enable after code 63
-------------------------------------

Bench ``reenable`` at ss_cold_hv, ss_hot, ff_hot_lv, ff_cold, ss_cold_bcs, ff_hot_wcs, sf_cold, fs_hot, commit d6b3e40+, started 2026-12-20 15:05 UTC, ended 2026-12-20 15:11 UTC, finished.

==============================  ==================  ============  ======
row                             where               value         unit
==============================  ==================  ============  ======
reenable_ready                  ss_cold_hv          3.27223       %
reenable_ready                  ss_hot              3.28435       %
reenable_ready                  ff_hot_lv           3.2715        %
reenable_ready                  ff_cold             3.25813       %
reenable_ready                  ss_cold_bcs         3.27828       %
reenable_ready                  ff_hot_wcs          3.26658       %
reenable_ready                  sf_cold             3.27807       %
reenable_ready                  fs_hot              3.2648        %
reenable_devices                ss_cold_hv          1.63771       V
reenable_devices                ss_hot              1.35248       V
reenable_devices                ff_hot_lv           1.25125       V
reenable_devices                ff_cold             1.57511       V
reenable_devices                ss_cold_bcs         1.39965       V
reenable_devices                ff_hot_wcs          1.48999       V
reenable_devices                sf_cold             1.35762       V
reenable_devices                fs_hot              1.53525       V
==============================  ==================  ============  ======

Run ff_cold, CPU 173 s: drop_mv 303.835, ifilter_pa 0.988008, lift_v 0.35923, lv_max_v 1.57511, vbias_ready_error_pct 3.25813.

Run ff_hot_lv, CPU 171 s: drop_mv 24.2528, ifilter_pa 0.686493, lift_v 0.349812, lv_max_v 1.25125, vbias_ready_error_pct 3.2715.

Run ff_hot_wcs, CPU 173 s: drop_mv 22.2425, ifilter_pa 0.62622, lift_v 0.438145, lv_max_v 1.48999, vbias_ready_error_pct 3.26658.

Run fs_hot, CPU 165 s: drop_mv 73.0694, ifilter_pa 0.66422, lift_v 0.368629, lv_max_v 1.53525, vbias_ready_error_pct 3.2648.

Run sf_cold, CPU 166 s: drop_mv 329.047, ifilter_pa 0.984978, lift_v 0.323626, lv_max_v 1.35762, vbias_ready_error_pct 3.27807.

Run ss_cold_bcs, CPU 174 s: drop_mv 405.493, ifilter_pa 0.975577, lift_v 0.305274, lv_max_v 1.39965, vbias_ready_error_pct 3.27828.

Run ss_cold_hv, CPU 181 s: drop_mv 405.491, ifilter_pa 0.97552, lift_v 0.32601, lv_max_v 1.63771, vbias_ready_error_pct 3.27223.

Run ss_hot, CPU 172 s: drop_mv 97.7411, ifilter_pa 0.681732, lift_v 0.32533, lv_max_v 1.35248, vbias_ready_error_pct 3.28435.

Note: Rerun after the filter benches moved their datum to the pump side; every corner now runs. The largest sg13_lv voltage is 1.638 V at ss_cold_hv against 1.65 V, the least margin of any row at these corners, at a corner that joins the cold slow devices with the high supply on the bypass cell's VDD-level phases.

settle: whole macro settled at codes 0 and 63
---------------------------------------------

Bench ``settle`` at ss_cold_hv, ff_hot_lv, commit 9d2fe92, started 2026-12-20 17:20 UTC, ended 2026-12-20 17:38 UTC, stopped with exit status 1.

==============================  ==================  ============  ======
row                             where               value         unit
==============================  ==================  ============  ======
output_code0                    ss_cold_hv          5.81169       V
output_code0                    ff_hot_lv           6.16896       V
output_code63                   ss_cold_hv          9.7963        V
output_code63                   ff_hot_lv           10.1783       V
supply_current                  ss_cold_hv          5.87426       uA
supply_current                  ff_hot_lv           6.52232       uA
settle_drift                    ss_cold_hv          0.125656      %
settle_drift                    ff_hot_lv           0.0288167     %
==============================  ==================  ============  ======

Run ff_hot_lv, CPU 1919 s: alpha_code0 0.0205419, alpha_code63 0.0199165, cpu_period_code0_s 9.44425, cpu_period_code63_s 9.58763, idd_code63_ua 6.52232, idd_gate_code0_ua 0.000228504, idd_gate_code63_ua -0.000168206, idd_tran_code0_ua 5.24004, idd_tran_code63_ua 6.52249, vout_code0_v 6.16896, vout_code63_v 10.1783, vpump_code0_v 6.17954, vpump_code63_v 10.2024, vpump_drift_pct 0.0288167, vreg_code0_max_v 0.451066, vreg_code0_mean_v 0.449803, vreg_code0_min_v 0.448603, vreg_code63_max_v 0.743486, vreg_code63_mean_v 0.742202, vreg_code63_min_v 0.741081.

Run ss_cold_hv, CPU 2188 s: alpha_code0 0.0203383, alpha_code63 0.0183505, cpu_period_code0_s 10.9675, cpu_period_code63_s 10.745, idd_code63_ua 5.87426, idd_gate_code0_ua 5.08989e-05, idd_gate_code63_ua -1.84045e-05, idd_tran_code0_ua 4.8978, idd_tran_code63_ua 5.87428, vout_code0_v 5.81169, vout_code63_v 9.7963, vpump_code0_v 6.19946, vpump_code63_v 10.2018, vpump_drift_pct 0.125656, vreg_code0_max_v 0.454164, vreg_code0_mean_v 0.451169, vreg_code0_min_v 0.448389, vreg_code63_max_v 0.74273, vreg_code63_mean_v 0.741098, vreg_code63_min_v 0.739634.

Note: Rerun after the settle bench moved to an operating-point start. Both corners settle inside the output rows (5.70 V to 6.30 V and 9.50 V to 10.50 V). The drift row misses at both, as at the locked corners; at ss_cold_hv the pre-charge staircase takes the parasitic ratios of the locked corner that the supply names (ff_hot at 1.32 V, 0.0248 at code 0 against 0.0203 settled there), so it starts further from the settled state (signoff/pending, settle_drift).

Failure: row model_code0, not measured: 2 of 2 runs gave no value: at ss_cold_hv, no line 'model_error_code0_pct = number' was printed (only: vout_code0_v, vpump_code0_v, vreg_code0_min_v, vreg_code0_mean_v, vreg_code0_max_v, alpha_code0, idd_tran_code0_ua, idd_gate_code0_ua and 12 more); see build/crossed/settle/sim/spec/settle/ss_cold_hv/command.log

Failure: row model_code63, not measured: 2 of 2 runs gave no value: at ss_cold_hv, no line 'model_error_code63_pct = number' was printed (only: vout_code0_v, vpump_code0_v, vreg_code0_min_v, vreg_code0_mean_v, vreg_code0_max_v, alpha_code0, idd_tran_code0_ua, idd_gate_code0_ua and 12 more); see build/crossed/settle/sim/spec/settle/ss_cold_hv/command.log

Failure: row settle_drift, missed on the schematic: 0.125656 % (at most 0.02) at ss_cold_hv; 2 values from 0.028817 to 0.12566, 2 outside
