Crossed corners
===============

Each block's shortest bench at corners that cross process, supply, temperature and the
passives inside the proof range (1.08 V to 1.32 V, -20 C to 80 C), outside the three locked
corners. The corners are defined in ``benches/crossed.toml``; the runs are started by
``make crossed`` on the schematics and recorded here by
``python3 -m mica.longruns record --suite crossed``. This file is generated, so edit the
script, not the file.

loop: regulator loop gain with the pump load
--------------------------------------------

Bench ``loop`` at ss_cold_hv, ss_hot, ff_hot_lv, ff_cold, ss_hot_hv, ff_cold_lv, tt_cold_lv, tt_cold_hv, tt_hot_lv, tt_hot_hv, ss_cold_bcs, ff_hot_wcs, sf_cold, fs_hot with code = [0, 63], commit 889a9ca, started 2026-12-21 19:45 UTC, ended 2026-12-21 19:50 UTC, finished.

==============================  =====================  ============  ======
row                             where                  value         unit
==============================  =====================  ============  ======
phase_margin                    ss_cold_hv code=0.0    75.0276       deg
phase_margin                    ss_cold_hv code=63.0   83.9512       deg
phase_margin                    ss_hot code=0.0        78.6919       deg
phase_margin                    ss_hot code=63.0       73.3249       deg
phase_margin                    ff_hot_lv code=0.0     59.4334       deg
phase_margin                    ff_hot_lv code=63.0    59.7209       deg
phase_margin                    ff_cold code=0.0       66.9205       deg
phase_margin                    ff_cold code=63.0      64.5041       deg
phase_margin                    ss_hot_hv code=0.0     79.9833       deg
phase_margin                    ss_hot_hv code=63.0    76.36         deg
phase_margin                    ff_cold_lv code=0.0    70.5734       deg
phase_margin                    ff_cold_lv code=63.0   63.4182       deg
phase_margin                    tt_cold_lv code=0.0    79.6111       deg
phase_margin                    tt_cold_lv code=63.0   72.5328       deg
phase_margin                    tt_cold_hv code=0.0    70.0353       deg
phase_margin                    tt_cold_hv code=63.0   74.3133       deg
phase_margin                    tt_hot_lv code=0.0     70.2211       deg
phase_margin                    tt_hot_lv code=63.0    66.8376       deg
phase_margin                    tt_hot_hv code=0.0     71.0542       deg
phase_margin                    tt_hot_hv code=63.0    68.5234       deg
phase_margin                    ss_cold_bcs code=0.0   66.0439       deg
phase_margin                    ss_cold_bcs code=63.0  61.0454       deg
phase_margin                    ff_hot_wcs code=0.0    71.388        deg
phase_margin                    ff_hot_wcs code=63.0   72.6413       deg
phase_margin                    sf_cold code=0.0       78.7047       deg
phase_margin                    sf_cold code=63.0      72.7612       deg
phase_margin                    fs_hot code=0.0        69.0159       deg
phase_margin                    fs_hot code=63.0       67.7124       deg
==============================  =====================  ============  ======

Run ff_cold_code_0.0, CPU 68 s: bg_at_least_fade_margin_v 0.72, bg_boost_edge_v 0.6575, bg_short_edge_v 0.4775, boostb_boost_edge_v 1.15719e-07, boostb_fade1020_v 1.15672e-07, boostb_fade1170_v 1.15669e-07, boostb_fade1320_v 1.15667e-07, boostb_fade270_v 1.32, boostb_fade420_v 1.32, boostb_fade570_v 1.32, boostb_fade720_v 1.15682e-07, boostb_fade870_v 1.15676e-07, boostb_short_edge_v 1.32, dc_loop_gain_high_cold_db 67.7551, dc_loop_gain_high_settled_db 73.9889, dc_loop_gain_low_cold_db 66.5209, dc_loop_gain_low_settled_db 76.06, gain_margin_boost_edge_db 9.2422, gain_margin_db 4.5844, gain_margin_fade1020_db 6.70344, gain_margin_fade1170_db 6.38191, gain_margin_fade1320_db 6.20439, gain_margin_fade270_db 14.5812, gain_margin_fade420_db 11.2499, gain_margin_fade570_db 19.5771, gain_margin_fade720_db 8.45538, gain_margin_fade870_db 7.2808, gain_margin_high_cold_db 5.76703, gain_margin_high_settled_db 6.2103, gain_margin_low_cold_db 4.5844, gain_margin_low_settled_db 15.6077, gain_margin_short_edge_db 21.181, phase_margin_boost_edge_deg 66.9793, phase_margin_deg 66.9205, phase_margin_fade1020_deg 68.8864, phase_margin_fade1170_deg 70.0776, phase_margin_fade1320_deg 71.1929, phase_margin_fade270_deg 85.2731, phase_margin_fade420_deg 86.5851, phase_margin_fade570_deg 85.5429, phase_margin_fade720_deg 66.9205, phase_margin_fade870_deg 67.6559, phase_margin_fade_deg 66.9205, phase_margin_high_cold_deg 94.7331, phase_margin_high_settled_deg 71.1706, phase_margin_low_cold_deg 119.426, phase_margin_low_settled_deg 83.8385, phase_margin_short_edge_deg 81.0191, pump_cold_kohm 8.16544, pump_rin_kohm 487, shortedb_boost_edge_v 2.71623e-08, shortedb_fade1020_v 2.71532e-08, shortedb_fade1170_v 2.71511e-08, shortedb_fade1320_v 2.71496e-08, shortedb_fade270_v 1.32, shortedb_fade420_v 1.32, shortedb_fade570_v 2.71481e-08, shortedb_fade720_v 2.71603e-08, shortedb_fade870_v 2.71561e-08, shortedb_short_edge_v 2.71513e-08, ugf_boost_edge_khz 135.99, ugf_fade1020_khz 185.17, ugf_fade1170_khz 192.82, ugf_fade1320_khz 197.21, ugf_fade270_khz 44.7229, ugf_fade420_khz 63.2701, ugf_fade570_khz 31.9651, ugf_fade720_khz 149.017, ugf_fade870_khz 172.043, ugf_high_cold_khz 193.715, ugf_high_settled_khz 197.072, ugf_low_cold_khz 95.2685, ugf_low_settled_khz 40.7864, ugf_short_edge_khz 30.9089, vreg_boost_edge_v 0.445922, vreg_fade1020_v 0.445854, vreg_fade1170_v 0.445839, vreg_fade1320_v 0.445828, vreg_fade270_v 0.445883, vreg_fade420_v 0.445854, vreg_fade570_v 0.445817, vreg_fade720_v 0.445907, vreg_fade870_v 0.445876, vreg_high_cold_v 0.445621, vreg_high_settled_v 0.445828, vreg_low_cold_v 0.445528, vreg_low_settled_v 0.445891, vreg_short_edge_v 0.44584.

Run ff_cold_code_63.0, CPU 80 s: bg_at_least_fade_margin_v 0.6575, bg_boost_edge_v 0.6575, bg_short_edge_v 0.4775, boostb_boost_edge_v 1.15716e-07, boostb_fade1020_v 1.15667e-07, boostb_fade1170_v 1.15663e-07, boostb_fade1320_v 1.15659e-07, boostb_fade270_v 1.32, boostb_fade420_v 1.32, boostb_fade570_v 1.32, boostb_fade720_v 1.15679e-07, boostb_fade870_v 1.15673e-07, boostb_short_edge_v 1.32, dc_loop_gain_high_cold_db 65.6766, dc_loop_gain_high_settled_db 76.5158, dc_loop_gain_low_cold_db 62.9577, dc_loop_gain_low_settled_db 75.7074, gain_margin_boost_edge_db 18.3555, gain_margin_db 8.35938, gain_margin_fade1020_db 14.4836, gain_margin_fade1170_db 13.5942, gain_margin_fade1320_db 13.0487, gain_margin_fade270_db 23.0458, gain_margin_fade420_db 20.6075, gain_margin_fade570_db 27.7629, gain_margin_fade720_db 17.4764, gain_margin_fade870_db 15.7587, gain_margin_high_cold_db 9.70011, gain_margin_high_settled_db 13.0618, gain_margin_low_cold_db 8.35938, gain_margin_low_settled_db 23.7235, gain_margin_short_edge_db 29.3393, phase_margin_boost_edge_deg 64.5041, phase_margin_deg 64.5041, phase_margin_fade1020_deg 76.7341, phase_margin_fade1170_deg 80.3903, phase_margin_fade1320_deg 83.3534, phase_margin_fade270_deg 78.4339, phase_margin_fade420_deg 85.4256, phase_margin_fade570_deg 74.1514, phase_margin_fade720_deg 67.1141, phase_margin_fade870_deg 72.4663, phase_margin_fade_deg 64.5041, phase_margin_high_cold_deg 101.851, phase_margin_high_settled_deg 83.2814, phase_margin_low_cold_deg 116.696, phase_margin_low_settled_deg 76.5206, phase_margin_short_edge_deg 70.0387, pump_cold_kohm 8.16544, pump_rin_kohm 492, shortedb_boost_edge_v 1.41051e-07, shortedb_fade1020_v 1.40968e-07, shortedb_fade1170_v 1.40941e-07, shortedb_fade1320_v 1.4092e-07, shortedb_fade270_v 1.32, shortedb_fade420_v 1.32, shortedb_fade570_v 1.40928e-07, shortedb_fade720_v 1.41035e-07, shortedb_fade870_v 1.41e-07, shortedb_short_edge_v 1.4095e-07, ugf_boost_edge_khz 48.9052, ugf_fade1020_khz 60.9658, ugf_fade1170_khz 63.5228, ugf_fade1320_khz 64.4143, ugf_fade270_khz 17.9377, ugf_fade420_khz 19.9958, ugf_fade570_khz 17.6745, ugf_fade720_khz 51.4442, ugf_fade870_khz 56.7654, ugf_high_cold_khz 62.4676, ugf_high_settled_khz 64.3983, ugf_low_cold_khz 20.8604, ugf_low_settled_khz 17.3903, ugf_short_edge_khz 17.0532, vreg_boost_edge_v 0.736465, vreg_fade1020_v 0.73634, vreg_fade1170_v 0.736299, vreg_fade1320_v 0.736268, vreg_fade270_v 0.736368, vreg_fade420_v 0.736331, vreg_fade570_v 0.736281, vreg_fade720_v 0.736441, vreg_fade870_v 0.736388, vreg_high_cold_v 0.735825, vreg_high_settled_v 0.736268, vreg_low_cold_v 0.735639, vreg_low_settled_v 0.736377, vreg_short_edge_v 0.736313.

Run ff_cold_lv_code_0.0, CPU 60 s: bg_at_least_fade_margin_v 0.6225, bg_boost_edge_v 0.6225, bg_short_edge_v 0.4575, boostb_boost_edge_v 1.42906e-07, boostb_fade1080_v 1.4287e-07, boostb_fade330_v 1.08, boostb_fade480_v 1.08, boostb_fade630_v 1.42892e-07, boostb_fade780_v 1.42881e-07, boostb_fade930_v 1.42875e-07, boostb_short_edge_v 1.08, dc_loop_gain_high_cold_db 67.334, dc_loop_gain_high_settled_db 75.5042, dc_loop_gain_low_cold_db 65.6418, dc_loop_gain_low_settled_db 76.5945, gain_margin_boost_edge_db 10.3794, gain_margin_db 6.24398, gain_margin_fade1080_db 7.41416, gain_margin_fade330_db 14.5624, gain_margin_fade480_db 22.0269, gain_margin_fade630_db 10.2685, gain_margin_fade780_db 8.59595, gain_margin_fade930_db 7.80825, gain_margin_high_cold_db 6.96059, gain_margin_high_settled_db 7.42333, gain_margin_low_cold_db 6.24398, gain_margin_low_settled_db 16.8445, gain_margin_short_edge_db 22.466, phase_margin_boost_edge_deg 70.5734, phase_margin_deg 70.5734, phase_margin_fade1080_deg 79.7169, phase_margin_fade330_deg 91.1184, phase_margin_fade480_deg 81.3889, phase_margin_fade630_deg 70.7361, phase_margin_fade780_deg 73.648, phase_margin_fade930_deg 77.033, phase_margin_fade_deg 70.5734, phase_margin_high_cold_deg 103.627, phase_margin_high_settled_deg 79.6652, phase_margin_low_cold_deg 127.013, phase_margin_low_settled_deg 86.0935, phase_margin_short_edge_deg 80.2043, pump_cold_kohm 8.16544, pump_rin_kohm 522, shortedb_boost_edge_v 4.0637e-08, shortedb_fade1080_v 4.06171e-08, shortedb_fade330_v 1.08, shortedb_fade480_v 4.06147e-08, shortedb_fade630_v 4.06365e-08, shortedb_fade780_v 4.06279e-08, shortedb_fade930_v 4.06216e-08, shortedb_short_edge_v 4.06161e-08, ugf_boost_edge_khz 107.484, ugf_fade1080_khz 144.398, ugf_fade330_khz 38.2582, ugf_fade480_khz 26.3212, ugf_fade630_khz 108.687, ugf_fade780_khz 129.306, ugf_fade930_khz 139.65, ugf_high_cold_khz 128.857, ugf_high_settled_khz 144.293, ugf_low_cold_khz 41.3227, ugf_low_settled_khz 32.2564, ugf_short_edge_khz 26.0919, vreg_boost_edge_v 0.445918, vreg_fade1080_v 0.44583, vreg_fade330_v 0.445856, vreg_fade480_v 0.445819, vreg_fade630_v 0.445916, vreg_fade780_v 0.445878, vreg_fade930_v 0.445849, vreg_high_cold_v 0.44559, vreg_high_settled_v 0.44583, vreg_low_cold_v 0.445473, vreg_low_settled_v 0.445876, vreg_short_edge_v 0.445825.

Run ff_cold_lv_code_63.0, CPU 65 s: bg_at_least_fade_margin_v 0.6225, bg_boost_edge_v 0.6225, bg_short_edge_v 0.4575, boostb_boost_edge_v 1.42901e-07, boostb_fade1080_v 1.42862e-07, boostb_fade330_v 1.08, boostb_fade480_v 1.08, boostb_fade630_v 1.42887e-07, boostb_fade780_v 1.42877e-07, boostb_fade930_v 1.42869e-07, boostb_short_edge_v 1.08, dc_loop_gain_high_cold_db 63.5838, dc_loop_gain_high_settled_db 79.7155, dc_loop_gain_low_cold_db 61.0725, dc_loop_gain_low_settled_db 73.0753, gain_margin_boost_edge_db 19.5611, gain_margin_db 9.96489, gain_margin_fade1080_db 14.8985, gain_margin_fade330_db 23.4136, gain_margin_fade480_db 30.2102, gain_margin_fade630_db 19.4452, gain_margin_fade780_db 17.4474, gain_margin_fade930_db 15.9725, gain_margin_high_cold_db 10.9471, gain_margin_high_settled_db 14.9192, gain_margin_low_cold_db 9.96489, gain_margin_low_settled_db 24.9411, gain_margin_short_edge_db 30.6157, phase_margin_boost_edge_deg 63.4182, phase_margin_deg 63.4182, phase_margin_fade1080_deg 79.0598, phase_margin_fade330_deg 80.9296, phase_margin_fade480_deg 71.4758, phase_margin_fade630_deg 63.768, phase_margin_fade780_deg 70.0544, phase_margin_fade930_deg 75.0444, phase_margin_fade_deg 63.4182, phase_margin_high_cold_deg 99.9283, phase_margin_high_settled_deg 78.974, phase_margin_low_cold_deg 112.078, phase_margin_low_settled_deg 76.6685, phase_margin_short_edge_deg 70.456, pump_cold_kohm 8.16544, pump_rin_kohm 516, shortedb_boost_edge_v 2.09849e-07, shortedb_fade1080_v 2.09687e-07, shortedb_fade330_v 1.08, shortedb_fade480_v 2.09675e-07, shortedb_fade630_v 2.09845e-07, shortedb_fade780_v 2.09787e-07, shortedb_fade930_v 2.09734e-07, shortedb_short_edge_v 2.09684e-07, ugf_boost_edge_khz 42.0369, ugf_fade1080_khz 52.9459, ugf_fade330_khz 15.7134, ugf_fade480_khz 14.7876, ugf_fade630_khz 42.2963, ugf_fade780_khz 46.9418, ugf_fade930_khz 50.506, ugf_high_cold_khz 50.5575, ugf_high_settled_khz 52.9062, ugf_low_cold_khz 16.1605, ugf_low_settled_khz 14.8185, ugf_short_edge_khz 14.6583, vreg_boost_edge_v 0.736454, vreg_fade1080_v 0.736287, vreg_fade330_v 0.736325, vreg_fade480_v 0.736275, vreg_fade630_v 0.736451, vreg_fade780_v 0.736391, vreg_fade930_v 0.736336, vreg_high_cold_v 0.735757, vreg_high_settled_v 0.736288, vreg_low_cold_v 0.735507, vreg_low_settled_v 0.736348, vreg_short_edge_v 0.736284.

Run ff_hot_lv_code_0.0, CPU 56 s: bg_at_least_fade_margin_v 0.972525, bg_boost_edge_v 0.972525, bg_short_edge_v 0.6175, boostb_boost_edge_v 0.000292081, boostb_fade1080_v 5.2045e-07, boostb_fade330_v 1.08, boostb_fade480_v 1.08, boostb_fade630_v 1.08, boostb_fade780_v 1.08, boostb_fade930_v 1.08, boostb_short_edge_v 1.08, dc_loop_gain_high_cold_db 62.4427, dc_loop_gain_high_settled_db 68.5489, dc_loop_gain_low_cold_db 59.724, dc_loop_gain_low_settled_db 67.1442, gain_margin_boost_edge_db 14.3841, gain_margin_db 7.46658, gain_margin_fade1080_db 13.8614, gain_margin_fade330_db 21.8532, gain_margin_fade480_db 18.7962, gain_margin_fade630_db 25.5006, gain_margin_fade780_db 23.8862, gain_margin_fade930_db 22.9145, gain_margin_high_cold_db 8.48373, gain_margin_high_settled_db 13.8875, gain_margin_low_cold_db 7.46658, gain_margin_low_settled_db 24.786, gain_margin_short_edge_db 25.6747, phase_margin_boost_edge_deg 59.4334, phase_margin_deg 59.4334, phase_margin_fade1080_deg 61.2959, phase_margin_fade330_deg 67.8797, phase_margin_fade480_deg 75.4024, phase_margin_fade630_deg 64.0653, phase_margin_fade780_deg 70.1796, phase_margin_fade930_deg 74.3033, phase_margin_fade_deg 59.4334, phase_margin_high_cold_deg 91.1858, phase_margin_high_settled_deg 61.2075, phase_margin_low_cold_deg 118.795, phase_margin_low_settled_deg 61.0685, phase_margin_short_edge_deg 63.5015, pump_cold_kohm 8.16544, pump_rin_kohm 522, shortedb_boost_edge_v 3.02281e-07, shortedb_fade1080_v 3.02253e-07, shortedb_fade330_v 1.08, shortedb_fade480_v 1.08, shortedb_fade630_v 3.06491e-07, shortedb_fade780_v 3.01822e-07, shortedb_fade930_v 3.01716e-07, shortedb_short_edge_v 3.22976e-07, ugf_boost_edge_khz 81.3008, ugf_fade1080_khz 84.4319, ugf_fade330_khz 26.455, ugf_fade480_khz 32.0353, ugf_fade630_khz 27.9624, ugf_fade780_khz 29.1573, ugf_fade930_khz 29.529, ugf_high_cold_khz 117.544, ugf_high_settled_khz 84.2688, ugf_low_cold_khz 42.7635, ugf_low_settled_khz 22.2994, ugf_short_edge_khz 27.7984, vreg_boost_edge_v 0.445854, vreg_fade1080_v 0.445829, vreg_fade330_v 0.445272, vreg_fade480_v 0.445193, vreg_fade630_v 0.445118, vreg_fade780_v 0.445057, vreg_fade930_v 0.445012, vreg_high_cold_v 0.445311, vreg_high_settled_v 0.44583, vreg_low_cold_v 0.444419, vreg_low_settled_v 0.445346, vreg_short_edge_v 0.445124.

Run ff_hot_lv_code_63.0, CPU 56 s: bg_at_least_fade_margin_v 0.972525, bg_boost_edge_v 0.972525, bg_short_edge_v 0.6175, boostb_boost_edge_v 0.000292085, boostb_fade1080_v 5.20412e-07, boostb_fade330_v 1.08, boostb_fade480_v 1.08, boostb_fade630_v 1.08, boostb_fade780_v 1.08, boostb_fade930_v 1.08, boostb_short_edge_v 1.08, dc_loop_gain_high_cold_db 56.3962, dc_loop_gain_high_settled_db 72.4369, dc_loop_gain_low_cold_db 54.3185, dc_loop_gain_low_settled_db 67.1464, gain_margin_boost_edge_db 19.4629, gain_margin_db 11.4303, gain_margin_fade1080_db 18.7019, gain_margin_fade330_db 26.4159, gain_margin_fade480_db 24.2458, gain_margin_fade630_db 30.8163, gain_margin_fade780_db 29.1357, gain_margin_fade930_db 27.8171, gain_margin_high_cold_db 12.4484, gain_margin_high_settled_db 18.7375, gain_margin_low_cold_db 11.4303, gain_margin_low_settled_db 28.2467, gain_margin_short_edge_db 30.9739, phase_margin_boost_edge_deg 59.7209, phase_margin_deg 59.7209, phase_margin_fade1080_deg 62.4534, phase_margin_fade330_deg 69.6497, phase_margin_fade480_deg 75.4886, phase_margin_fade630_deg 65.6806, phase_margin_fade780_deg 70.178, phase_margin_fade930_deg 73.7983, phase_margin_fade_deg 59.7209, phase_margin_high_cold_deg 93.4812, phase_margin_high_settled_deg 62.3134, phase_margin_low_cold_deg 108.585, phase_margin_low_settled_deg 64.9805, phase_margin_short_edge_deg 65.2682, pump_cold_kohm 8.16544, pump_rin_kohm 516, shortedb_boost_edge_v 7.07797e-07, shortedb_fade1080_v 7.07653e-07, shortedb_fade330_v 1.08, shortedb_fade480_v 1.08, shortedb_fade630_v 7.10577e-07, shortedb_fade780_v 7.04939e-07, shortedb_fade930_v 7.04641e-07, shortedb_short_edge_v 7.29755e-07, ugf_boost_edge_khz 48.216, ugf_fade1080_khz 50.0933, ugf_fade330_khz 16.5318, ugf_fade480_khz 18.0682, ugf_fade630_khz 17.2912, ugf_fade780_khz 18.0406, ugf_fade930_khz 18.5306, ugf_high_cold_khz 55.6496, ugf_high_settled_khz 50.01, ugf_low_cold_khz 18.7034, ugf_low_settled_khz 15.2845, ugf_short_edge_khz 17.2163, vreg_boost_edge_v 0.736272, vreg_fade1080_v 0.736213, vreg_fade330_v 0.735266, vreg_fade480_v 0.735173, vreg_fade630_v 0.735071, vreg_fade780_v 0.734971, vreg_fade930_v 0.734879, vreg_high_cold_v 0.735113, vreg_high_settled_v 0.736216, vreg_low_cold_v 0.733512, vreg_low_settled_v 0.735341, vreg_short_edge_v 0.735079.

Run ff_hot_wcs_code_0.0, CPU 79 s: bg_at_least_fade_margin_v 0.7675, bg_boost_edge_v 0.7675, bg_short_edge_v 0.5175, boostb_boost_edge_v 6.10791e-07, boostb_fade1020_v 3.64463e-07, boostb_fade1170_v 3.64326e-07, boostb_fade1320_v 3.64284e-07, boostb_fade270_v 1.32, boostb_fade420_v 1.32, boostb_fade570_v 1.32, boostb_fade720_v 1.32, boostb_fade870_v 3.65662e-07, boostb_short_edge_v 1.32, dc_loop_gain_high_cold_db 62.5762, dc_loop_gain_high_settled_db 68.2309, dc_loop_gain_low_cold_db 58.418, dc_loop_gain_low_settled_db 64.8842, gain_margin_boost_edge_db 13.5391, gain_margin_db 5.22036, gain_margin_fade1020_db 11.6389, gain_margin_fade1170_db 10.987, gain_margin_fade1320_db 10.5297, gain_margin_fade270_db 19.9652, gain_margin_fade420_db 16.9388, gain_margin_fade570_db 25.1154, gain_margin_fade720_db 22.9743, gain_margin_fade870_db 12.5988, gain_margin_high_cold_db 6.14102, gain_margin_high_settled_db 10.5469, gain_margin_low_cold_db 5.22036, gain_margin_low_settled_db 21.8652, gain_margin_short_edge_db 26.0693, phase_margin_boost_edge_deg 71.388, phase_margin_deg 71.388, phase_margin_fade1020_deg 75.4895, phase_margin_fade1170_deg 76.8077, phase_margin_fade1320_deg 77.7402, phase_margin_fade270_deg 83.5364, phase_margin_fade420_deg 89.6251, phase_margin_fade570_deg 78.3951, phase_margin_fade720_deg 84.4985, phase_margin_fade870_deg 73.4584, phase_margin_fade_deg 71.388, phase_margin_high_cold_deg 94.675, phase_margin_high_settled_deg 77.7106, phase_margin_low_cold_deg 129.391, phase_margin_low_settled_deg 79.2227, phase_margin_short_edge_deg 75.8614, pump_cold_kohm 8.16544, pump_rin_kohm 487, shortedb_boost_edge_v 2.17926e-07, shortedb_fade1020_v 2.17889e-07, shortedb_fade1170_v 2.17876e-07, shortedb_fade1320_v 2.17867e-07, shortedb_fade270_v 1.32, shortedb_fade420_v 1.32, shortedb_fade570_v 2.17585e-07, shortedb_fade720_v 2.17485e-07, shortedb_fade870_v 2.17908e-07, shortedb_short_edge_v 2.19373e-07, ugf_boost_edge_khz 66.8327, ugf_fade1020_khz 79.4196, ugf_fade1170_khz 84.5707, ugf_fade1320_khz 88.4526, ugf_fade270_khz 20.7057, ugf_fade420_khz 26.4283, ugf_fade570_khz 18.1363, ugf_fade720_khz 18.7869, ugf_fade870_khz 72.6616, ugf_high_cold_khz 136.164, ugf_high_settled_khz 88.3027, ugf_low_cold_khz 48.2865, ugf_low_settled_khz 18.0452, ugf_short_edge_khz 17.6811, vreg_boost_edge_v 0.446233, vreg_fade1020_v 0.446163, vreg_fade1170_v 0.446136, vreg_fade1320_v 0.446116, vreg_fade270_v 0.445482, vreg_fade420_v 0.445406, vreg_fade570_v 0.445325, vreg_fade720_v 0.445253, vreg_fade870_v 0.4462, vreg_high_cold_v 0.445671, vreg_high_settled_v 0.446117, vreg_low_cold_v 0.444544, vreg_low_settled_v 0.44553, vreg_short_edge_v 0.445353.

Run ff_hot_wcs_code_63.0, CPU 65 s: bg_at_least_fade_margin_v 0.7675, bg_boost_edge_v 0.7675, bg_short_edge_v 0.5175, boostb_boost_edge_v 6.10771e-07, boostb_fade1020_v 3.6444e-07, boostb_fade1170_v 3.64298e-07, boostb_fade1320_v 3.64254e-07, boostb_fade270_v 1.32, boostb_fade420_v 1.32, boostb_fade570_v 1.32, boostb_fade720_v 1.32, boostb_fade870_v 3.65643e-07, boostb_short_edge_v 1.32, dc_loop_gain_high_cold_db 60.0017, dc_loop_gain_high_settled_db 70.3801, dc_loop_gain_low_cold_db 54.8539, dc_loop_gain_low_settled_db 65.687, gain_margin_boost_edge_db 18.8852, gain_margin_db 8.53375, gain_margin_fade1020_db 16.3994, gain_margin_fade1170_db 15.447, gain_margin_fade1320_db 14.8041, gain_margin_fade270_db 24.0435, gain_margin_fade420_db 21.947, gain_margin_fade570_db 30.2304, gain_margin_fade720_db 28.2328, gain_margin_fade870_db 17.7481, gain_margin_high_cold_db 9.58926, gain_margin_high_settled_db 14.8259, gain_margin_low_cold_db 8.53375, gain_margin_low_settled_db 25.2404, gain_margin_short_edge_db 31.0155, phase_margin_boost_edge_deg 72.6413, phase_margin_deg 72.6413, phase_margin_fade1020_deg 80.4247, phase_margin_fade1170_deg 84.1869, phase_margin_fade1320_deg 86.9998, phase_margin_fade270_deg 85.6677, phase_margin_fade420_deg 91.4883, phase_margin_fade570_deg 77.4589, phase_margin_fade720_deg 81.7031, phase_margin_fade870_deg 76.0394, phase_margin_fade_deg 72.6413, phase_margin_high_cold_deg 108.723, phase_margin_high_settled_deg 86.907, phase_margin_low_cold_deg 118.685, phase_margin_low_settled_deg 82.3672, phase_margin_short_edge_deg 75.7284, pump_cold_kohm 8.16544, pump_rin_kohm 492, shortedb_boost_edge_v 4.97666e-07, shortedb_fade1020_v 4.97437e-07, shortedb_fade1170_v 4.97335e-07, shortedb_fade1320_v 4.97259e-07, shortedb_fade270_v 1.32, shortedb_fade420_v 1.32, shortedb_fade570_v 4.95291e-07, shortedb_fade720_v 4.95049e-07, shortedb_fade870_v 4.97564e-07, shortedb_short_edge_v 4.97319e-07, ugf_boost_edge_khz 34.3794, ugf_fade1020_khz 39.2266, ugf_fade1170_khz 40.7721, ugf_fade1320_khz 41.566, ugf_fade270_khz 11.6404, ugf_fade420_khz 12.6643, ugf_fade570_khz 10.9196, ugf_fade720_khz 11.2568, ugf_fade870_khz 36.5845, ugf_high_cold_khz 40.3196, ugf_high_settled_khz 41.54, ugf_low_cold_khz 12.2297, ugf_low_settled_khz 11.0632, ugf_short_edge_khz 10.7624, vreg_boost_edge_v 0.73417, vreg_fade1020_v 0.734029, vreg_fade1170_v 0.733966, vreg_fade1320_v 0.733919, vreg_fade270_v 0.73282, vreg_fade420_v 0.732733, vreg_fade570_v 0.732629, vreg_fade720_v 0.732523, vreg_fade870_v 0.734108, vreg_high_cold_v 0.733013, vreg_high_settled_v 0.73392, vreg_low_cold_v 0.730956, vreg_low_settled_v 0.732868, vreg_short_edge_v 0.732666.

Run fs_hot_code_0.0, CPU 60 s: bg_at_least_fade_margin_v 0.877395, bg_boost_edge_v 0.877395, bg_short_edge_v 0.5875, boostb_boost_edge_v 1.06403e-07, boostb_fade1020_v 7.35708e-08, boostb_fade1170_v 7.34654e-08, boostb_fade1320_v 7.3449e-08, boostb_fade270_v 1.32, boostb_fade420_v 1.32, boostb_fade570_v 1.32, boostb_fade720_v 1.32, boostb_fade870_v 1.26684, boostb_short_edge_v 1.32, dc_loop_gain_high_cold_db 65.6116, dc_loop_gain_high_settled_db 72.0439, dc_loop_gain_low_cold_db 65.1985, dc_loop_gain_low_settled_db 73.9841, gain_margin_boost_edge_db 13.3303, gain_margin_db 5.83462, gain_margin_fade1020_db 12.4205, gain_margin_fade1170_db 11.7627, gain_margin_fade1320_db 11.3016, gain_margin_fade270_db 20.4158, gain_margin_fade420_db 17.6134, gain_margin_fade570_db 14.6865, gain_margin_fade720_db 23.3344, gain_margin_fade870_db 22.0324, gain_margin_high_cold_db 6.94806, gain_margin_high_settled_db 11.3176, gain_margin_low_cold_db 5.83462, gain_margin_low_settled_db 21.9796, gain_margin_short_edge_db 25.1579, phase_margin_boost_edge_deg 69.0159, phase_margin_deg 69.0159, phase_margin_fade1020_deg 71.6222, phase_margin_fade1170_deg 73.5661, phase_margin_fade1320_deg 74.9974, phase_margin_fade270_deg 77.6652, phase_margin_fade420_deg 83.9381, phase_margin_fade570_deg 89.3824, phase_margin_fade720_deg 78.6504, phase_margin_fade870_deg 83.14, phase_margin_fade_deg 69.0159, phase_margin_high_cold_deg 98.6568, phase_margin_high_settled_deg 74.9513, phase_margin_low_cold_deg 127.23, phase_margin_low_settled_deg 74.0012, phase_margin_short_edge_deg 73.035, pump_cold_kohm 8.16544, pump_rin_kohm 487, shortedb_boost_edge_v 2.33693e-08, shortedb_fade1020_v 2.33676e-08, shortedb_fade1170_v 2.33665e-08, shortedb_fade1320_v 2.33656e-08, shortedb_fade270_v 1.32, shortedb_fade420_v 1.32, shortedb_fade570_v 1.32, shortedb_fade720_v 2.33596e-08, shortedb_fade870_v 2.33566e-08, shortedb_short_edge_v 2.37253e-08, ugf_boost_edge_khz 79.2088, ugf_fade1020_khz 85.3982, ugf_fade1170_khz 90.272, ugf_fade1320_khz 93.8975, ugf_fade270_khz 24.2607, ugf_fade420_khz 29.7798, ugf_fade570_khz 38.0456, ugf_fade720_khz 23.9985, ugf_fade870_khz 24.1723, ugf_high_cold_khz 127.864, ugf_high_settled_khz 93.7699, ugf_low_cold_khz 47.3021, ugf_low_settled_khz 21.8373, ugf_short_edge_khz 23.062, vreg_boost_edge_v 0.446368, vreg_fade1020_v 0.446343, vreg_fade1170_v 0.446324, vreg_fade1320_v 0.446309, vreg_fade270_v 0.446286, vreg_fade420_v 0.44625, vreg_fade570_v 0.446208, vreg_fade720_v 0.446168, vreg_fade870_v 0.446138, vreg_high_cold_v 0.445973, vreg_high_settled_v 0.446309, vreg_low_cold_v 0.445788, vreg_low_settled_v 0.446306, vreg_short_edge_v 0.446203.

Run fs_hot_code_63.0, CPU 54 s: bg_at_least_fade_margin_v 0.877395, bg_boost_edge_v 0.877395, bg_short_edge_v 0.5875, boostb_boost_edge_v 1.06399e-07, boostb_fade1020_v 7.35671e-08, boostb_fade1170_v 7.34608e-08, boostb_fade1320_v 7.34437e-08, boostb_fade270_v 1.32, boostb_fade420_v 1.32, boostb_fade570_v 1.32, boostb_fade720_v 1.32, boostb_fade870_v 1.26684, boostb_short_edge_v 1.32, dc_loop_gain_high_cold_db 63.7266, dc_loop_gain_high_settled_db 74.1786, dc_loop_gain_low_cold_db 62.5228, dc_loop_gain_low_settled_db 73.7046, gain_margin_boost_edge_db 19.1254, gain_margin_db 9.44368, gain_margin_fade1020_db 17.8413, gain_margin_fade1170_db 16.8605, gain_margin_fade1320_db 16.1919, gain_margin_fade270_db 25.1721, gain_margin_fade420_db 23.254, gain_margin_fade570_db 20.9898, gain_margin_fade720_db 29.1096, gain_margin_fade870_db 27.5155, gain_margin_high_cold_db 10.674, gain_margin_high_settled_db 16.2132, gain_margin_low_cold_db 9.44368, gain_margin_low_settled_db 26.154, gain_margin_short_edge_db 30.8202, phase_margin_boost_edge_deg 67.7124, phase_margin_deg 67.7124, phase_margin_fade1020_deg 71.8159, phase_margin_fade1170_deg 75.6332, phase_margin_fade1320_deg 78.5843, phase_margin_fade270_deg 77.7504, phase_margin_fade420_deg 83.0727, phase_margin_fade570_deg 89.4582, phase_margin_fade720_deg 75.6948, phase_margin_fade870_deg 79.3813, phase_margin_fade_deg 67.7124, phase_margin_high_cold_deg 102.922, phase_margin_high_settled_deg 78.4915, phase_margin_low_cold_deg 115.27, phase_margin_low_settled_deg 75.0769, phase_margin_short_edge_deg 71.5994, pump_cold_kohm 8.16544, pump_rin_kohm 492, shortedb_boost_edge_v 7.114e-08, shortedb_fade1020_v 7.11238e-08, shortedb_fade1170_v 7.11097e-08, shortedb_fade1320_v 7.10989e-08, shortedb_fade270_v 1.32, shortedb_fade420_v 1.32, shortedb_fade570_v 1.32, shortedb_fade720_v 7.1048e-08, shortedb_fade870_v 7.10303e-08, shortedb_short_edge_v 7.15064e-08, ugf_boost_edge_khz 41.2195, ugf_fade1020_khz 44.0629, ugf_fade1170_khz 46.0117, ugf_fade1320_khz 47.0989, ugf_fade270_khz 13.9646, ugf_fade420_khz 15.1421, ugf_fade570_khz 16.5468, ugf_fade720_khz 14.3514, ugf_fade870_khz 14.7352, ugf_high_cold_khz 47.9656, ugf_high_settled_khz 47.0659, ugf_low_cold_khz 15.6108, ugf_low_settled_khz 13.3773, ugf_short_edge_khz 13.8603, vreg_boost_edge_v 0.73546, vreg_fade1020_v 0.735406, vreg_fade1170_v 0.735358, vreg_fade1320_v 0.735322, vreg_fade270_v 0.735297, vreg_fade420_v 0.735254, vreg_fade570_v 0.735198, vreg_fade720_v 0.73514, vreg_fade870_v 0.735085, vreg_high_cold_v 0.734642, vreg_high_settled_v 0.735323, vreg_low_cold_v 0.734319, vreg_low_settled_v 0.735318, vreg_short_edge_v 0.735191.

Run sf_cold_code_0.0, CPU 73 s: bg_at_least_fade_margin_v 0.6175, bg_boost_edge_v 0.6175, bg_short_edge_v 0.4725, boostb_boost_edge_v 1.21149e-07, boostb_fade1080_v 1.2113e-07, boostb_fade330_v 1.08, boostb_fade480_v 1.08, boostb_fade630_v 1.21148e-07, boostb_fade780_v 1.21141e-07, boostb_fade930_v 1.21135e-07, boostb_short_edge_v 1.08, dc_loop_gain_high_cold_db 67.5854, dc_loop_gain_high_settled_db 76.8783, dc_loop_gain_low_cold_db 65.623, dc_loop_gain_low_settled_db 76.9304, gain_margin_boost_edge_db 9.5037, gain_margin_db 7.03742, gain_margin_fade1080_db 7.03742, gain_margin_fade330_db 13.3878, gain_margin_fade480_db 21.569, gain_margin_fade630_db 9.33179, gain_margin_fade780_db 7.82765, gain_margin_fade930_db 7.23109, gain_margin_high_cold_db 8.69433, gain_margin_high_settled_db 7.04122, gain_margin_low_cold_db 8.0665, gain_margin_low_settled_db 14.6807, gain_margin_short_edge_db 21.7045, phase_margin_boost_edge_deg 78.7047, phase_margin_deg 78.7047, phase_margin_fade1080_deg 90.7109, phase_margin_fade330_deg 103.784, phase_margin_fade480_deg 87.8945, phase_margin_fade630_deg 79.0042, phase_margin_fade780_deg 82.1015, phase_margin_fade930_deg 86.7665, phase_margin_fade_deg 78.7047, phase_margin_high_cold_deg 110.119, phase_margin_high_settled_deg 90.6564, phase_margin_low_cold_deg 126.24, phase_margin_low_settled_deg 100.543, phase_margin_short_edge_deg 87.6135, pump_cold_kohm 8.16544, pump_rin_kohm 522, shortedb_boost_edge_v 2.80027e-08, shortedb_fade1080_v 2.79896e-08, shortedb_fade330_v 1.08, shortedb_fade480_v 2.79928e-08, shortedb_fade630_v 2.80022e-08, shortedb_fade780_v 2.79968e-08, shortedb_fade930_v 2.79926e-08, shortedb_short_edge_v 2.7993e-08, ugf_boost_edge_khz 81.2218, ugf_fade1080_khz 101.427, ugf_fade330_khz 25.0295, ugf_fade480_khz 16.2202, ugf_fade630_khz 82.6964, ugf_fade780_khz 97.5625, ugf_fade930_khz 101.981, ugf_high_cold_khz 75.5451, ugf_high_settled_khz 101.435, ugf_low_cold_khz 20.5438, ugf_low_settled_khz 23.1251, ugf_short_edge_khz 16.1914, vreg_boost_edge_v 0.446212, vreg_fade1080_v 0.446122, vreg_fade330_v 0.446175, vreg_fade480_v 0.446144, vreg_fade630_v 0.446208, vreg_fade780_v 0.446172, vreg_fade930_v 0.446143, vreg_high_cold_v 0.445884, vreg_high_settled_v 0.446123, vreg_low_cold_v 0.445795, vreg_low_settled_v 0.446185, vreg_short_edge_v 0.446146.

Run sf_cold_code_63.0, CPU 74 s: bg_at_least_fade_margin_v 0.6175, bg_boost_edge_v 0.6175, bg_short_edge_v 0.4725, boostb_boost_edge_v 1.21145e-07, boostb_fade1080_v 1.21125e-07, boostb_fade330_v 1.08, boostb_fade480_v 1.08, boostb_fade630_v 1.21145e-07, boostb_fade780_v 1.21137e-07, boostb_fade930_v 1.21131e-07, boostb_short_edge_v 1.08, dc_loop_gain_high_cold_db 64.5553, dc_loop_gain_high_settled_db 81.0693, dc_loop_gain_low_cold_db 61.2536, dc_loop_gain_low_settled_db 73.9038, gain_margin_boost_edge_db 18.4319, gain_margin_db 10.4103, gain_margin_fade1080_db 13.8537, gain_margin_fade330_db 22.1056, gain_margin_fade480_db 29.7225, gain_margin_fade630_db 18.2404, gain_margin_fade780_db 16.28, gain_margin_fade930_db 14.8638, gain_margin_high_cold_db 11.4291, gain_margin_high_settled_db 13.867, gain_margin_low_cold_db 10.4103, gain_margin_low_settled_db 22.9854, gain_margin_short_edge_db 29.8508, phase_margin_boost_edge_deg 72.7612, phase_margin_deg 72.7612, phase_margin_fade1080_deg 88.773, phase_margin_fade330_deg 91.068, phase_margin_fade480_deg 79.2647, phase_margin_fade630_deg 73.3899, phase_margin_fade780_deg 80.0471, phase_margin_fade930_deg 85.0519, phase_margin_fade_deg 72.7612, phase_margin_high_cold_deg 103.231, phase_margin_high_settled_deg 88.7212, phase_margin_low_cold_deg 111.308, phase_margin_low_settled_deg 88.84, phase_margin_short_edge_deg 79.0043, pump_cold_kohm 8.16544, pump_rin_kohm 516, shortedb_boost_edge_v 1.58604e-07, shortedb_fade1080_v 1.58482e-07, shortedb_fade330_v 1.08, shortedb_fade480_v 1.58509e-07, shortedb_fade630_v 1.586e-07, shortedb_fade780_v 1.58557e-07, shortedb_fade930_v 1.58518e-07, shortedb_short_edge_v 1.5851e-07, ugf_boost_edge_khz 30.4834, ugf_fade1080_khz 36.5068, ugf_fade330_khz 10.3066, ugf_fade480_khz 9.38222, ugf_fade630_khz 30.7563, ugf_fade780_khz 33.4985, ugf_fade930_khz 35.3675, ugf_high_cold_khz 31.8275, ugf_high_settled_khz 36.495, ugf_low_cold_khz 9.45684, ugf_low_settled_khz 10.0775, ugf_short_edge_khz 9.36678, vreg_boost_edge_v 0.735219, vreg_fade1080_v 0.735059, vreg_fade330_v 0.735134, vreg_fade480_v 0.735094, vreg_fade630_v 0.735214, vreg_fade780_v 0.735158, vreg_fade930_v 0.735106, vreg_high_cold_v 0.734534, vreg_high_settled_v 0.73506, vreg_low_cold_v 0.734324, vreg_low_settled_v 0.735146, vreg_short_edge_v 0.735097.

Run ss_cold_bcs_code_0.0, CPU 77 s: bg_at_least_fade_margin_v 0.6875, bg_boost_edge_v 0.6875, bg_short_edge_v 0.5275, boostb_boost_edge_v 3.84931e-08, boostb_fade1080_v 3.84887e-08, boostb_fade330_v 1.08, boostb_fade480_v 1.08, boostb_fade630_v 1.08, boostb_fade780_v 3.84916e-08, boostb_fade930_v 3.84899e-08, boostb_short_edge_v 1.08, dc_loop_gain_high_cold_db 63.9169, dc_loop_gain_high_settled_db 78.3825, dc_loop_gain_low_cold_db 66.66, dc_loop_gain_low_settled_db 80.0842, gain_margin_boost_edge_db 10.0108, gain_margin_db 9.29446, gain_margin_fade1080_db 9.33165, gain_margin_fade330_db 13.9969, gain_margin_fade480_db 11.3536, gain_margin_fade630_db 19.4064, gain_margin_fade780_db 9.52069, gain_margin_fade930_db 9.29446, gain_margin_high_cold_db 11.9505, gain_margin_high_settled_db 9.33156, gain_margin_low_cold_db 10.296, gain_margin_low_settled_db 14.8886, gain_margin_short_edge_db 20.3679, phase_margin_boost_edge_deg 66.0439, phase_margin_deg 66.0439, phase_margin_fade1080_deg 78.2321, phase_margin_fade330_deg 91.399, phase_margin_fade480_deg 99.0983, phase_margin_fade630_deg 83.9784, phase_margin_fade780_deg 69.349, phase_margin_fade930_deg 74.6029, phase_margin_fade_deg 66.0439, phase_margin_high_cold_deg 93.8317, phase_margin_high_settled_deg 78.1633, phase_margin_low_cold_deg 117.01, phase_margin_low_settled_deg 88.8671, phase_margin_short_edge_deg 80.6446, pump_cold_kohm 8.16544, pump_rin_kohm 522, shortedb_boost_edge_v 3.99827e-09, shortedb_fade1080_v 3.99708e-09, shortedb_fade330_v 1.08, shortedb_fade480_v 1.08, shortedb_fade630_v 3.99672e-09, shortedb_fade780_v 3.99791e-09, shortedb_fade930_v 3.99743e-09, shortedb_short_edge_v 3.9971e-09, ugf_boost_edge_khz 82.1399, ugf_fade1080_khz 88.7053, ugf_fade330_khz 27.6586, ugf_fade480_khz 31.9288, ugf_fade630_khz 21.9954, ugf_fade780_khz 86.9794, ugf_fade930_khz 89.2156, ugf_high_cold_khz 74.9729, ugf_high_settled_khz 88.7174, ugf_low_cold_khz 24.8153, ugf_low_settled_khz 26.325, ugf_short_edge_khz 21.5853, vreg_boost_edge_v 0.445878, vreg_fade1080_v 0.445812, vreg_fade330_v 0.445848, vreg_fade480_v 0.445823, vreg_fade630_v 0.445792, vreg_fade780_v 0.445858, vreg_fade930_v 0.445831, vreg_high_cold_v 0.445577, vreg_high_settled_v 0.445812, vreg_low_cold_v 0.445537, vreg_low_settled_v 0.445855, vreg_short_edge_v 0.445813.

Run ss_cold_bcs_code_63.0, CPU 79 s: bg_at_least_fade_margin_v 0.6875, bg_boost_edge_v 0.6875, bg_short_edge_v 0.5275, boostb_boost_edge_v 3.84922e-08, boostb_fade1080_v 3.84873e-08, boostb_fade330_v 1.08, boostb_fade480_v 1.08, boostb_fade630_v 1.08, boostb_fade780_v 3.84908e-08, boostb_fade930_v 3.8489e-08, boostb_short_edge_v 1.08, dc_loop_gain_high_cold_db 50.3632, dc_loop_gain_high_settled_db 83.8249, dc_loop_gain_low_cold_db 53.0462, dc_loop_gain_low_settled_db 77.7776, gain_margin_boost_edge_db 17.1421, gain_margin_db 12.4766, gain_margin_fade1080_db 14.7043, gain_margin_fade330_db 22.2388, gain_margin_fade480_db 20.1307, gain_margin_fade630_db 26.1951, gain_margin_fade780_db 16.3434, gain_margin_fade930_db 15.371, gain_margin_high_cold_db 14.2966, gain_margin_high_settled_db 14.7165, gain_margin_low_cold_db 12.4766, gain_margin_low_settled_db 22.8596, gain_margin_short_edge_db 27.3553, phase_margin_boost_edge_deg 61.0454, phase_margin_deg 61.0454, phase_margin_fade1080_deg 73.2778, phase_margin_fade330_deg 81.4635, phase_margin_fade480_deg 87.1453, phase_margin_fade630_deg 76.9802, phase_margin_fade780_deg 64.6696, phase_margin_fade930_deg 69.5165, phase_margin_fade_deg 61.0454, phase_margin_high_cold_deg 91.4716, phase_margin_high_settled_deg 73.2026, phase_margin_low_cold_deg 106.148, phase_margin_low_settled_deg 79.7653, phase_margin_short_edge_deg 73.6034, pump_cold_kohm 8.16544, pump_rin_kohm 516, shortedb_boost_edge_v 2.95123e-08, shortedb_fade1080_v 2.9493e-08, shortedb_fade330_v 1.08, shortedb_fade480_v 1.08, shortedb_fade630_v 2.94895e-08, shortedb_fade780_v 2.95073e-08, shortedb_fade930_v 2.94998e-08, shortedb_short_edge_v 2.94943e-08, ugf_boost_edge_khz 37.1207, ugf_fade1080_khz 42.774, ugf_fade330_khz 13.003, ugf_fade480_khz 13.7504, ugf_fade630_khz 12.738, ugf_fade780_khz 39.0163, ugf_fade930_khz 41.3055, ugf_high_cold_khz 38.9795, ugf_high_settled_khz 42.7493, ugf_low_cold_khz 12.4304, ugf_low_settled_khz 12.7636, ugf_short_edge_khz 12.4665, vreg_boost_edge_v 0.7364, vreg_fade1080_v 0.736279, vreg_fade330_v 0.736332, vreg_fade480_v 0.736301, vreg_fade630_v 0.736257, vreg_fade780_v 0.736369, vreg_fade930_v 0.736322, vreg_high_cold_v 0.735382, vreg_high_settled_v 0.73628, vreg_low_cold_v 0.735482, vreg_low_settled_v 0.73634, vreg_short_edge_v 0.736288.

Run ss_cold_hv_code_0.0, CPU 88 s: bg_at_least_fade_margin_v 0.87, bg_boost_edge_v 0.622498, bg_short_edge_v 0.4825, boostb_boost_edge_v 2.43466e-08, boostb_fade1020_v 2.43439e-08, boostb_fade1170_v 2.43433e-08, boostb_fade1320_v 2.43429e-08, boostb_fade270_v 1.32, boostb_fade420_v 1.32, boostb_fade570_v 1.32, boostb_fade720_v 2.43458e-08, boostb_fade870_v 2.43447e-08, boostb_short_edge_v 1.32, dc_loop_gain_high_cold_db 69.5952, dc_loop_gain_high_settled_db 76.9289, dc_loop_gain_low_cold_db 69.4954, dc_loop_gain_low_settled_db 78.9079, gain_margin_boost_edge_db 8.81278, gain_margin_db 5.22896, gain_margin_fade1020_db 5.55799, gain_margin_fade1170_db 5.32485, gain_margin_fade1320_db 5.22896, gain_margin_fade270_db 13.0169, gain_margin_fade420_db 10.5151, gain_margin_fade570_db 19.8105, gain_margin_fade720_db 7.39547, gain_margin_fade870_db 6.08527, gain_margin_high_cold_db 6.5766, gain_margin_high_settled_db 5.23165, gain_margin_low_cold_db 6.44432, gain_margin_low_settled_db 13.3449, gain_margin_short_edge_db 21.3895, phase_margin_boost_edge_deg 80.6047, phase_margin_deg 75.0276, phase_margin_fade1020_deg 76.9374, phase_margin_fade1170_deg 79.6451, phase_margin_fade1320_deg 82.3498, phase_margin_fade270_deg 106.791, phase_margin_fade420_deg 107.225, phase_margin_fade570_deg 96.3166, phase_margin_fade720_deg 77.6067, phase_margin_fade870_deg 75.0276, phase_margin_fade_deg 75.0276, phase_margin_high_cold_deg 115.531, phase_margin_high_settled_deg 82.3209, phase_margin_low_cold_deg 136.899, phase_margin_low_settled_deg 106.442, phase_margin_short_edge_deg 93.7547, pump_cold_kohm 8.16544, pump_rin_kohm 487, shortedb_boost_edge_v 2.32675e-09, shortedb_fade1020_v 2.32608e-09, shortedb_fade1170_v 2.32594e-09, shortedb_fade1320_v 2.32583e-09, shortedb_fade270_v 1.32, shortedb_fade420_v 1.32, shortedb_fade570_v 2.32599e-09, shortedb_fade720_v 2.32655e-09, shortedb_fade870_v 2.32628e-09, shortedb_short_edge_v 2.32614e-09, ugf_boost_edge_khz 98.5981, ugf_fade1020_khz 153.799, ugf_fade1170_khz 157.072, ugf_fade1320_khz 157.158, ugf_fade270_khz 28.7992, ugf_fade420_khz 38.6467, ugf_fade570_khz 14.2506, ugf_fade720_khz 119.466, ugf_fade870_khz 143.879, ugf_high_cold_khz 105.836, ugf_high_settled_khz 157.139, ugf_low_cold_khz 24.3588, ugf_low_settled_khz 27.8572, ugf_short_edge_khz 14.0336, vreg_boost_edge_v 0.446413, vreg_fade1020_v 0.446347, vreg_fade1170_v 0.446333, vreg_fade1320_v 0.446323, vreg_fade270_v 0.446379, vreg_fade420_v 0.446364, vreg_fade570_v 0.446338, vreg_fade720_v 0.446394, vreg_fade870_v 0.446367, vreg_high_cold_v 0.446146, vreg_high_settled_v 0.446323, vreg_low_cold_v 0.446108, vreg_low_settled_v 0.446381, vreg_short_edge_v 0.446353.

Run ss_cold_hv_code_63.0, CPU 98 s: bg_at_least_fade_margin_v 0.622498, bg_boost_edge_v 0.622498, bg_short_edge_v 0.4825, boostb_boost_edge_v 2.43461e-08, boostb_fade1020_v 2.43433e-08, boostb_fade1170_v 2.43425e-08, boostb_fade1320_v 2.43418e-08, boostb_fade270_v 1.32, boostb_fade420_v 1.32, boostb_fade570_v 1.32, boostb_fade720_v 2.43454e-08, boostb_fade870_v 2.43443e-08, boostb_short_edge_v 1.32, dc_loop_gain_high_cold_db 67.8397, dc_loop_gain_high_settled_db 79.9918, dc_loop_gain_low_cold_db 66.6158, dc_loop_gain_low_settled_db 76.2891, gain_margin_boost_edge_db 17.5835, gain_margin_db 8.38168, gain_margin_fade1020_db 12.831, gain_margin_fade1170_db 11.8596, gain_margin_fade1320_db 11.2717, gain_margin_fade270_db 21.0863, gain_margin_fade420_db 19.2984, gain_margin_fade570_db 27.6594, gain_margin_fade720_db 16.0493, gain_margin_fade870_db 14.1937, gain_margin_high_cold_db 8.96101, gain_margin_high_settled_db 11.2783, gain_margin_low_cold_db 8.38168, gain_margin_low_settled_db 21.3088, gain_margin_short_edge_db 29.1964, phase_margin_boost_edge_deg 83.9512, phase_margin_deg 83.9512, phase_margin_fade1020_deg 98.833, phase_margin_fade1170_deg 102.03, phase_margin_fade1320_deg 104.384, phase_margin_fade270_deg 99.0801, phase_margin_fade420_deg 103.311, phase_margin_fade570_deg 87.0435, phase_margin_fade720_deg 88.7283, phase_margin_fade870_deg 94.5452, phase_margin_fade_deg 83.9512, phase_margin_high_cold_deg 113.239, phase_margin_high_settled_deg 104.357, phase_margin_low_cold_deg 117.804, phase_margin_low_settled_deg 98.5312, phase_margin_short_edge_deg 84.548, pump_cold_kohm 8.16544, pump_rin_kohm 492, shortedb_boost_edge_v 1.63268e-08, shortedb_fade1020_v 1.63162e-08, shortedb_fade1170_v 1.63129e-08, shortedb_fade1320_v 1.63102e-08, shortedb_fade270_v 1.32, shortedb_fade420_v 1.32, shortedb_fade570_v 1.6315e-08, shortedb_fade720_v 1.6324e-08, shortedb_fade870_v 1.63199e-08, shortedb_short_edge_v 1.63171e-08, ugf_boost_edge_khz 29.4208, ugf_fade1020_khz 35.7087, ugf_fade1170_khz 36.4978, ugf_fade1320_khz 36.1113, ugf_fade270_khz 9.47786, ugf_fade420_khz 9.88267, ugf_fade570_khz 8.22918, ugf_fade720_khz 31.5238, ugf_fade870_khz 34.0394, ugf_high_cold_khz 30.2669, ugf_high_settled_khz 36.1201, ugf_low_cold_khz 8.63401, ugf_low_settled_khz 9.42426, ugf_short_edge_khz 8.11586, vreg_boost_edge_v 0.734527, vreg_fade1020_v 0.734415, vreg_fade1170_v 0.734381, vreg_fade1320_v 0.734352, vreg_fade270_v 0.734457, vreg_fade420_v 0.734438, vreg_fade570_v 0.734403, vreg_fade720_v 0.734498, vreg_fade870_v 0.734455, vreg_high_cold_v 0.733973, vreg_high_settled_v 0.734352, vreg_low_cold_v 0.733906, vreg_low_settled_v 0.734459, vreg_short_edge_v 0.734424.

Run ss_hot_code_0.0, CPU 50 s: bg_at_least_fade_margin_v 0.7975, bg_boost_edge_v 0.7975, bg_short_edge_v 0.5675, boostb_boost_edge_v 6.99085e-08, boostb_fade1080_v 6.82845e-08, boostb_fade330_v 1.08, boostb_fade480_v 1.08, boostb_fade630_v 1.08, boostb_fade780_v 1.08, boostb_fade930_v 6.82889e-08, boostb_short_edge_v 1.08, dc_loop_gain_high_cold_db 58.1311, dc_loop_gain_high_settled_db 73.8967, dc_loop_gain_low_cold_db 59.5473, dc_loop_gain_low_settled_db 74.1197, gain_margin_boost_edge_db 11.8057, gain_margin_db 7.92583, gain_margin_fade1080_db 10.2462, gain_margin_fade330_db 17.2255, gain_margin_fade480_db 14.5144, gain_margin_fade630_db 22.9572, gain_margin_fade780_db 21.3697, gain_margin_fade930_db 10.8954, gain_margin_high_cold_db 8.59009, gain_margin_high_settled_db 10.2597, gain_margin_low_cold_db 7.92583, gain_margin_low_settled_db 19.0326, gain_margin_short_edge_db 23.8643, phase_margin_boost_edge_deg 78.6919, phase_margin_deg 78.6919, phase_margin_fade1080_deg 85.4902, phase_margin_fade330_deg 95.2054, phase_margin_fade480_deg 102.137, phase_margin_fade630_deg 85.6132, phase_margin_fade780_deg 89.3135, phase_margin_fade930_deg 82.42, phase_margin_fade_deg 78.6919, phase_margin_high_cold_deg 110.595, phase_margin_high_settled_deg 85.4301, phase_margin_low_cold_deg 124.987, phase_margin_low_settled_deg 90.5236, phase_margin_short_edge_deg 83.6003, pump_cold_kohm 8.16544, pump_rin_kohm 522, shortedb_boost_edge_v 2.20227e-08, shortedb_fade1080_v 2.20195e-08, shortedb_fade330_v 1.08, shortedb_fade480_v 1.08, shortedb_fade630_v 2.20136e-08, shortedb_fade780_v 2.20113e-08, shortedb_fade930_v 2.2021e-08, shortedb_short_edge_v 2.2022e-08, ugf_boost_edge_khz 60.5804, ugf_fade1080_khz 67.6694, ugf_fade330_khz 18.7448, ugf_fade480_khz 22.1023, ugf_fade630_khz 14.7403, ugf_fade780_khz 14.8089, ugf_fade930_khz 64.7577, ugf_high_cold_khz 60.7648, ugf_high_settled_khz 67.6102, ugf_low_cold_khz 17.3969, ugf_low_settled_khz 16.869, ugf_short_edge_khz 14.547, vreg_boost_edge_v 0.446534, vreg_fade1080_v 0.44648, vreg_fade330_v 0.446455, vreg_fade480_v 0.446417, vreg_fade630_v 0.446374, vreg_fade780_v 0.446335, vreg_fade930_v 0.446505, vreg_high_cold_v 0.446015, vreg_high_settled_v 0.44648, vreg_low_cold_v 0.445876, vreg_low_settled_v 0.446478, vreg_short_edge_v 0.446392.

Run ss_hot_code_63.0, CPU 54 s: bg_at_least_fade_margin_v 0.7975, bg_boost_edge_v 0.7975, bg_short_edge_v 0.5675, boostb_boost_edge_v 6.99059e-08, boostb_fade1080_v 6.82807e-08, boostb_fade330_v 1.08, boostb_fade480_v 1.08, boostb_fade630_v 1.08, boostb_fade780_v 1.08, boostb_fade930_v 6.8286e-08, boostb_short_edge_v 1.08, dc_loop_gain_high_cold_db 46.2733, dc_loop_gain_high_settled_db 78.6422, dc_loop_gain_low_cold_db 47.0703, dc_loop_gain_low_settled_db 72.5799, gain_margin_boost_edge_db 19.3667, gain_margin_db 11.155, gain_margin_fade1080_db 16.8968, gain_margin_fade330_db 24.0886, gain_margin_fade480_db 22.1389, gain_margin_fade630_db 30.1636, gain_margin_fade780_db 28.4142, gain_margin_fade930_db 18.0566, gain_margin_high_cold_db 12.1168, gain_margin_high_settled_db 16.9192, gain_margin_low_cold_db 11.155, gain_margin_low_settled_db 25.251, gain_margin_short_edge_db 30.9937, phase_margin_boost_edge_deg 73.3249, phase_margin_deg 73.3249, phase_margin_fade1080_deg 81.7014, phase_margin_fade330_deg 87.9392, phase_margin_fade480_deg 92.7702, phase_margin_fade630_deg 79.8836, phase_margin_fade780_deg 83.1361, phase_margin_fade930_deg 77.5915, phase_margin_fade_deg 73.3249, phase_margin_high_cold_deg 103.323, phase_margin_high_settled_deg 81.6158, phase_margin_low_cold_deg 110.953, phase_margin_low_settled_deg 84.9798, phase_margin_short_edge_deg 78.2596, pump_cold_kohm 8.16544, pump_rin_kohm 516, shortedb_boost_edge_v 7.46941e-08, shortedb_fade1080_v 7.46582e-08, shortedb_fade330_v 1.08, shortedb_fade480_v 1.08, shortedb_fade630_v 7.46087e-08, shortedb_fade780_v 7.45894e-08, shortedb_fade930_v 7.46764e-08, shortedb_short_edge_v 7.46278e-08, ugf_boost_edge_khz 27.2214, ugf_fade1080_khz 30.0469, ugf_fade330_khz 9.10595, ugf_fade480_khz 9.57287, ugf_fade630_khz 8.64667, ugf_fade780_khz 8.81222, ugf_fade930_khz 28.8033, ugf_high_cold_khz 27.1328, ugf_high_settled_khz 30.0266, ugf_low_cold_khz 8.33363, ugf_low_settled_khz 8.80288, ugf_short_edge_khz 8.55068, vreg_boost_edge_v 0.734704, vreg_fade1080_v 0.734593, vreg_fade330_v 0.734542, vreg_fade480_v 0.734496, vreg_fade630_v 0.734438, vreg_fade780_v 0.734379, vreg_fade930_v 0.734649, vreg_high_cold_v 0.732957, vreg_high_settled_v 0.734594, vreg_low_cold_v 0.732858, vreg_low_settled_v 0.734568, vreg_short_edge_v 0.734463.

Run ss_hot_hv_code_0.0, CPU 66 s: bg_at_least_fade_margin_v 0.8475, bg_boost_edge_v 0.8475, bg_short_edge_v 0.5975, boostb_boost_edge_v 5.09586e-08, boostb_fade1020_v 5.05446e-08, boostb_fade1170_v 5.05426e-08, boostb_fade1320_v 5.05413e-08, boostb_fade270_v 1.32, boostb_fade420_v 1.32, boostb_fade570_v 1.32, boostb_fade720_v 1.32, boostb_fade870_v 5.05803e-08, boostb_short_edge_v 1.32, dc_loop_gain_high_cold_db 65.7679, dc_loop_gain_high_settled_db 73.0898, dc_loop_gain_low_cold_db 65.6327, dc_loop_gain_low_settled_db 74.8244, gain_margin_boost_edge_db 11.3612, gain_margin_db 6.14855, gain_margin_fade1020_db 10.2231, gain_margin_fade1170_db 9.59678, gain_margin_fade1320_db 9.17117, gain_margin_fade270_db 17.6262, gain_margin_fade420_db 15.2337, gain_margin_fade570_db 12.4201, gain_margin_fade720_db 21.8264, gain_margin_fade870_db 11.1759, gain_margin_high_cold_db 6.75429, gain_margin_high_settled_db 9.18089, gain_margin_low_cold_db 6.14855, gain_margin_low_settled_db 18.568, gain_margin_short_edge_db 23.4951, phase_margin_boost_edge_deg 79.9833, phase_margin_deg 79.9833, phase_margin_fade1020_deg 82.8882, phase_margin_fade1170_deg 84.6074, phase_margin_fade1320_deg 85.9226, phase_margin_fade270_deg 92.8059, phase_margin_fade420_deg 97.5047, phase_margin_fade570_deg 101.103, phase_margin_fade720_deg 89.203, phase_margin_fade870_deg 80.4521, phase_margin_fade_deg 79.9833, phase_margin_high_cold_deg 112.222, phase_margin_high_settled_deg 85.8974, phase_margin_low_cold_deg 132.819, phase_margin_low_settled_deg 90.734, phase_margin_short_edge_deg 85.3343, pump_cold_kohm 8.16544, pump_rin_kohm 487, shortedb_boost_edge_v 1.40274e-08, shortedb_fade1020_v 1.40264e-08, shortedb_fade1170_v 1.40257e-08, shortedb_fade1320_v 1.40253e-08, shortedb_fade270_v 1.32, shortedb_fade420_v 1.32, shortedb_fade570_v 1.32, shortedb_fade720_v 1.4022e-08, shortedb_fade870_v 1.40272e-08, shortedb_short_edge_v 1.40282e-08, ugf_boost_edge_khz 78.5975, ugf_fade1020_khz 87.2616, ugf_fade1170_khz 92.4796, ugf_fade1320_khz 96.1651, ugf_fade270_khz 23.0679, ugf_fade420_khz 28.0342, ugf_fade570_khz 36.7398, ugf_fade720_khz 17.7184, ugf_fade870_khz 79.919, ugf_high_cold_khz 95.71, ugf_high_settled_khz 96.08, ugf_low_cold_khz 28.1253, ugf_low_settled_khz 21.5034, ugf_short_edge_khz 17.3805, vreg_boost_edge_v 0.446533, vreg_fade1020_v 0.446503, vreg_fade1170_v 0.446483, vreg_fade1320_v 0.446468, vreg_fade270_v 0.446468, vreg_fade420_v 0.44644, vreg_fade570_v 0.446404, vreg_fade720_v 0.446367, vreg_fade870_v 0.446529, vreg_high_cold_v 0.446139, vreg_high_settled_v 0.446468, vreg_low_cold_v 0.445998, vreg_low_settled_v 0.446479, vreg_short_edge_v 0.446397.

Run ss_hot_hv_code_63.0, CPU 71 s: bg_at_least_fade_margin_v 0.8475, bg_boost_edge_v 0.8475, bg_short_edge_v 0.5975, boostb_boost_edge_v 5.0957e-08, boostb_fade1020_v 5.05424e-08, boostb_fade1170_v 5.05397e-08, boostb_fade1320_v 5.0538e-08, boostb_fade270_v 1.32, boostb_fade420_v 1.32, boostb_fade570_v 1.32, boostb_fade720_v 1.32, boostb_fade870_v 5.05786e-08, boostb_short_edge_v 1.32, dc_loop_gain_high_cold_db 63.8334, dc_loop_gain_high_settled_db 75.4617, dc_loop_gain_low_cold_db 62.9185, dc_loop_gain_low_settled_db 73.9869, gain_margin_boost_edge_db 18.8213, gain_margin_db 9.26604, gain_margin_fade1020_db 17.1428, gain_margin_fade1170_db 16.0768, gain_margin_fade1320_db 15.3528, gain_margin_fade270_db 24.1359, gain_margin_fade420_db 22.499, gain_margin_fade570_db 20.3135, gain_margin_fade720_db 28.9218, gain_margin_fade870_db 18.5764, gain_margin_high_cold_db 10.2751, gain_margin_high_settled_db 15.3673, gain_margin_low_cold_db 9.26604, gain_margin_low_settled_db 24.74, gain_margin_short_edge_db 30.5325, phase_margin_boost_edge_deg 76.36, phase_margin_deg 76.36, phase_margin_fade1020_deg 81.7104, phase_margin_fade1170_deg 85.6484, phase_margin_fade1320_deg 88.7177, phase_margin_fade270_deg 87.3218, phase_margin_fade420_deg 91.7206, phase_margin_fade570_deg 97.4597, phase_margin_fade720_deg 81.8885, phase_margin_fade870_deg 77.1164, phase_margin_fade_deg 76.36, phase_margin_high_cold_deg 108.037, phase_margin_high_settled_deg 88.6568, phase_margin_low_cold_deg 116.065, phase_margin_low_settled_deg 85.6889, phase_margin_short_edge_deg 78.6672, pump_cold_kohm 8.16544, pump_rin_kohm 492, shortedb_boost_edge_v 4.58747e-08, shortedb_fade1020_v 4.5862e-08, shortedb_fade1170_v 4.58526e-08, shortedb_fade1320_v 4.58451e-08, shortedb_fade270_v 1.32, shortedb_fade420_v 1.32, shortedb_fade570_v 1.32, shortedb_fade720_v 4.58202e-08, shortedb_fade870_v 4.5873e-08, shortedb_short_edge_v 4.58356e-08, ugf_boost_edge_khz 32.5235, ugf_fade1020_khz 35.1602, ugf_fade1170_khz 36.5401, ugf_fade1320_khz 37.0913, ugf_fade270_khz 10.7915, ugf_fade420_khz 11.421, ugf_fade570_khz 12.2101, ugf_fade720_khz 10.3249, ugf_fade870_khz 32.9092, ugf_high_cold_khz 34.2082, ugf_high_settled_khz 37.0823, ugf_low_cold_khz 10.6746, ugf_low_settled_khz 10.554, ugf_short_edge_khz 10.096, vreg_boost_edge_v 0.734707, vreg_fade1020_v 0.734645, vreg_fade1170_v 0.734598, vreg_fade1320_v 0.734561, vreg_fade270_v 0.734569, vreg_fade420_v 0.734537, vreg_fade570_v 0.73449, vreg_fade720_v 0.734438, vreg_fade870_v 0.734699, vreg_high_cold_v 0.733885, vreg_high_settled_v 0.734562, vreg_low_cold_v 0.733644, vreg_low_settled_v 0.734581, vreg_short_edge_v 0.73448.

Run tt_cold_hv_code_0.0, CPU 85 s: bg_at_least_fade_margin_v 0.87, bg_boost_edge_v 0.6275, bg_short_edge_v 0.4725, boostb_boost_edge_v 5.35034e-08, boostb_fade1020_v 5.34966e-08, boostb_fade1170_v 5.34953e-08, boostb_fade1320_v 5.34943e-08, boostb_fade270_v 1.32, boostb_fade420_v 1.32, boostb_fade570_v 1.32, boostb_fade720_v 5.3501e-08, boostb_fade870_v 5.34984e-08, boostb_short_edge_v 1.32, dc_loop_gain_high_cold_db 68.8627, dc_loop_gain_high_settled_db 75.7814, dc_loop_gain_low_cold_db 68.3014, dc_loop_gain_low_settled_db 78.645, gain_margin_boost_edge_db 8.75854, gain_margin_db 5.3706, gain_margin_fade1020_db 5.75818, gain_margin_fade1170_db 5.49545, gain_margin_fade1320_db 5.3706, gain_margin_fade270_db 13.3709, gain_margin_fade420_db 10.4057, gain_margin_fade570_db 19.3863, gain_margin_fade720_db 7.49247, gain_margin_fade870_db 6.28493, gain_margin_high_cold_db 6.02125, gain_margin_high_settled_db 5.37423, gain_margin_low_cold_db 5.39442, gain_margin_low_settled_db 13.9899, gain_margin_short_edge_db 21.1238, phase_margin_boost_edge_deg 73.5337, phase_margin_deg 70.0353, phase_margin_fade1020_deg 71.1838, phase_margin_fade1170_deg 72.8391, phase_margin_fade1320_deg 74.5552, phase_margin_fade270_deg 96.3071, phase_margin_fade420_deg 95.1666, phase_margin_fade570_deg 93.053, phase_margin_fade720_deg 71.4542, phase_margin_fade870_deg 70.0353, phase_margin_fade_deg 70.0353, phase_margin_high_cold_deg 105.017, phase_margin_high_settled_deg 74.5334, phase_margin_low_cold_deg 133.378, phase_margin_low_settled_deg 95.7933, phase_margin_short_edge_deg 89.3747, pump_cold_kohm 8.16544, pump_rin_kohm 487, shortedb_boost_edge_v 7.80663e-09, shortedb_fade1020_v 7.80421e-09, shortedb_fade1170_v 7.8037e-09, shortedb_fade1320_v 7.80333e-09, shortedb_fade270_v 1.32, shortedb_fade420_v 1.32, shortedb_fade570_v 7.80356e-09, shortedb_fade720_v 7.80592e-09, shortedb_fade870_v 7.80493e-09, shortedb_short_edge_v 7.8043e-09, ugf_boost_edge_khz 118.496, ugf_fade1020_khz 177.086, ugf_fade1170_khz 183.058, ugf_fade1320_khz 185.644, ugf_fade270_khz 37.8624, ugf_fade420_khz 53.7652, ugf_fade570_khz 21.0108, ugf_fade720_khz 139.622, ugf_fade870_khz 164.728, ugf_high_cold_khz 149.611, ugf_high_settled_khz 185.576, ugf_low_cold_khz 48.2792, ugf_low_settled_khz 35.5392, ugf_short_edge_khz 20.5479, vreg_boost_edge_v 0.446232, vreg_fade1020_v 0.446163, vreg_fade1170_v 0.446149, vreg_fade1320_v 0.446138, vreg_fade270_v 0.446197, vreg_fade420_v 0.446175, vreg_fade570_v 0.446145, vreg_fade720_v 0.446212, vreg_fade870_v 0.446184, vreg_high_cold_v 0.44595, vreg_high_settled_v 0.446139, vreg_low_cold_v 0.445892, vreg_low_settled_v 0.446201, vreg_short_edge_v 0.446165.

Run tt_cold_hv_code_63.0, CPU 90 s: bg_at_least_fade_margin_v 0.6275, bg_boost_edge_v 0.6275, bg_short_edge_v 0.4725, boostb_boost_edge_v 5.35021e-08, boostb_fade1020_v 5.3495e-08, boostb_fade1170_v 5.34929e-08, boostb_fade1320_v 5.34913e-08, boostb_fade270_v 1.32, boostb_fade420_v 1.32, boostb_fade570_v 1.32, boostb_fade720_v 5.34999e-08, boostb_fade870_v 5.34973e-08, boostb_short_edge_v 1.32, dc_loop_gain_high_cold_db 66.975, dc_loop_gain_high_settled_db 78.6345, dc_loop_gain_low_cold_db 65.2223, dc_loop_gain_low_settled_db 77.1982, gain_margin_boost_edge_db 18.0361, gain_margin_db 8.11575, gain_margin_fade1020_db 13.5054, gain_margin_fade1170_db 12.5672, gain_margin_fade1320_db 11.9952, gain_margin_fade270_db 22.005, gain_margin_fade420_db 19.8445, gain_margin_fade570_db 27.7082, gain_margin_fade720_db 16.6318, gain_margin_fade870_db 14.8337, gain_margin_high_cold_db 9.11059, gain_margin_high_settled_db 12.0039, gain_margin_low_cold_db 8.11575, gain_margin_low_settled_db 22.4216, gain_margin_short_edge_db 29.4319, phase_margin_boost_edge_deg 74.3133, phase_margin_deg 74.3133, phase_margin_fade1020_deg 88.8476, phase_margin_fade1170_deg 92.4121, phase_margin_fade1320_deg 95.2565, phase_margin_fade270_deg 89.9229, phase_margin_fade420_deg 95.8945, phase_margin_fade570_deg 81.9319, phase_margin_fade720_deg 78.6516, phase_margin_fade870_deg 84.4108, phase_margin_fade_deg 74.3133, phase_margin_high_cold_deg 109.103, phase_margin_high_settled_deg 95.2119, phase_margin_low_cold_deg 118.228, phase_margin_low_settled_deg 88.7535, phase_margin_short_edge_deg 78.2698, pump_cold_kohm 8.16544, pump_rin_kohm 492, shortedb_boost_edge_v 4.75954e-08, shortedb_fade1020_v 4.75656e-08, shortedb_fade1170_v 4.75563e-08, shortedb_fade1320_v 4.7549e-08, shortedb_fade270_v 1.32, shortedb_fade420_v 1.32, shortedb_fade570_v 4.75591e-08, shortedb_fade720_v 4.75878e-08, shortedb_fade870_v 4.75761e-08, shortedb_short_edge_v 4.75663e-08, ugf_boost_edge_khz 37.4527, ugf_fade1020_khz 47.1319, ugf_fade1170_khz 48.7405, ugf_fade1320_khz 48.8047, ugf_fade270_khz 13.0982, ugf_fade420_khz 14.1192, ugf_fade570_khz 11.8812, ugf_fade720_khz 40.3517, ugf_fade870_khz 44.2454, ugf_high_cold_khz 43.2124, ugf_high_settled_khz 48.8087, ugf_low_cold_khz 13.1168, ugf_low_settled_khz 12.8972, ugf_short_edge_khz 11.5972, vreg_boost_edge_v 0.73526, vreg_fade1020_v 0.73514, vreg_fade1170_v 0.735103, vreg_fade1320_v 0.735074, vreg_fade270_v 0.735182, vreg_fade420_v 0.735156, vreg_fade570_v 0.735114, vreg_fade720_v 0.73523, vreg_fade870_v 0.735183, vreg_high_cold_v 0.734671, vreg_high_settled_v 0.735074, vreg_low_cold_v 0.734559, vreg_low_settled_v 0.735187, vreg_short_edge_v 0.735142.

Run tt_cold_lv_code_0.0, CPU 66 s: bg_at_least_fade_margin_v 0.592505, bg_boost_edge_v 0.592505, bg_short_edge_v 0.4525, boostb_boost_edge_v 7.04574e-08, boostb_fade1080_v 7.04422e-08, boostb_fade330_v 1.08, boostb_fade480_v 1.08, boostb_fade630_v 7.04521e-08, boostb_fade780_v 7.04479e-08, boostb_fade930_v 7.04446e-08, boostb_short_edge_v 1.08, dc_loop_gain_high_cold_db 67.8534, dc_loop_gain_high_settled_db 77.2514, dc_loop_gain_low_cold_db 67.088, dc_loop_gain_low_settled_db 78.2411, gain_margin_boost_edge_db 9.88227, gain_margin_db 6.70757, gain_margin_fade1080_db 6.70757, gain_margin_fade330_db 13.4795, gain_margin_fade480_db 21.7196, gain_margin_fade630_db 9.31505, gain_margin_fade780_db 7.68168, gain_margin_fade930_db 6.98928, gain_margin_high_cold_db 7.71164, gain_margin_high_settled_db 6.71331, gain_margin_low_cold_db 7.40867, gain_margin_low_settled_db 15.1016, gain_margin_short_edge_db 22.253, phase_margin_boost_edge_deg 79.6111, phase_margin_deg 79.6111, phase_margin_fade1080_deg 90.0863, phase_margin_fade330_deg 103.944, phase_margin_fade480_deg 88.791, phase_margin_fade630_deg 80.2882, phase_margin_fade780_deg 82.3274, phase_margin_fade930_deg 86.3819, phase_margin_fade_deg 79.6111, phase_margin_high_cold_deg 112.593, phase_margin_high_settled_deg 90.0323, phase_margin_low_cold_deg 128.478, phase_margin_low_settled_deg 100.147, phase_margin_short_edge_deg 87.7117, pump_cold_kohm 8.16544, pump_rin_kohm 522, shortedb_boost_edge_v 1.23236e-08, shortedb_fade1080_v 1.23182e-08, shortedb_fade330_v 1.08, shortedb_fade480_v 1.23189e-08, shortedb_fade630_v 1.2323e-08, shortedb_fade780_v 1.23209e-08, shortedb_fade930_v 1.23193e-08, shortedb_short_edge_v 1.23193e-08, ugf_boost_edge_khz 85.1069, ugf_fade1080_khz 115.963, ugf_fade330_khz 27.4883, ugf_fade480_khz 16.9382, ugf_fade630_khz 90.4568, ugf_fade780_khz 108.75, ugf_fade930_khz 115.303, ugf_high_cold_khz 84.9541, ugf_high_settled_khz 115.95, ugf_low_cold_khz 22.581, ugf_low_settled_khz 24.5982, ugf_short_edge_khz 16.8211, vreg_boost_edge_v 0.446228, vreg_fade1080_v 0.446138, vreg_fade330_v 0.44618, vreg_fade480_v 0.44615, vreg_fade630_v 0.446219, vreg_fade780_v 0.446184, vreg_fade930_v 0.446157, vreg_high_cold_v 0.445917, vreg_high_settled_v 0.446139, vreg_low_cold_v 0.445844, vreg_low_settled_v 0.446193, vreg_short_edge_v 0.446157.

Run tt_cold_lv_code_63.0, CPU 81 s: bg_at_least_fade_margin_v 0.592505, bg_boost_edge_v 0.592505, bg_short_edge_v 0.4525, boostb_boost_edge_v 7.04554e-08, boostb_fade1080_v 7.04392e-08, boostb_fade330_v 1.08, boostb_fade480_v 1.08, boostb_fade630_v 7.04502e-08, boostb_fade780_v 7.04462e-08, boostb_fade930_v 7.04425e-08, boostb_short_edge_v 1.08, dc_loop_gain_high_cold_db 58.4429, dc_loop_gain_high_settled_db 82.1505, dc_loop_gain_low_cold_db 59.7597, dc_loop_gain_low_settled_db 75.5666, gain_margin_boost_edge_db 19.2165, gain_margin_db 10.045, gain_margin_fade1080_db 13.9834, gain_margin_fade330_db 22.4461, gain_margin_fade480_db 30.1111, gain_margin_fade630_db 18.6051, gain_margin_fade780_db 16.5595, gain_margin_fade930_db 15.0635, gain_margin_high_cold_db 10.7991, gain_margin_high_settled_db 13.9987, gain_margin_low_cold_db 10.045, gain_margin_low_settled_db 23.5452, gain_margin_short_edge_db 30.6075, phase_margin_boost_edge_deg 72.5328, phase_margin_deg 72.5328, phase_margin_fade1080_deg 90.0155, phase_margin_fade330_deg 91.0382, phase_margin_fade480_deg 79.2905, phase_margin_fade630_deg 74.4697, phase_margin_fade780_deg 81.1505, phase_margin_fade930_deg 86.2047, phase_margin_fade_deg 72.5328, phase_margin_high_cold_deg 105.086, phase_margin_high_settled_deg 89.9592, phase_margin_low_cold_deg 112.512, phase_margin_low_settled_deg 88.1864, phase_margin_short_edge_deg 78.2791, pump_cold_kohm 8.16544, pump_rin_kohm 516, shortedb_boost_edge_v 7.6506e-08, shortedb_fade1080_v 7.64444e-08, shortedb_fade330_v 1.08, shortedb_fade480_v 7.64545e-08, shortedb_fade630_v 7.65007e-08, shortedb_fade780_v 7.64801e-08, shortedb_fade930_v 7.64613e-08, shortedb_short_edge_v 7.64577e-08, ugf_boost_edge_khz 30.933, ugf_fade1080_khz 38.1308, ugf_fade330_khz 10.7454, ugf_fade480_khz 9.74365, ugf_fade630_khz 31.817, ugf_fade780_khz 34.803, ugf_fade930_khz 36.8718, ugf_high_cold_khz 33.3739, ugf_high_settled_khz 38.1169, ugf_low_cold_khz 9.93985, ugf_low_settled_khz 10.4277, ugf_short_edge_khz 9.67822, vreg_boost_edge_v 0.73525, vreg_fade1080_v 0.735089, vreg_fade330_v 0.735154, vreg_fade480_v 0.735115, vreg_fade630_v 0.735236, vreg_fade780_v 0.735182, vreg_fade930_v 0.735133, vreg_high_cold_v 0.734529, vreg_high_settled_v 0.735089, vreg_low_cold_v 0.734418, vreg_low_settled_v 0.735168, vreg_short_edge_v 0.735123.

Run tt_hot_hv_code_0.0, CPU 72 s: bg_at_least_fade_margin_v 0.8975, bg_boost_edge_v 0.8975, bg_short_edge_v 0.6125, boostb_boost_edge_v 1.77837e-07, boostb_fade1020_v 1.36001e-07, boostb_fade1170_v 1.3587e-07, boostb_fade1320_v 1.35852e-07, boostb_fade270_v 1.32, boostb_fade420_v 1.32, boostb_fade570_v 1.32, boostb_fade720_v 1.32, boostb_fade870_v 1.32, boostb_short_edge_v 1.32, dc_loop_gain_high_cold_db 65.0564, dc_loop_gain_high_settled_db 71.3718, dc_loop_gain_low_cold_db 64.0662, dc_loop_gain_low_settled_db 72.413, gain_margin_boost_edge_db 12.5669, gain_margin_db 5.8279, gain_margin_fade1020_db 11.8065, gain_margin_fade1170_db 11.1526, gain_margin_fade1320_db 10.6976, gain_margin_fade270_db 19.6502, gain_margin_fade420_db 16.9858, gain_margin_fade570_db 14.0922, gain_margin_fade720_db 22.8226, gain_margin_fade870_db 21.5338, gain_margin_high_cold_db 6.86425, gain_margin_high_settled_db 10.7112, gain_margin_low_cold_db 5.8279, gain_margin_low_settled_db 20.9785, gain_margin_short_edge_db 24.2528, phase_margin_boost_edge_deg 71.0542, phase_margin_deg 71.0542, phase_margin_fade1020_deg 73.2485, phase_margin_fade1170_deg 75.2001, phase_margin_fade1320_deg 76.6251, phase_margin_fade270_deg 80.0559, phase_margin_fade420_deg 85.8829, phase_margin_fade570_deg 91.0112, phase_margin_fade720_deg 80.3926, phase_margin_fade870_deg 84.7313, phase_margin_fade_deg 71.0542, phase_margin_high_cold_deg 101.238, phase_margin_high_settled_deg 76.586, phase_margin_low_cold_deg 128.141, phase_margin_low_settled_deg 76.9723, phase_margin_short_edge_deg 76.0741, pump_cold_kohm 8.16544, pump_rin_kohm 487, shortedb_boost_edge_v 5.30642e-08, shortedb_fade1020_v 5.3061e-08, shortedb_fade1170_v 5.30582e-08, shortedb_fade1320_v 5.30561e-08, shortedb_fade270_v 1.32, shortedb_fade420_v 1.32, shortedb_fade570_v 1.32, shortedb_fade720_v 5.30336e-08, shortedb_fade870_v 5.30277e-08, shortedb_short_edge_v 5.32382e-08, ugf_boost_edge_khz 83.8596, ugf_fade1020_khz 89.4188, ugf_fade1170_khz 94.5972, ugf_fade1320_khz 98.4493, ugf_fade270_khz 25.3514, ugf_fade420_khz 30.9179, ugf_fade570_khz 39.5709, ugf_fade720_khz 24.0474, ugf_fade870_khz 24.1205, ugf_high_cold_khz 124.414, ugf_high_settled_khz 98.3345, ugf_low_cold_khz 44.5096, ugf_low_settled_khz 23.1507, ugf_short_edge_khz 23.401, vreg_boost_edge_v 0.446344, vreg_fade1020_v 0.44632, vreg_fade1170_v 0.446298, vreg_fade1320_v 0.446282, vreg_fade270_v 0.446212, vreg_fade420_v 0.446173, vreg_fade570_v 0.446127, vreg_fade720_v 0.446084, vreg_fade870_v 0.44605, vreg_high_cold_v 0.445924, vreg_high_settled_v 0.446282, vreg_low_cold_v 0.445662, vreg_low_settled_v 0.44623, vreg_short_edge_v 0.446114.

Run tt_hot_hv_code_63.0, CPU 71 s: bg_at_least_fade_margin_v 0.8975, bg_boost_edge_v 0.8975, bg_short_edge_v 0.6125, boostb_boost_edge_v 1.77831e-07, boostb_fade1020_v 1.35994e-07, boostb_fade1170_v 1.35861e-07, boostb_fade1320_v 1.35842e-07, boostb_fade270_v 1.32, boostb_fade420_v 1.32, boostb_fade570_v 1.32, boostb_fade720_v 1.32, boostb_fade870_v 1.32, boostb_short_edge_v 1.32, dc_loop_gain_high_cold_db 63.0675, dc_loop_gain_high_settled_db 73.7246, dc_loop_gain_low_cold_db 61.093, dc_loop_gain_low_settled_db 72.4431, gain_margin_boost_edge_db 18.9486, gain_margin_db 9.46195, gain_margin_fade1020_db 17.8434, gain_margin_fade1170_db 16.8326, gain_margin_fade1320_db 16.1433, gain_margin_fade270_db 25.0883, gain_margin_fade420_db 23.2698, gain_margin_fade570_db 21.0334, gain_margin_fade720_db 29.1276, gain_margin_fade870_db 27.5259, gain_margin_high_cold_db 10.6935, gain_margin_high_settled_db 16.162, gain_margin_low_cold_db 9.46195, gain_margin_low_settled_db 25.9262, gain_margin_short_edge_db 30.5007, phase_margin_boost_edge_deg 68.5234, phase_margin_deg 68.5234, phase_margin_fade1020_deg 72.0596, phase_margin_fade1170_deg 75.9358, phase_margin_fade1320_deg 78.9642, phase_margin_fade270_deg 78.1613, phase_margin_fade420_deg 83.1925, phase_margin_fade570_deg 89.4602, phase_margin_fade720_deg 75.795, phase_margin_fade870_deg 79.4908, phase_margin_fade_deg 68.5234, phase_margin_high_cold_deg 102.957, phase_margin_high_settled_deg 78.8828, phase_margin_low_cold_deg 114.995, phase_margin_low_settled_deg 75.8816, phase_margin_short_edge_deg 72.5303, pump_cold_kohm 8.16544, pump_rin_kohm 492, shortedb_boost_edge_v 1.47882e-07, shortedb_fade1020_v 1.47853e-07, shortedb_fade1170_v 1.47824e-07, shortedb_fade1320_v 1.47801e-07, shortedb_fade270_v 1.32, shortedb_fade420_v 1.32, shortedb_fade570_v 1.32, shortedb_fade720_v 1.47647e-07, shortedb_fade870_v 1.47611e-07, shortedb_short_edge_v 1.47912e-07, ugf_boost_edge_khz 41.149, ugf_fade1020_khz 43.5517, ugf_fade1170_khz 45.5236, ugf_fade1320_khz 46.6138, ugf_fade270_khz 13.8648, ugf_fade420_khz 14.947, ugf_fade570_khz 16.2953, ugf_fade720_khz 14.1802, ugf_fade870_khz 14.5537, ugf_high_cold_khz 46.9506, ugf_high_settled_khz 46.5862, ugf_low_cold_khz 15.3455, ugf_low_settled_khz 13.3723, ugf_short_edge_khz 13.8037, vreg_boost_edge_v 0.735413, vreg_fade1020_v 0.735362, vreg_fade1170_v 0.73531, vreg_fade1320_v 0.73527, vreg_fade270_v 0.735158, vreg_fade420_v 0.735113, vreg_fade570_v 0.735054, vreg_fade720_v 0.734992, vreg_fade870_v 0.734932, vreg_high_cold_v 0.734545, vreg_high_settled_v 0.735271, vreg_low_cold_v 0.734076, vreg_low_settled_v 0.735177, vreg_short_edge_v 0.735036.

Run tt_hot_lv_code_0.0, CPU 55 s: bg_at_least_fade_margin_v 0.852499, bg_boost_edge_v 0.852499, bg_short_edge_v 0.5825, boostb_boost_edge_v 2.12474e-07, boostb_fade1080_v 1.7396e-07, boostb_fade330_v 1.08, boostb_fade480_v 1.08, boostb_fade630_v 1.08, boostb_fade780_v 1.08, boostb_fade930_v 1.74391e-07, boostb_short_edge_v 1.08, dc_loop_gain_high_cold_db 62.2343, dc_loop_gain_high_settled_db 72.3385, dc_loop_gain_low_cold_db 61.9181, dc_loop_gain_low_settled_db 72.3452, gain_margin_boost_edge_db 13.0902, gain_margin_db 7.15912, gain_margin_fade1080_db 11.8034, gain_margin_fade330_db 19.4486, gain_margin_fade480_db 16.5089, gain_margin_fade630_db 24.3356, gain_margin_fade780_db 22.6636, gain_margin_fade930_db 12.5558, gain_margin_high_cold_db 7.92631, gain_margin_high_settled_db 11.8221, gain_margin_low_cold_db 7.15912, gain_margin_low_settled_db 21.8247, gain_margin_short_edge_db 25.0496, phase_margin_boost_edge_deg 70.2211, phase_margin_deg 70.2211, phase_margin_fade1080_deg 75.0436, phase_margin_fade330_deg 82.6146, phase_margin_fade480_deg 90.0729, phase_margin_fade630_deg 77.1403, phase_margin_fade780_deg 82.2919, phase_margin_fade930_deg 72.1557, phase_margin_fade_deg 70.2211, phase_margin_high_cold_deg 103.793, phase_margin_high_settled_deg 74.9746, phase_margin_low_cold_deg 124.204, phase_margin_low_settled_deg 76.5959, phase_margin_short_edge_deg 75.1736, pump_cold_kohm 8.16544, pump_rin_kohm 522, shortedb_boost_edge_v 7.80765e-08, shortedb_fade1080_v 7.80668e-08, shortedb_fade330_v 1.08, shortedb_fade480_v 1.08, shortedb_fade630_v 7.8033e-08, shortedb_fade780_v 7.8014e-08, shortedb_fade930_v 7.80726e-08, shortedb_short_edge_v 7.82644e-08, ugf_boost_edge_khz 70.2161, ugf_fade1080_khz 77.2682, ugf_fade330_khz 22.5834, ugf_fade480_khz 27.3199, ugf_fade630_khz 20.4325, ugf_fade780_khz 20.7769, ugf_fade930_khz 73.0782, ugf_high_cold_khz 87.6037, ugf_high_settled_khz 77.1631, ugf_low_cold_khz 27.0109, ugf_low_settled_khz 19.5701, ugf_short_edge_khz 20.1066, vreg_boost_edge_v 0.446336, vreg_fade1080_v 0.446291, vreg_fade330_v 0.446174, vreg_fade480_v 0.446126, vreg_fade630_v 0.446075, vreg_fade780_v 0.446031, vreg_fade930_v 0.446319, vreg_high_cold_v 0.445858, vreg_high_settled_v 0.446292, vreg_low_cold_v 0.445556, vreg_low_settled_v 0.44621, vreg_short_edge_v 0.446091.

Run tt_hot_lv_code_63.0, CPU 51 s: bg_at_least_fade_margin_v 0.852499, bg_boost_edge_v 0.852499, bg_short_edge_v 0.5825, boostb_boost_edge_v 2.12466e-07, boostb_fade1080_v 1.7395e-07, boostb_fade330_v 1.08, boostb_fade480_v 1.08, boostb_fade630_v 1.08, boostb_fade780_v 1.08, boostb_fade930_v 1.74383e-07, boostb_short_edge_v 1.08, dc_loop_gain_high_cold_db 51.6901, dc_loop_gain_high_settled_db 76.8119, dc_loop_gain_low_cold_db 52.5164, dc_loop_gain_low_settled_db 70.8175, gain_margin_boost_edge_db 19.6947, gain_margin_db 11.0003, gain_margin_fade1080_db 17.7819, gain_margin_fade330_db 25.2842, gain_margin_fade480_db 23.187, gain_margin_fade630_db 30.756, gain_margin_fade780_db 28.9911, gain_margin_fade930_db 18.9509, gain_margin_high_cold_db 11.9368, gain_margin_high_settled_db 17.8093, gain_margin_low_cold_db 11.0003, gain_margin_low_settled_db 26.787, gain_margin_short_edge_db 31.3914, phase_margin_boost_edge_deg 66.8376, phase_margin_deg 66.8376, phase_margin_fade1080_deg 73.34, phase_margin_fade330_deg 79.8198, phase_margin_fade480_deg 85.4732, phase_margin_fade630_deg 74.0247, phase_margin_fade780_deg 78.0112, phase_margin_fade930_deg 69.1945, phase_margin_fade_deg 66.8376, phase_margin_high_cold_deg 100.21, phase_margin_high_settled_deg 73.2316, phase_margin_low_cold_deg 110.687, phase_margin_low_settled_deg 75.8136, phase_margin_short_edge_deg 72.5616, pump_cold_kohm 8.16544, pump_rin_kohm 516, shortedb_boost_edge_v 2.2238e-07, shortedb_fade1080_v 2.22297e-07, shortedb_fade330_v 1.08, shortedb_fade480_v 1.08, shortedb_fade630_v 2.2203e-07, shortedb_fade780_v 2.21959e-07, shortedb_fade930_v 2.22349e-07, shortedb_short_edge_v 2.22347e-07, ugf_boost_edge_khz 35.6742, ugf_fade1080_khz 38.9667, ugf_fade330_khz 12.2441, ugf_fade480_khz 13.1432, ugf_fade630_khz 12.103, ugf_fade780_khz 12.4529, ugf_fade930_khz 36.9985, ugf_high_cold_khz 38.5483, ugf_high_settled_khz 38.9257, ugf_low_cold_khz 12.2303, ugf_low_settled_khz 11.5838, ugf_short_edge_khz 11.9558, vreg_boost_edge_v 0.735399, vreg_fade1080_v 0.735301, vreg_fade330_v 0.735096, vreg_fade480_v 0.735037, vreg_fade630_v 0.734968, vreg_fade780_v 0.734899, vreg_fade930_v 0.735364, vreg_high_cold_v 0.734163, vreg_high_settled_v 0.735303, vreg_low_cold_v 0.73369, vreg_low_settled_v 0.735135, vreg_short_edge_v 0.73499.

regstart: regulator start-up with the sequencer edges
-----------------------------------------------------

Bench ``regstart`` at ss_cold_hv, ss_hot, ff_hot_lv, ff_cold, ss_hot_hv, ff_cold_lv, tt_cold_lv, tt_cold_hv, tt_hot_lv, tt_hot_hv, ss_cold_bcs, ff_hot_wcs, sf_cold, fs_hot with code = [0, 63], commit 889a9ca, started 2026-12-21 19:50 UTC, ended 2026-12-21 19:54 UTC, finished.

==============================  =====================  ============  ======
row                             where                  value         unit
==============================  =====================  ============  ======
regulator_startup               ss_cold_hv code=0.0    57.6821       us
regulator_startup               ss_cold_hv code=63.0   74.5384       us
regulator_startup               ss_hot code=0.0        42.4907       us
regulator_startup               ss_hot code=63.0       55.8999       us
regulator_startup               ff_hot_lv code=0.0     19.6995       us
regulator_startup               ff_hot_lv code=63.0    25.6937       us
regulator_startup               ff_cold code=0.0       25.0528       us
regulator_startup               ff_cold code=63.0      32.4396       us
regulator_startup               ss_hot_hv code=0.0     37.901        us
regulator_startup               ss_hot_hv code=63.0    49.0682       us
regulator_startup               ff_cold_lv code=0.0    28.151        us
regulator_startup               ff_cold_lv code=63.0   36.8541       us
regulator_startup               tt_cold_lv code=0.0    44.829        us
regulator_startup               tt_cold_lv code=63.0   58.6977       us
regulator_startup               tt_cold_hv code=0.0    38.9956       us
regulator_startup               tt_cold_hv code=63.0   50.5804       us
regulator_startup               tt_hot_lv code=0.0     29.5294       us
regulator_startup               tt_hot_lv code=63.0    38.7209       us
regulator_startup               tt_hot_hv code=0.0     26.7162       us
regulator_startup               tt_hot_hv code=63.0    34.5776       us
regulator_startup               ss_cold_bcs code=0.0   34.4467       us
regulator_startup               ss_cold_bcs code=63.0  45.453        us
regulator_startup               ff_hot_wcs code=0.0    33.1721       us
regulator_startup               ff_hot_wcs code=63.0   43.2456       us
regulator_startup               sf_cold code=0.0       45.2172       us
regulator_startup               sf_cold code=63.0      59.5839       us
regulator_startup               fs_hot code=0.0        26.7325       us
regulator_startup               fs_hot code=63.0       34.4607       us
regulator_peak                  ss_cold_hv code=0.0    1.44223       %
regulator_peak                  ss_cold_hv code=63.0   1.00755       %
regulator_peak                  ss_hot code=0.0        1.66192       %
regulator_peak                  ss_hot code=63.0       1.21239       %
regulator_peak                  ff_hot_lv code=0.0     0.989803      %
regulator_peak                  ff_hot_lv code=63.0    1.05345       %
regulator_peak                  ff_cold code=0.0       1.10915       %
regulator_peak                  ff_cold code=63.0      1.1135        %
regulator_peak                  ss_hot_hv code=0.0     1.51989       %
regulator_peak                  ss_hot_hv code=63.0    1.1252        %
regulator_peak                  ff_cold_lv code=0.0    1.192         %
regulator_peak                  ff_cold_lv code=63.0   1.1559        %
regulator_peak                  tt_cold_lv code=0.0    1.36693       %
regulator_peak                  tt_cold_lv code=63.0   1.06654       %
regulator_peak                  tt_cold_hv code=0.0    1.27621       %
regulator_peak                  tt_cold_hv code=63.0   1.0083        %
regulator_peak                  tt_hot_lv code=0.0     1.40662       %
regulator_peak                  tt_hot_lv code=63.0    1.16077       %
regulator_peak                  tt_hot_hv code=0.0     1.27876       %
regulator_peak                  tt_hot_hv code=63.0    1.07639       %
regulator_peak                  ss_cold_bcs code=0.0   1.56702       %
regulator_peak                  ss_cold_bcs code=63.0  1.44038       %
regulator_peak                  ff_hot_wcs code=0.0    1.01246       %
regulator_peak                  ff_hot_wcs code=63.0   0.674441      %
regulator_peak                  sf_cold code=0.0       1.45194       %
regulator_peak                  sf_cold code=63.0      1.1319        %
regulator_peak                  fs_hot code=0.0        1.24156       %
regulator_peak                  fs_hot code=63.0       1.05067       %
==============================  =====================  ============  ======

Run ff_cold_code_0.0, CPU 43 s: bias_supply_off_na 0.00590852, bias_supply_on_na 380.925, bleed_off_us 926.2, gate_off_cards 233, run_delay_us 2.19966, settle_us 25.0528, vreg_final_v 0.447942, vreg_peak_bleed_pct 1.10915, vreg_peak_pct 1.10915, vreg_peak_start_pct 0.0798763, vreg_release_pct 0.968623, vreg_start_v 0.445835.

Run ff_cold_code_63.0, CPU 37 s: bias_supply_off_na 0.00590854, bias_supply_on_na 380.925, bleed_off_us 926.2, gate_off_cards 233, run_delay_us 2.19966, settle_us 32.4396, vreg_final_v 0.739482, vreg_peak_bleed_pct 1.1135, vreg_peak_pct 1.1135, vreg_peak_start_pct 0.393569, vreg_release_pct 1.04036, vreg_start_v 0.736298.

Run ff_cold_lv_code_0.0, CPU 37 s: bias_supply_off_na 0.00468969, bias_supply_on_na 279.829, bleed_off_us 926.2, gate_off_cards 233, run_delay_us 2.19975, settle_us 28.151, vreg_final_v 0.447254, vreg_peak_bleed_pct 1.192, vreg_peak_pct 1.192, vreg_peak_start_pct 0.107622, vreg_release_pct 0.596203, vreg_start_v 0.44584.

Run ff_cold_lv_code_63.0, CPU 33 s: bias_supply_off_na 0.00468931, bias_supply_on_na 279.829, bleed_off_us 926.2, gate_off_cards 233, run_delay_us 2.19975, settle_us 36.8541, vreg_final_v 0.738566, vreg_peak_bleed_pct 1.1559, vreg_peak_pct 1.1559, vreg_peak_start_pct 0.432418, vreg_release_pct 0.78507, vreg_start_v 0.736323.

Run ff_hot_lv_code_0.0, CPU 36 s: bias_supply_off_na 0.528642, bias_supply_on_na 477.873, bleed_off_us 926.2, gate_off_cards 233, run_delay_us 2.19974, settle_us 19.6995, vreg_final_v 0.446362, vreg_peak_bleed_pct 0.989803, vreg_peak_pct 0.989803, vreg_peak_start_pct 0.0684014, vreg_release_pct 0.327237, vreg_start_v 0.445825.

Run ff_hot_lv_code_63.0, CPU 30 s: bias_supply_off_na 0.528642, bias_supply_on_na 477.873, bleed_off_us 926.2, gate_off_cards 233, run_delay_us 2.19974, settle_us 25.6937, vreg_final_v 0.737038, vreg_peak_bleed_pct 1.05345, vreg_peak_pct 1.05345, vreg_peak_start_pct 0.37924, vreg_release_pct 0.538462, vreg_start_v 0.736234.

Run ff_hot_wcs_code_0.0, CPU 48 s: bias_supply_off_na 0.625365, bias_supply_on_na 367.823, bleed_off_us 926.2, gate_off_cards 233, run_delay_us 2.19965, settle_us 33.1721, vreg_final_v 0.450313, vreg_peak_bleed_pct 1.01246, vreg_peak_pct 1.01246, vreg_peak_start_pct 0.269101, vreg_release_pct 0.862592, vreg_start_v 0.446118.

Run ff_hot_wcs_code_63.0, CPU 50 s: bias_supply_off_na 0.625365, bias_supply_on_na 367.823, bleed_off_us 926.2, gate_off_cards 233, run_delay_us 2.19965, settle_us 43.2456, vreg_final_v 0.739491, vreg_peak_bleed_pct 0.674441, vreg_peak_pct 0.674441, vreg_peak_start_pct 0.224401, vreg_release_pct 0.594824, vreg_start_v 0.733963.

Run fs_hot_code_0.0, CPU 46 s: bias_supply_off_na 0.0245838, bias_supply_on_na 410.368, bleed_off_us 926.2, gate_off_cards 233, run_delay_us 2.19968, settle_us 26.7325, vreg_final_v 0.450429, vreg_peak_bleed_pct 1.24156, vreg_peak_pct 1.24156, vreg_peak_start_pct 0.267218, vreg_release_pct 1.23674, vreg_start_v 0.446314.

Run fs_hot_code_63.0, CPU 39 s: bias_supply_off_na 0.0245838, bias_supply_on_na 410.368, bleed_off_us 926.2, gate_off_cards 233, run_delay_us 2.19968, settle_us 34.4607, vreg_final_v 0.741059, vreg_peak_bleed_pct 1.05067, vreg_peak_pct 1.05067, vreg_peak_start_pct 0.35804, vreg_release_pct 1.04926, vreg_start_v 0.735343.

Run sf_cold_code_0.0, CPU 49 s: bias_supply_off_na 0.000737839, bias_supply_on_na 201.678, bleed_off_us 926.2, gate_off_cards 233, run_delay_us 2.19985, settle_us 45.2172, vreg_final_v 0.449551, vreg_peak_bleed_pct 1.45194, vreg_peak_pct 1.45194, vreg_peak_start_pct 0.289428, vreg_release_pct 1.18922, vreg_start_v 0.446152.

Run sf_cold_code_63.0, CPU 60 s: bias_supply_off_na 0.000739046, bias_supply_on_na 201.678, bleed_off_us 926.2, gate_off_cards 233, run_delay_us 2.19985, settle_us 59.5839, vreg_final_v 0.740005, vreg_peak_bleed_pct 1.1319, vreg_peak_pct 1.1319, vreg_peak_start_pct 0.402387, vreg_release_pct 0.99204, vreg_start_v 0.735129.

Run ss_cold_bcs_code_0.0, CPU 45 s: bias_supply_off_na 2.41218e-05, bias_supply_on_na 232.204, bleed_off_us 926.2, gate_off_cards 233, run_delay_us 2.19993, settle_us 34.4467, vreg_final_v 0.447087, vreg_peak_bleed_pct 1.56702, vreg_peak_pct 1.56702, vreg_peak_start_pct 0.15666, vreg_release_pct 0.459423, vreg_start_v 0.445837.

Run ss_cold_bcs_code_63.0, CPU 46 s: bias_supply_off_na 2.38526e-05, bias_supply_on_na 232.204, bleed_off_us 926.2, gate_off_cards 233, run_delay_us 2.19993, settle_us 45.453, vreg_final_v 0.738485, vreg_peak_bleed_pct 1.44038, vreg_peak_pct 1.44038, vreg_peak_start_pct 0.479065, vreg_release_pct 0.711222, vreg_start_v 0.736332.

Run ss_cold_hv_code_0.0, CPU 36 s: bias_supply_off_na 1.32224e-05, bias_supply_on_na 220.984, bleed_off_us 926.2, gate_off_cards 233, run_delay_us 2.19976, settle_us 57.6821, vreg_final_v 0.452398, vreg_peak_bleed_pct 1.44223, vreg_peak_pct 1.44223, vreg_peak_start_pct 0.367691, vreg_release_pct -0.339362, vreg_start_v 0.446337.

Run ss_cold_hv_code_63.0, CPU 50 s: bias_supply_off_na 2.88935e-05, bias_supply_on_na 220.984, bleed_off_us 926.2, gate_off_cards 233, run_delay_us 2.19976, settle_us 74.5384, vreg_final_v 0.742034, vreg_peak_bleed_pct 1.00755, vreg_peak_pct 1.00755, vreg_peak_start_pct 0.336023, vreg_release_pct 0.0984093, vreg_start_v 0.73439.

Run ss_hot_code_0.0, CPU 21 s: bias_supply_off_na 0.0086067, bias_supply_on_na 253.447, bleed_off_us 926.2, gate_off_cards 233, run_delay_us 2.19989, settle_us 42.4907, vreg_final_v 0.451586, vreg_peak_bleed_pct 1.66192, vreg_peak_pct 1.66192, vreg_peak_start_pct 0.471862, vreg_release_pct 1.57971, vreg_start_v 0.446506.

Run ss_hot_code_63.0, CPU 31 s: bias_supply_off_na 0.00860756, bias_supply_on_na 253.447, bleed_off_us 926.2, gate_off_cards 233, run_delay_us 2.19989, settle_us 55.8999, vreg_final_v 0.74164, vreg_peak_bleed_pct 1.21239, vreg_peak_pct 1.21239, vreg_peak_start_pct 0.438188, vreg_release_pct 1.16653, vreg_start_v 0.734657.

Run ss_hot_hv_code_0.0, CPU 32 s: bias_supply_off_na 0.0098227, bias_supply_on_na 320.803, bleed_off_us 926.2, gate_off_cards 233, run_delay_us 2.19975, settle_us 37.901, vreg_final_v 0.45237, vreg_peak_bleed_pct 1.51989, vreg_peak_pct 1.51989, vreg_peak_start_pct 0.412672, vreg_release_pct 1.43195, vreg_start_v 0.446483.

Run ss_hot_hv_code_63.0, CPU 38 s: bias_supply_off_na 0.00982251, bias_supply_on_na 320.803, bleed_off_us 926.2, gate_off_cards 233, run_delay_us 2.19975, settle_us 49.0682, vreg_final_v 0.742505, vreg_peak_bleed_pct 1.1252, vreg_peak_pct 1.1252, vreg_peak_start_pct 0.380778, vreg_release_pct 1.06854, vreg_start_v 0.734599.

Run tt_cold_hv_code_0.0, CPU 72 s: bias_supply_off_na 0.000167898, bias_supply_on_na 284.755, bleed_off_us 926.2, gate_off_cards 233, run_delay_us 2.1997, settle_us 38.9956, vreg_final_v 0.451095, vreg_peak_bleed_pct 1.27621, vreg_peak_pct 1.27621, vreg_peak_start_pct 0.232457, vreg_release_pct 1.12593, vreg_start_v 0.446148.

Run tt_cold_hv_code_63.0, CPU 58 s: bias_supply_off_na 0.000167642, bias_supply_on_na 284.755, bleed_off_us 926.2, gate_off_cards 233, run_delay_us 2.1997, settle_us 50.5804, vreg_final_v 0.741573, vreg_peak_bleed_pct 1.0083, vreg_peak_pct 1.0083, vreg_peak_start_pct 0.327886, vreg_release_pct 0.874512, vreg_start_v 0.735103.

Run tt_cold_lv_code_0.0, CPU 47 s: bias_supply_off_na 0.000138197, bias_supply_on_na 198.048, bleed_off_us 926.2, gate_off_cards 233, run_delay_us 2.19984, settle_us 44.829, vreg_final_v 0.449739, vreg_peak_bleed_pct 1.36693, vreg_peak_pct 1.36693, vreg_peak_start_pct 0.281696, vreg_release_pct 1.23748, vreg_start_v 0.446155.

Run tt_cold_lv_code_63.0, CPU 46 s: bias_supply_off_na 0.000138181, bias_supply_on_na 198.048, bleed_off_us 926.2, gate_off_cards 233, run_delay_us 2.19984, settle_us 58.6977, vreg_final_v 0.74014, vreg_peak_bleed_pct 1.06654, vreg_peak_pct 1.06654, vreg_peak_start_pct 0.392331, vreg_release_pct 1.00588, vreg_start_v 0.735132.

Run tt_hot_hv_code_0.0, CPU 37 s: bias_supply_off_na 0.0528673, bias_supply_on_na 415.605, bleed_off_us 926.2, gate_off_cards 233, run_delay_us 2.19969, settle_us 26.7162, vreg_final_v 0.450015, vreg_peak_bleed_pct 1.27876, vreg_peak_pct 1.27876, vreg_peak_start_pct 0.261391, vreg_release_pct 1.26534, vreg_start_v 0.446287.

Run tt_hot_hv_code_63.0, CPU 44 s: bias_supply_off_na 0.0528672, bias_supply_on_na 415.605, bleed_off_us 926.2, gate_off_cards 233, run_delay_us 2.19969, settle_us 34.5776, vreg_final_v 0.740559, vreg_peak_bleed_pct 1.07639, vreg_peak_pct 1.07639, vreg_peak_start_pct 0.352543, vreg_release_pct 1.06559, vreg_start_v 0.735294.

Run tt_hot_lv_code_0.0, CPU 30 s: bias_supply_off_na 0.0458526, bias_supply_on_na 337.929, bleed_off_us 926.2, gate_off_cards 233, run_delay_us 2.19981, settle_us 29.5294, vreg_final_v 0.449267, vreg_peak_bleed_pct 1.40662, vreg_peak_pct 1.40662, vreg_peak_start_pct 0.298034, vreg_release_pct 1.10034, vreg_start_v 0.446304.

Run tt_hot_lv_code_63.0, CPU 36 s: bias_supply_off_na 0.0458527, bias_supply_on_na 337.929, bleed_off_us 926.2, gate_off_cards 233, run_delay_us 2.19981, settle_us 38.7209, vreg_final_v 0.739644, vreg_peak_bleed_pct 1.16077, vreg_peak_pct 1.16077, vreg_peak_start_pct 0.394304, vreg_release_pct 0.954034, vreg_start_v 0.735341.

pump: pump and phase generator from a stiff input
-------------------------------------------------

Kept from the previous record: this checkout has no run folder for the case.

Bench ``pump`` at ss_cold_hv, ss_hot, ff_hot_lv, ff_cold, ss_cold_bcs, ff_hot_wcs, sf_cold, fs_hot with code = [0, 63], commit 319b558, started 2026-12-20 23:35 UTC, ended 2026-12-20 23:56 UTC, finished.

==============================  =====================  ============  ======
row                             where                  value         unit
==============================  =====================  ============  ======
pump_input_match                ss_cold_hv code=0.0    4.70842       %
pump_input_match                ss_cold_hv code=63.0   3.58366       %
pump_input_match                ss_hot code=0.0        2.06059       %
pump_input_match                ss_hot code=63.0       2.29089       %
pump_input_match                ff_hot_lv code=0.0     5.1364        %
pump_input_match                ff_hot_lv code=63.0    4.39107       %
pump_input_match                ff_cold code=0.0       8.51386       %
pump_input_match                ff_cold code=63.0      8.27234       %
pump_input_match                ss_cold_bcs code=0.0   5.55154       %
pump_input_match                ss_cold_bcs code=63.0  4.67041       %
pump_input_match                ff_hot_wcs code=0.0    4.98479       %
pump_input_match                ff_hot_wcs code=63.0   5.65517       %
pump_input_match                sf_cold code=0.0       0.876633      %
pump_input_match                sf_cold code=63.0      0.299864      %
pump_input_match                fs_hot code=0.0        3.62791       %
pump_input_match                fs_hot code=63.0       3.65773       %
pump_start_spread               ss_cold_hv code=0.0    0.0571756     %
pump_start_spread               ss_cold_hv code=63.0   0.0571826     %
pump_start_spread               ss_hot code=0.0        0.0574495     %
pump_start_spread               ss_hot code=63.0       0.0575121     %
pump_start_spread               ff_hot_lv code=0.0     0.0573886     %
pump_start_spread               ff_hot_lv code=63.0    0.0572868     %
pump_start_spread               ff_cold code=0.0       0.0571851     %
pump_start_spread               ff_cold code=63.0      0.0575633     %
pump_start_spread               ss_cold_bcs code=0.0   0.0573588     %
pump_start_spread               ss_cold_bcs code=63.0  0.0578574     %
pump_start_spread               ff_hot_wcs code=0.0    0.0571893     %
pump_start_spread               ff_hot_wcs code=63.0   0.0575737     %
pump_start_spread               sf_cold code=0.0       0.0573064     %
pump_start_spread               sf_cold code=63.0      0.0568828     %
pump_start_spread               fs_hot code=0.0        0.057162      %
pump_start_spread               fs_hot code=63.0       0.0572194     %
pump_loaded_start_spread        ss_cold_hv code=0.0    0.079662      %
pump_loaded_start_spread        ss_cold_hv code=63.0   0.0582224     %
pump_loaded_start_spread        ss_hot code=0.0        0.0577254     %
pump_loaded_start_spread        ss_hot code=63.0       0.0572553     %
pump_loaded_start_spread        ff_hot_lv code=0.0     0.0579512     %
pump_loaded_start_spread        ff_hot_lv code=63.0    0.0581454     %
pump_loaded_start_spread        ff_cold code=0.0       0.0576468     %
pump_loaded_start_spread        ff_cold code=63.0      0.0577703     %
pump_loaded_start_spread        ss_cold_bcs code=0.0   0.0581498     %
pump_loaded_start_spread        ss_cold_bcs code=63.0  0.0574122     %
pump_loaded_start_spread        ff_hot_wcs code=0.0    0.0793758     %
pump_loaded_start_spread        ff_hot_wcs code=63.0   0.0576316     %
pump_loaded_start_spread        sf_cold code=0.0       0.0580662     %
pump_loaded_start_spread        sf_cold code=63.0      0.0579707     %
pump_loaded_start_spread        fs_hot code=0.0        0.0577638     %
pump_loaded_start_spread        fs_hot code=63.0       0.0579935     %
==============================  =====================  ============  ======

Run ff_cold_code_0.0, CPU 1039 s: alpha 0.00788535, cin_pf 0.966143, cpu_s 1038.83, edge_charge_pc 0.435597, edge_share_pct 102.114, idd_phase_ua 3.23397, iin_ua 0.853157, pairs 8, req_kohm 1542.73, rin_kohm 528.463, rin_match_pct 8.51386, vpump_loaded_spread_pct 0.0576468, vpump_loaded_v 6.11193, vpump_loaded_window_drift_pct 0.00141799, vpump_spread_pct 0.0571851, vpump_v 6.2662, vpump_window_drift_pct 0.00175545, vreg_v 0.450862.

Run ff_cold_code_63.0, CPU 903 s: alpha 0.00801441, cin_pf 0.950504, cpu_s 902.944, edge_charge_pc 0.705013, edge_share_pct 101.267, idd_phase_ua 3.23352, iin_ua 1.39239, pairs 7, req_kohm 1523.33, rin_kohm 532.7, rin_match_pct 8.27234, vpump_loaded_spread_pct 0.0577703, vpump_loaded_v 10.1552, vpump_loaded_window_drift_pct 0.0016412, vpump_spread_pct 0.0575633, vpump_v 10.3075, vpump_window_drift_pct 0.00161695, vreg_v 0.741726.

Run ff_hot_lv_code_0.0, CPU 667 s: alpha 0.00871645, cin_pf 1.00504, cpu_s 666.997, edge_charge_pc 0.453136, edge_share_pct 99.5372, idd_phase_ua 2.85693, iin_ua 0.910485, pairs 6, req_kohm 1528.17, rin_kohm 495.188, rin_match_pct 5.1364, vpump_loaded_spread_pct 0.0579512, vpump_loaded_v 6.10859, vpump_loaded_window_drift_pct 0.00147334, vpump_spread_pct 0.0573886, vpump_v 6.26141, vpump_window_drift_pct 0.00239563, vreg_v 0.450861.

Run ff_hot_lv_code_63.0, CPU 660 s: alpha 0.00890417, cin_pf 1.00448, cpu_s 660.481, edge_charge_pc 0.745051, edge_share_pct 99.1108, idd_phase_ua 2.85706, iin_ua 1.50347, pairs 6, req_kohm 1520.67, rin_kohm 493.342, rin_match_pct 4.39107, vpump_loaded_spread_pct 0.0581454, vpump_loaded_v 10.147, vpump_loaded_window_drift_pct 0.00164252, vpump_spread_pct 0.0572868, vpump_v 10.2991, vpump_window_drift_pct 0.00291289, vreg_v 0.741725.

Run ff_hot_wcs_code_0.0, CPU 784 s: alpha 0.00796382, cin_pf 1.08132, cpu_s 783.75, edge_charge_pc 0.487526, edge_share_pct 100.071, idd_phase_ua 4.0299, iin_ua 0.974361, pairs 6, req_kohm 1261.65, rin_kohm 462.724, rin_match_pct 4.98479, vpump_loaded_spread_pct 0.0793758, vpump_loaded_v 6.13957, vpump_loaded_window_drift_pct 0.00276892, vpump_spread_pct 0.0571893, vpump_v 6.26574, vpump_window_drift_pct 0.00180878, vreg_v 0.45086.

Run ff_hot_wcs_code_63.0, CPU 907 s: alpha 0.00820822, cin_pf 1.07229, cpu_s 906.533, edge_charge_pc 0.795346, edge_share_pct 99.5467, idd_phase_ua 4.03098, iin_ua 1.59793, pairs 7, req_kohm 1260.33, rin_kohm 464.177, rin_match_pct 5.65517, vpump_loaded_spread_pct 0.0576316, vpump_loaded_v 10.1796, vpump_loaded_window_drift_pct 0.00130981, vpump_spread_pct 0.0575737, vpump_v 10.3056, vpump_window_drift_pct 0.00161724, vreg_v 0.741724.

Run fs_hot_code_0.0, CPU 838 s: alpha 0.007447, cin_pf 1.0028, cpu_s 837.567, edge_charge_pc 0.452126, edge_share_pct 101.217, idd_phase_ua 3.4903, iin_ua 0.893382, pairs 8, req_kohm 1403.25, rin_kohm 504.668, rin_match_pct 3.62791, vpump_loaded_spread_pct 0.0577638, vpump_loaded_v 6.1284, vpump_loaded_window_drift_pct 0.00168614, vpump_spread_pct 0.057162, vpump_v 6.26873, vpump_window_drift_pct 0.00175474, vreg_v 0.450861.

Run fs_hot_code_63.0, CPU 722 s: alpha 0.00762568, cin_pf 0.984946, cpu_s 722.095, edge_charge_pc 0.730559, edge_share_pct 100.464, idd_phase_ua 3.4909, iin_ua 1.45437, pairs 7, req_kohm 1376.33, rin_kohm 509.996, rin_match_pct 3.65773, vpump_loaded_spread_pct 0.0579935, vpump_loaded_v 10.1735, vpump_loaded_window_drift_pct 0.00229353, vpump_spread_pct 0.0572194, vpump_v 10.3112, vpump_window_drift_pct 0.00161637, vreg_v 0.741726.

Run sf_cold_code_0.0, CPU 789 s: alpha 0.0071617, cin_pf 0.968928, cpu_s 788.62, edge_charge_pc 0.436852, edge_share_pct 102.043, idd_phase_ua 2.15828, iin_ua 0.856213, pairs 7, req_kohm 1394.47, rin_kohm 526.576, rin_match_pct 0.876633, vpump_loaded_spread_pct 0.0580662, vpump_loaded_v 6.13094, vpump_loaded_window_drift_pct 0.00179418, vpump_spread_pct 0.0573064, vpump_v 6.27038, vpump_window_drift_pct 0.00143532, vreg_v 0.450862.

Run sf_cold_code_63.0, CPU 679 s: alpha 0.00737128, cin_pf 0.977616, cpu_s 679.184, edge_charge_pc 0.725122, edge_share_pct 101.192, idd_phase_ua 2.15706, iin_ua 1.43315, pairs 6, req_kohm 1360.5, rin_kohm 517.547, rin_match_pct 0.299864, vpump_loaded_spread_pct 0.0579707, vpump_loaded_v 10.1776, vpump_loaded_window_drift_pct 0.00196511, vpump_spread_pct 0.0568828, vpump_v 10.3136, vpump_window_drift_pct 0.00161599, vreg_v 0.741726.

Run ss_cold_bcs_code_0.0, CPU 957 s: alpha 0.00714819, cin_pf 0.926849, cpu_s 957.471, edge_charge_pc 0.417881, edge_share_pct 102.135, idd_phase_ua 2.03643, iin_ua 0.818292, pairs 7, req_kohm 1540.8, rin_kohm 550.979, rin_match_pct 5.55154, vpump_loaded_spread_pct 0.0581498, vpump_loaded_v 6.11639, vpump_loaded_window_drift_pct 0.00168945, vpump_spread_pct 0.0573588, vpump_v 6.27047, vpump_window_drift_pct 0.00180741, vreg_v 0.450862.

Run ss_cold_bcs_code_63.0, CPU 812 s: alpha 0.00746572, cin_pf 0.936906, cpu_s 811.773, edge_charge_pc 0.694928, edge_share_pct 101.204, idd_phase_ua 2.03511, iin_ua 1.37331, pairs 6, req_kohm 1522.67, rin_kohm 540.099, rin_match_pct 4.67041, vpump_loaded_spread_pct 0.0574122, vpump_loaded_v 10.1605, vpump_loaded_window_drift_pct 0.00164035, vpump_spread_pct 0.0578574, vpump_v 10.3127, vpump_window_drift_pct 0.00161613, vreg_v 0.741726.

Run ss_cold_hv_code_0.0, CPU 765 s: alpha 0.00669459, cin_pf 1.00304, cpu_s 765.264, edge_charge_pc 0.452232, edge_share_pct 102.296, idd_phase_ua 2.76277, iin_ua 0.884163, pairs 6, req_kohm 1262.75, rin_kohm 509.93, rin_match_pct 4.70842, vpump_loaded_spread_pct 0.079662, vpump_loaded_v 6.1468, vpump_loaded_window_drift_pct 0.00211492, vpump_spread_pct 0.0571756, vpump_v 6.27308, vpump_window_drift_pct 0.00154098, vreg_v 0.450861.

Run ss_cold_hv_code_63.0, CPU 897 s: alpha 0.0069277, cin_pf 0.994985, cpu_s 897.416, edge_charge_pc 0.738006, edge_share_pct 101.415, idd_phase_ua 2.75666, iin_ua 1.45541, pairs 7, req_kohm 1270.17, rin_kohm 509.632, rin_match_pct 3.58366, vpump_loaded_spread_pct 0.0582224, vpump_loaded_v 10.1908, vpump_loaded_window_drift_pct 0.00163546, vpump_spread_pct 0.0571826, vpump_v 10.3178, vpump_window_drift_pct 0.00129226, vreg_v 0.741726.

Run ss_hot_code_0.0, CPU 794 s: alpha 0.00684994, cin_pf 0.998577, cpu_s 793.669, edge_charge_pc 0.450219, edge_share_pct 102.103, idd_phase_ua 2.25227, iin_ua 0.881891, pairs 7, req_kohm 1281.48, rin_kohm 511.244, rin_match_pct 2.06059, vpump_loaded_spread_pct 0.0577254, vpump_loaded_v 6.14403, vpump_loaded_window_drift_pct 0.00206162, vpump_spread_pct 0.0574495, vpump_v 6.27218, vpump_window_drift_pct 0.00148805, vreg_v 0.450861.

Run ss_hot_code_63.0, CPU 818 s: alpha 0.00704864, cin_pf 1.00327, cpu_s 818.172, edge_charge_pc 0.744149, edge_share_pct 101.165, idd_phase_ua 2.24482, iin_ua 1.47115, pairs 7, req_kohm 1283.83, rin_kohm 504.179, rin_match_pct 2.29089, vpump_loaded_spread_pct 0.0572553, vpump_loaded_v 10.1883, vpump_loaded_window_drift_pct 0.00130869, vpump_spread_pct 0.0575121, vpump_v 10.3167, vpump_window_drift_pct 0.00161551, vreg_v 0.741726.

Note: Run before build/taps/vreg.inc was regenerated for the taps of eadaa3f, so the pump's stiff input was the previous taps' VREG, 1.0% (code 0) and 0.9% (code 63) higher than now; that moves VPUMP by about 1% but not the rows judged here (doc/design_notes.rst).

regdc: bias, regulator and divider operating points
---------------------------------------------------

Kept from the previous record: this checkout has no run folder for the case.

Bench ``regdc`` at ss_cold_hv, ss_hot, ff_hot_lv, ff_cold, ss_cold_bcs, ff_hot_wcs, sf_cold, fs_hot, commit a2cca54+, started 2026-12-21 00:36 UTC, ended 2026-12-21 00:54 UTC, finished.

==============================  =====================  ============  ======
row                             where                  value         unit
==============================  =====================  ============  ======
regulator_dc                    ss_cold_hv             0.0591579     %
regulator_dc                    ss_hot                 0.100881      %
regulator_dc                    ff_hot_lv              0.189024      %
regulator_dc                    ff_cold                0.220938      %
regulator_dc                    ss_cold_bcs            0.212866      %
regulator_dc                    ff_hot_wcs             0.275072      %
regulator_dc                    sf_cold                0.0547339     %
regulator_dc                    fs_hot                 0.093229      %
regulator_gate_shift            ss_cold_hv             0.00179219    %
regulator_gate_shift            ss_hot                 0.00223975    %
regulator_gate_shift            ff_hot_lv              0.0141463     %
regulator_gate_shift            ff_cold                0.00695237    %
regulator_gate_shift            ss_cold_bcs            0.000448576   %
regulator_gate_shift            ff_hot_wcs             0.0228941     %
regulator_gate_shift            sf_cold                0.00224122    %
regulator_gate_shift            fs_hot                 0.00470529    %
regulator_dc_mismatch           ss_cold_hv sample 1    0.290139      %
regulator_dc_mismatch           ss_cold_hv sample 2    0.654742      %
regulator_dc_mismatch           ss_cold_hv sample 3    0.719001      %
regulator_dc_mismatch           ss_cold_hv sample 4    0.415697      %
regulator_dc_mismatch           ss_cold_hv sample 5    0.541951      %
regulator_dc_mismatch           ss_cold_hv sample 6    0.532397      %
regulator_dc_mismatch           ss_cold_hv sample 7    0.597079      %
regulator_dc_mismatch           ss_cold_hv sample 8    0.720239      %
regulator_dc_mismatch           ss_cold_hv sample 9    0.588718      %
regulator_dc_mismatch           ss_cold_hv sample 10   0.302636      %
regulator_dc_mismatch           ss_cold_hv sample 11   0.322459      %
regulator_dc_mismatch           ss_cold_hv sample 12   0.893996      %
regulator_dc_mismatch           ss_cold_hv sample 13   0.847218      %
regulator_dc_mismatch           ss_cold_hv sample 14   1.02359       %
regulator_dc_mismatch           ss_cold_hv sample 15   0.276274      %
regulator_dc_mismatch           ss_cold_hv sample 16   0.402346      %
regulator_dc_mismatch           ss_cold_hv sample 17   0.81067       %
regulator_dc_mismatch           ss_cold_hv sample 18   0.386843      %
regulator_dc_mismatch           ss_cold_hv sample 19   0.749041      %
regulator_dc_mismatch           ss_cold_hv sample 20   0.239891      %
regulator_dc_mismatch           ss_hot sample 1        0.251376      %
regulator_dc_mismatch           ss_hot sample 2        0.61669       %
regulator_dc_mismatch           ss_hot sample 3        0.682471      %
regulator_dc_mismatch           ss_hot sample 4        0.411817      %
regulator_dc_mismatch           ss_hot sample 5        0.584689      %
regulator_dc_mismatch           ss_hot sample 6        0.55715       %
regulator_dc_mismatch           ss_hot sample 7        0.639665      %
regulator_dc_mismatch           ss_hot sample 8        0.755275      %
regulator_dc_mismatch           ss_hot sample 9        0.619642      %
regulator_dc_mismatch           ss_hot sample 10       0.281714      %
regulator_dc_mismatch           ss_hot sample 11       0.287648      %
regulator_dc_mismatch           ss_hot sample 12       0.92379       %
regulator_dc_mismatch           ss_hot sample 13       0.888826      %
regulator_dc_mismatch           ss_hot sample 14       1.0483        %
regulator_dc_mismatch           ss_hot sample 15       0.305017      %
regulator_dc_mismatch           ss_hot sample 16       0.394605      %
regulator_dc_mismatch           ss_hot sample 17       0.860043      %
regulator_dc_mismatch           ss_hot sample 18       0.373574      %
regulator_dc_mismatch           ss_hot sample 19       0.78374       %
regulator_dc_mismatch           ss_hot sample 20       0.278793      %
regulator_dc_mismatch           ff_hot_lv sample 1     0.442447      %
regulator_dc_mismatch           ff_hot_lv sample 2     0.863194      %
regulator_dc_mismatch           ff_hot_lv sample 3     0.902498      %
regulator_dc_mismatch           ff_hot_lv sample 4     0.713544      %
regulator_dc_mismatch           ff_hot_lv sample 5     0.751585      %
regulator_dc_mismatch           ff_hot_lv sample 6     0.709371      %
regulator_dc_mismatch           ff_hot_lv sample 7     0.758686      %
regulator_dc_mismatch           ff_hot_lv sample 8     0.938185      %
regulator_dc_mismatch           ff_hot_lv sample 9     0.70277       %
regulator_dc_mismatch           ff_hot_lv sample 10    0.531311      %
regulator_dc_mismatch           ff_hot_lv sample 11    0.487014      %
regulator_dc_mismatch           ff_hot_lv sample 12    1.10467       %
regulator_dc_mismatch           ff_hot_lv sample 13    1.03636       %
regulator_dc_mismatch           ff_hot_lv sample 14    1.10802       %
regulator_dc_mismatch           ff_hot_lv sample 15    0.423306      %
regulator_dc_mismatch           ff_hot_lv sample 16    0.637012      %
regulator_dc_mismatch           ff_hot_lv sample 17    0.917473      %
regulator_dc_mismatch           ff_hot_lv sample 18    0.664278      %
regulator_dc_mismatch           ff_hot_lv sample 19    0.900056      %
regulator_dc_mismatch           ff_hot_lv sample 20    0.476652      %
regulator_dc_mismatch           ff_cold sample 1       0.381689      %
regulator_dc_mismatch           ff_cold sample 2       0.757741      %
regulator_dc_mismatch           ff_cold sample 3       0.818698      %
regulator_dc_mismatch           ff_cold sample 4       0.515566      %
regulator_dc_mismatch           ff_cold sample 5       0.805006      %
regulator_dc_mismatch           ff_cold sample 6       0.794911      %
regulator_dc_mismatch           ff_cold sample 7       0.84126       %
regulator_dc_mismatch           ff_cold sample 8       0.985595      %
regulator_dc_mismatch           ff_cold sample 9       0.843174      %
regulator_dc_mismatch           ff_cold sample 10      0.421433      %
regulator_dc_mismatch           ff_cold sample 11      0.47322       %
regulator_dc_mismatch           ff_cold sample 12      1.1543        %
regulator_dc_mismatch           ff_cold sample 13      1.09491       %
regulator_dc_mismatch           ff_cold sample 14      1.26138       %
regulator_dc_mismatch           ff_cold sample 15      0.533156      %
regulator_dc_mismatch           ff_cold sample 16      0.586381      %
regulator_dc_mismatch           ff_cold sample 17      1.05038       %
regulator_dc_mismatch           ff_cold sample 18      0.500282      %
regulator_dc_mismatch           ff_cold sample 19      1.00212       %
regulator_dc_mismatch           ff_cold sample 20      0.502095      %
regulator_dc_mismatch           ss_cold_bcs sample 1   0.400871      %
regulator_dc_mismatch           ss_cold_bcs sample 2   0.76921       %
regulator_dc_mismatch           ss_cold_bcs sample 3   0.830767      %
regulator_dc_mismatch           ss_cold_bcs sample 4   0.530906      %
regulator_dc_mismatch           ss_cold_bcs sample 5   0.794494      %
regulator_dc_mismatch           ss_cold_bcs sample 6   0.786515      %
regulator_dc_mismatch           ss_cold_bcs sample 7   0.845926      %
regulator_dc_mismatch           ss_cold_bcs sample 8   0.973857      %
regulator_dc_mismatch           ss_cold_bcs sample 9   0.838204      %
regulator_dc_mismatch           ss_cold_bcs sample 10  0.422973      %
regulator_dc_mismatch           ss_cold_bcs sample 11  0.4671        %
regulator_dc_mismatch           ss_cold_bcs sample 12  1.14867       %
regulator_dc_mismatch           ss_cold_bcs sample 13  1.09908       %
regulator_dc_mismatch           ss_cold_bcs sample 14  1.27122       %
regulator_dc_mismatch           ss_cold_bcs sample 15  0.528515      %
regulator_dc_mismatch           ss_cold_bcs sample 16  0.569406      %
regulator_dc_mismatch           ss_cold_bcs sample 17  1.06105       %
regulator_dc_mismatch           ss_cold_bcs sample 18  0.506171      %
regulator_dc_mismatch           ss_cold_bcs sample 19  1.00271       %
regulator_dc_mismatch           ss_cold_bcs sample 20  0.494355      %
regulator_dc_mismatch           ff_hot_wcs sample 1    0.399244      %
regulator_dc_mismatch           ff_hot_wcs sample 2    0.842239      %
regulator_dc_mismatch           ff_hot_wcs sample 3    0.87349       %
regulator_dc_mismatch           ff_hot_wcs sample 4    0.712076      %
regulator_dc_mismatch           ff_hot_wcs sample 5    0.466746      %
regulator_dc_mismatch           ff_hot_wcs sample 6    0.419991      %
regulator_dc_mismatch           ff_hot_wcs sample 7    0.472967      %
regulator_dc_mismatch           ff_hot_wcs sample 8    0.656192      %
regulator_dc_mismatch           ff_hot_wcs sample 9    0.388004      %
regulator_dc_mismatch           ff_hot_wcs sample 10   0.474685      %
regulator_dc_mismatch           ff_hot_wcs sample 11   0.429509      %
regulator_dc_mismatch           ff_hot_wcs sample 12   0.825786      %
regulator_dc_mismatch           ff_hot_wcs sample 13   0.764459      %
regulator_dc_mismatch           ff_hot_wcs sample 14   0.809087      %
regulator_dc_mismatch           ff_hot_wcs sample 15   0.371043      %
regulator_dc_mismatch           ff_hot_wcs sample 16   0.608146      %
regulator_dc_mismatch           ff_hot_wcs sample 17   0.601647      %
regulator_dc_mismatch           ff_hot_wcs sample 18   0.638123      %
regulator_dc_mismatch           ff_hot_wcs sample 19   0.611949      %
regulator_dc_mismatch           ff_hot_wcs sample 20   0.453152      %
regulator_dc_mismatch           sf_cold sample 1       0.333183      %
regulator_dc_mismatch           sf_cold sample 2       0.697889      %
regulator_dc_mismatch           sf_cold sample 3       0.762602      %
regulator_dc_mismatch           sf_cold sample 4       0.457432      %
regulator_dc_mismatch           sf_cold sample 5       0.638012      %
regulator_dc_mismatch           sf_cold sample 6       0.630078      %
regulator_dc_mismatch           sf_cold sample 7       0.690669      %
regulator_dc_mismatch           sf_cold sample 8       0.817346      %
regulator_dc_mismatch           sf_cold sample 9       0.683966      %
regulator_dc_mismatch           sf_cold sample 10      0.346027      %
regulator_dc_mismatch           sf_cold sample 11      0.366407      %
regulator_dc_mismatch           sf_cold sample 12      0.991172      %
regulator_dc_mismatch           sf_cold sample 13      0.943889      %
regulator_dc_mismatch           sf_cold sample 14      1.1208        %
regulator_dc_mismatch           sf_cold sample 15      0.373354      %
regulator_dc_mismatch           sf_cold sample 16      0.443372      %
regulator_dc_mismatch           sf_cold sample 17      0.904111      %
regulator_dc_mismatch           sf_cold sample 18      0.430702      %
regulator_dc_mismatch           sf_cold sample 19      0.848448      %
regulator_dc_mismatch           sf_cold sample 20      0.33527       %
regulator_dc_mismatch           fs_hot sample 1        0.275531      %
regulator_dc_mismatch           fs_hot sample 2        0.652225      %
regulator_dc_mismatch           fs_hot sample 3        0.717908      %
regulator_dc_mismatch           fs_hot sample 4        0.454785      %
regulator_dc_mismatch           fs_hot sample 5        0.693984      %
regulator_dc_mismatch           fs_hot sample 6        0.656538      %
regulator_dc_mismatch           fs_hot sample 7        0.734035      %
regulator_dc_mismatch           fs_hot sample 8        0.857576      %
regulator_dc_mismatch           fs_hot sample 9        0.714008      %
regulator_dc_mismatch           fs_hot sample 10       0.320863      %
regulator_dc_mismatch           fs_hot sample 11       0.361871      %
regulator_dc_mismatch           fs_hot sample 12       1.02663       %
regulator_dc_mismatch           fs_hot sample 13       0.991193      %
regulator_dc_mismatch           fs_hot sample 14       1.12288       %
regulator_dc_mismatch           fs_hot sample 15       0.394402      %
regulator_dc_mismatch           fs_hot sample 16       0.439979      %
regulator_dc_mismatch           fs_hot sample 17       0.9485        %
regulator_dc_mismatch           fs_hot sample 18       0.412251      %
regulator_dc_mismatch           fs_hot sample 19       0.874918      %
regulator_dc_mismatch           fs_hot sample 20       0.379322      %
==============================  =====================  ============  ======

Run ff_cold, CPU 25 s: decap_code0_pf 148.079, decap_code63_pf 451.655, decap_leak_code0_na 0, decap_leak_code63_na 0, gate_off_cards 187, gate_on_cards 187, idd_off_na 0.92883, idd_reg_ua 1.16021, mismatch_sample 0, vgate_code0_light_v 1.06383, vgate_code0_v 1.02206, vgate_code63_light_v 1.04992, vgate_code63_v 1.00655, vreg_code0_gate_off_v 0.44586, vreg_code0_light_v 0.445974, vreg_code0_v 0.445891, vreg_code63_gate_off_v 0.736351, vreg_code63_light_v 0.736514, vreg_code63_v 0.736377, vreg_err_pct 0.220938, vreg_gate_shift_pct 0.00695237.

Run ff_cold_sample_1, CPU 14 s: decap_code0_pf 147.099, decap_code63_pf 451.897, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.24554, mismatch_sample 1, vgate_code0_light_v 1.06406, vgate_code0_v 1.02209, vgate_code63_light_v 1.05001, vgate_code63_v 1.00643, vreg_code0_light_v 0.444572, vreg_code0_v 0.444487, vreg_code63_light_v 0.737667, vreg_code63_v 0.737526, vreg_err_pct 0.381689.

Run ff_cold_sample_10, CPU 13 s: decap_code0_pf 147.066, decap_code63_pf 451.681, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.17336, mismatch_sample 1, vgate_code0_light_v 1.06398, vgate_code0_v 1.02206, vgate_code63_light_v 1.05, vgate_code63_v 1.00649, vreg_code0_light_v 0.444394, vreg_code0_v 0.44431, vreg_code63_light_v 0.735744, vreg_code63_v 0.735606, vreg_err_pct 0.421433.

Run ff_cold_sample_11, CPU 17 s: decap_code0_pf 147.069, decap_code63_pf 452.45, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.1856, mismatch_sample 1, vgate_code0_light_v 1.06465, vgate_code0_v 1.02273, vgate_code63_light_v 1.05057, vgate_code63_v 1.00704, vreg_code0_light_v 0.444337, vreg_code0_v 0.444253, vreg_code63_light_v 0.738368, vreg_code63_v 0.738229, vreg_err_pct 0.47322.

Run ff_cold_sample_12, CPU 13 s: decap_code0_pf 148.605, decap_code63_pf 453.468, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.16016, mismatch_sample 1, vgate_code0_light_v 1.06379, vgate_code0_v 1.02187, vgate_code63_light_v 1.04966, vgate_code63_v 1.00611, vreg_code0_light_v 0.446699, vreg_code0_v 0.446616, vreg_code63_light_v 0.743373, vreg_code63_v 0.743235, vreg_err_pct 1.1543.

Run ff_cold_sample_13, CPU 17 s: decap_code0_pf 148.433, decap_code63_pf 453.243, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.13904, mismatch_sample 1, vgate_code0_light_v 1.06397, vgate_code0_v 1.02203, vgate_code63_light_v 1.04985, vgate_code63_v 1.00627, vreg_code0_light_v 0.446561, vreg_code0_v 0.446478, vreg_code63_light_v 0.742936, vreg_code63_v 0.742799, vreg_err_pct 1.09491.

Run ff_cold_sample_14, CPU 12 s: decap_code0_pf 149.133, decap_code63_pf 453.739, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.1659, mismatch_sample 1, vgate_code0_light_v 1.06425, vgate_code0_v 1.02223, vgate_code63_light_v 1.05013, vgate_code63_v 1.00648, vreg_code0_light_v 0.447387, vreg_code0_v 0.447303, vreg_code63_light_v 0.74416, vreg_code63_v 0.744021, vreg_err_pct 1.26138.

Run ff_cold_sample_15, CPU 16 s: decap_code0_pf 147.544, decap_code63_pf 452.422, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.12864, mismatch_sample 1, vgate_code0_light_v 1.06445, vgate_code0_v 1.02251, vgate_code63_light_v 1.0504, vgate_code63_v 1.00685, vreg_code0_light_v 0.445104, vreg_code0_v 0.445021, vreg_code63_light_v 0.738808, vreg_code63_v 0.738671, vreg_err_pct 0.533156.

Run ff_cold_sample_16, CPU 19 s: decap_code0_pf 146.85, decap_code63_pf 452.652, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.17632, mismatch_sample 1, vgate_code0_light_v 1.06475, vgate_code0_v 1.0228, vgate_code63_light_v 1.05062, vgate_code63_v 1.00705, vreg_code0_light_v 0.444061, vreg_code0_v 0.443978, vreg_code63_light_v 0.739199, vreg_code63_v 0.73906, vreg_err_pct 0.586381.

Run ff_cold_sample_17, CPU 15 s: decap_code0_pf 149, decap_code63_pf 453.003, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.05852, mismatch_sample 1, vgate_code0_light_v 1.06375, vgate_code0_v 1.02186, vgate_code63_light_v 1.04969, vgate_code63_v 1.00618, vreg_code0_light_v 0.447374, vreg_code0_v 0.447293, vreg_code63_light_v 0.742609, vreg_code63_v 0.742475, vreg_err_pct 1.05038.

Run ff_cold_sample_18, CPU 14 s: decap_code0_pf 146.684, decap_code63_pf 451.94, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.09835, mismatch_sample 1, vgate_code0_light_v 1.06467, vgate_code0_v 1.02273, vgate_code63_light_v 1.05057, vgate_code63_v 1.00701, vreg_code0_light_v 0.44404, vreg_code0_v 0.443958, vreg_code63_light_v 0.738191, vreg_code63_v 0.738055, vreg_err_pct 0.500282.

Run ff_cold_sample_19, CPU 16 s: decap_code0_pf 148.808, decap_code63_pf 453.402, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.17808, mismatch_sample 1, vgate_code0_light_v 1.0634, vgate_code0_v 1.02149, vgate_code63_light_v 1.04932, vgate_code63_v 1.0058, vreg_code0_light_v 0.446884, vreg_code0_v 0.446801, vreg_code63_light_v 0.742254, vreg_code63_v 0.742116, vreg_err_pct 1.00212.

Run ff_cold_sample_2, CPU 17 s: decap_code0_pf 145.927, decap_code63_pf 451.274, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.11604, mismatch_sample 1, vgate_code0_light_v 1.06485, vgate_code0_v 1.02295, vgate_code63_light_v 1.05076, vgate_code63_v 1.00725, vreg_code0_light_v 0.442892, vreg_code0_v 0.442809, vreg_code63_light_v 0.736128, vreg_code63_v 0.735991, vreg_err_pct 0.757741.

Run ff_cold_sample_20, CPU 13 s: decap_code0_pf 147.191, decap_code63_pf 452.05, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.17517, mismatch_sample 1, vgate_code0_light_v 1.06469, vgate_code0_v 1.02275, vgate_code63_light_v 1.05063, vgate_code63_v 1.00708, vreg_code0_light_v 0.444791, vreg_code0_v 0.444707, vreg_code63_light_v 0.73858, vreg_code63_v 0.73844, vreg_err_pct 0.502095.

Run ff_cold_sample_3, CPU 16 s: decap_code0_pf 145.858, decap_code63_pf 450.87, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.13898, mismatch_sample 1, vgate_code0_light_v 1.06437, vgate_code0_v 1.02243, vgate_code63_light_v 1.05038, vgate_code63_v 1.00685, vreg_code0_light_v 0.44262, vreg_code0_v 0.442537, vreg_code63_light_v 0.733383, vreg_code63_v 0.733246, vreg_err_pct 0.818698.

Run ff_cold_sample_4, CPU 19 s: decap_code0_pf 146.69, decap_code63_pf 451.647, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.07829, mismatch_sample 1, vgate_code0_light_v 1.06468, vgate_code0_v 1.02272, vgate_code63_light_v 1.05063, vgate_code63_v 1.00706, vreg_code0_light_v 0.443971, vreg_code0_v 0.44389, vreg_code63_light_v 0.736938, vreg_code63_v 0.736803, vreg_err_pct 0.515566.

Run ff_cold_sample_5, CPU 20 s: decap_code0_pf 148.915, decap_code63_pf 452.839, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.19469, mismatch_sample 1, vgate_code0_light_v 1.06383, vgate_code0_v 1.02187, vgate_code63_light_v 1.04983, vgate_code63_v 1.00625, vreg_code0_light_v 0.447118, vreg_code0_v 0.447034, vreg_code63_light_v 0.740806, vreg_code63_v 0.740667, vreg_err_pct 0.805006.

Run ff_cold_sample_6, CPU 13 s: decap_code0_pf 148.411, decap_code63_pf 452.36, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.12545, mismatch_sample 1, vgate_code0_light_v 1.06454, vgate_code0_v 1.02261, vgate_code63_light_v 1.05051, vgate_code63_v 1.00696, vreg_code0_light_v 0.446639, vreg_code0_v 0.446556, vreg_code63_light_v 0.740732, vreg_code63_v 0.740595, vreg_err_pct 0.794911.

Run ff_cold_sample_7, CPU 13 s: decap_code0_pf 148.164, decap_code63_pf 453.162, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.09166, mismatch_sample 1, vgate_code0_light_v 1.0642, vgate_code0_v 1.02222, vgate_code63_light_v 1.05011, vgate_code63_v 1.00652, vreg_code0_light_v 0.445941, vreg_code0_v 0.445859, vreg_code63_light_v 0.741072, vreg_code63_v 0.740937, vreg_err_pct 0.84126.

Run ff_cold_sample_8, CPU 12 s: decap_code0_pf 148.486, decap_code63_pf 452.868, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.21163, mismatch_sample 1, vgate_code0_light_v 1.06412, vgate_code0_v 1.02215, vgate_code63_light_v 1.05004, vgate_code63_v 1.00644, vreg_code0_light_v 0.446693, vreg_code0_v 0.446608, vreg_code63_light_v 0.742133, vreg_code63_v 0.741993, vreg_err_pct 0.985595.

Run ff_cold_sample_9, CPU 15 s: decap_code0_pf 147.512, decap_code63_pf 452.498, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.22508, mismatch_sample 1, vgate_code0_light_v 1.06435, vgate_code0_v 1.02241, vgate_code63_light_v 1.05022, vgate_code63_v 1.00665, vreg_code0_light_v 0.445318, vreg_code0_v 0.445233, vreg_code63_light_v 0.741086, vreg_code63_v 0.740946, vreg_err_pct 0.843174.

Run ff_hot_lv, CPU 17 s: decap_code0_pf 278.42, decap_code63_pf 448.7, decap_leak_code0_na 0, decap_leak_code63_na 0, gate_off_cards 187, gate_on_cards 187, idd_off_na 6.62035, idd_reg_ua 1.56973, mismatch_sample 0, vgate_code0_light_v 0.91329, vgate_code0_v 0.863344, vgate_code63_light_v 0.893514, vgate_code63_v 0.8413, vreg_code0_gate_off_v 0.445284, vreg_code0_light_v 0.445789, vreg_code0_v 0.445347, vreg_code63_gate_off_v 0.735278, vreg_code63_light_v 0.735853, vreg_code63_v 0.735341, vreg_err_pct 0.189024, vreg_gate_shift_pct 0.0141463.

Run ff_hot_lv_sample_1, CPU 9 s: decap_code0_pf 276.936, decap_code63_pf 448.946, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.65376, mismatch_sample 1, vgate_code0_light_v 0.913576, vgate_code0_v 0.863378, vgate_code63_light_v 0.893622, vgate_code63_v 0.841126, vreg_code0_light_v 0.44469, vreg_code0_v 0.444216, vreg_code63_light_v 0.73747, vreg_code63_v 0.736939, vreg_err_pct 0.442447.

Run ff_hot_lv_sample_10, CPU 16 s: decap_code0_pf 276.584, decap_code63_pf 448.799, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.57811, mismatch_sample 1, vgate_code0_light_v 0.913538, vgate_code0_v 0.863414, vgate_code63_light_v 0.893674, vgate_code63_v 0.841273, vreg_code0_light_v 0.444277, vreg_code0_v 0.443819, vreg_code63_light_v 0.735181, vreg_code63_v 0.734656, vreg_err_pct 0.531311.

Run ff_hot_lv_sample_11, CPU 13 s: decap_code0_pf 276.918, decap_code63_pf 449.457, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.59706, mismatch_sample 1, vgate_code0_light_v 0.914249, vgate_code0_v 0.864109, vgate_code63_light_v 0.894237, vgate_code63_v 0.841806, vreg_code0_light_v 0.444468, vreg_code0_v 0.444017, vreg_code63_light_v 0.738213, vreg_code63_v 0.737705, vreg_err_pct 0.487014.

Run ff_hot_lv_sample_12, CPU 13 s: decap_code0_pf 279.62, decap_code63_pf 450.094, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.56973, mismatch_sample 1, vgate_code0_light_v 0.913296, vgate_code0_v 0.863167, vgate_code63_light_v 0.893215, vgate_code63_v 0.840771, vreg_code0_light_v 0.44669, vreg_code0_v 0.446261, vreg_code63_light_v 0.743008, vreg_code63_v 0.742514, vreg_err_pct 1.10467.

Run ff_hot_lv_sample_13, CPU 14 s: decap_code0_pf 279.252, decap_code63_pf 449.888, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.53602, mismatch_sample 1, vgate_code0_light_v 0.913456, vgate_code0_v 0.863293, vgate_code63_light_v 0.893384, vgate_code63_v 0.840904, vreg_code0_light_v 0.446513, vreg_code0_v 0.446081, vreg_code63_light_v 0.742506, vreg_code63_v 0.742002, vreg_err_pct 1.03636.

Run ff_hot_lv_sample_14, CPU 13 s: decap_code0_pf 279.95, decap_code63_pf 450.162, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.57204, mismatch_sample 1, vgate_code0_light_v 0.913776, vgate_code0_v 0.863522, vgate_code63_light_v 0.893715, vgate_code63_v 0.84114, vreg_code0_light_v 0.446933, vreg_code0_v 0.446474, vreg_code63_light_v 0.743033, vreg_code63_v 0.742495, vreg_err_pct 1.10802.

Run ff_hot_lv_sample_15, CPU 13 s: decap_code0_pf 277.317, decap_code63_pf 449.271, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.52686, mismatch_sample 1, vgate_code0_light_v 0.91401, vgate_code0_v 0.863853, vgate_code63_light_v 0.89404, vgate_code63_v 0.84159, vreg_code0_light_v 0.444832, vreg_code0_v 0.444391, vreg_code63_light_v 0.738001, vreg_code63_v 0.737488, vreg_err_pct 0.423306.

Run ff_hot_lv_sample_16, CPU 12 s: decap_code0_pf 275.984, decap_code63_pf 449.476, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.5879, mismatch_sample 1, vgate_code0_light_v 0.91437, vgate_code0_v 0.864201, vgate_code63_light_v 0.894289, vgate_code63_v 0.84182, vreg_code0_light_v 0.44381, vreg_code0_v 0.443348, vreg_code63_light_v 0.7384, vreg_code63_v 0.737872, vreg_err_pct 0.637012.

Run ff_hot_lv_sample_17, CPU 12 s: decap_code0_pf 279.833, decap_code63_pf 449.563, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.44907, mismatch_sample 1, vgate_code0_light_v 0.913259, vgate_code0_v 0.863172, vgate_code63_light_v 0.893277, vgate_code63_v 0.840889, vreg_code0_light_v 0.446981, vreg_code0_v 0.446566, vreg_code63_light_v 0.741632, vreg_code63_v 0.741124, vreg_err_pct 0.917473.

Run ff_hot_lv_sample_18, CPU 9 s: decap_code0_pf 275.54, decap_code63_pf 448.806, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.49984, mismatch_sample 1, vgate_code0_light_v 0.914252, vgate_code0_v 0.864084, vgate_code63_light_v 0.894222, vgate_code63_v 0.841757, vreg_code0_light_v 0.443662, vreg_code0_v 0.443226, vreg_code63_light_v 0.737213, vreg_code63_v 0.736696, vreg_err_pct 0.664278.

Run ff_hot_lv_sample_19, CPU 9 s: decap_code0_pf 279.68, decap_code63_pf 450.026, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.58177, mismatch_sample 1, vgate_code0_light_v 0.912935, vgate_code0_v 0.862817, vgate_code63_light_v 0.892929, vgate_code63_v 0.840511, vreg_code0_light_v 0.446649, vreg_code0_v 0.446205, vreg_code63_light_v 0.741504, vreg_code63_v 0.74099, vreg_err_pct 0.900056.

Run ff_hot_lv_sample_2, CPU 13 s: decap_code0_pf 274.38, decap_code63_pf 448.371, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.52466, mismatch_sample 1, vgate_code0_light_v 0.914437, vgate_code0_v 0.864328, vgate_code63_light_v 0.89442, vgate_code63_v 0.842022, vreg_code0_light_v 0.442781, vreg_code0_v 0.442339, vreg_code63_light_v 0.735585, vreg_code63_v 0.735071, vreg_err_pct 0.863194.

Run ff_hot_lv_sample_20, CPU 14 s: decap_code0_pf 276.631, decap_code63_pf 448.916, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.581, mismatch_sample 1, vgate_code0_light_v 0.914321, vgate_code0_v 0.864152, vgate_code63_light_v 0.894337, vgate_code63_v 0.841882, vreg_code0_light_v 0.444536, vreg_code0_v 0.444063, vreg_code63_light_v 0.73777, vreg_code63_v 0.737225, vreg_err_pct 0.476652.

Run ff_hot_lv_sample_3, CPU 11 s: decap_code0_pf 274.35, decap_code63_pf 448.204, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.54399, mismatch_sample 1, vgate_code0_light_v 0.914092, vgate_code0_v 0.863911, vgate_code63_light_v 0.894202, vgate_code63_v 0.841763, vreg_code0_light_v 0.442609, vreg_code0_v 0.442163, vreg_code63_light_v 0.733003, vreg_code63_v 0.732491, vreg_err_pct 0.902498.

Run ff_hot_lv_sample_4, CPU 10 s: decap_code0_pf 275.354, decap_code63_pf 448.549, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.48134, mismatch_sample 1, vgate_code0_light_v 0.914319, vgate_code0_v 0.864127, vgate_code63_light_v 0.894355, vgate_code63_v 0.841879, vreg_code0_light_v 0.443433, vreg_code0_v 0.443006, vreg_code63_light_v 0.735707, vreg_code63_v 0.735195, vreg_err_pct 0.713544.

Run ff_hot_lv_sample_5, CPU 11 s: decap_code0_pf 280.134, decap_code63_pf 449.629, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.60573, mismatch_sample 1, vgate_code0_light_v 0.913336, vgate_code0_v 0.863151, vgate_code63_light_v 0.893434, vgate_code63_v 0.840952, vreg_code0_light_v 0.447106, vreg_code0_v 0.446649, vreg_code63_light_v 0.740413, vreg_code63_v 0.739893, vreg_err_pct 0.751585.

Run ff_hot_lv_sample_6, CPU 10 s: decap_code0_pf 279.044, decap_code63_pf 449.117, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.53088, mismatch_sample 1, vgate_code0_light_v 0.914085, vgate_code0_v 0.863937, vgate_code63_light_v 0.894142, vgate_code63_v 0.841701, vreg_code0_light_v 0.446475, vreg_code0_v 0.446034, vreg_code63_light_v 0.740103, vreg_code63_v 0.739594, vreg_err_pct 0.709371.

Run ff_hot_lv_sample_7, CPU 13 s: decap_code0_pf 278.632, decap_code63_pf 449.894, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.48204, mismatch_sample 1, vgate_code0_light_v 0.913787, vgate_code0_v 0.863577, vgate_code63_light_v 0.893765, vgate_code63_v 0.841256, vreg_code0_light_v 0.445782, vreg_code0_v 0.445355, vreg_code63_light_v 0.740466, vreg_code63_v 0.739961, vreg_err_pct 0.758686.

Run ff_hot_lv_sample_8, CPU 11 s: decap_code0_pf 279.399, decap_code63_pf 449.581, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.62782, mismatch_sample 1, vgate_code0_light_v 0.913607, vgate_code0_v 0.863406, vgate_code63_light_v 0.893593, vgate_code63_v 0.841078, vreg_code0_light_v 0.44671, vreg_code0_v 0.446254, vreg_code63_light_v 0.741785, vreg_code63_v 0.741269, vreg_err_pct 0.938185.

Run ff_hot_lv_sample_9, CPU 8 s: decap_code0_pf 277.061, decap_code63_pf 449.144, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.64274, mismatch_sample 1, vgate_code0_light_v 0.91392, vgate_code0_v 0.863766, vgate_code63_light_v 0.893846, vgate_code63_v 0.841384, vreg_code0_light_v 0.44494, vreg_code0_v 0.444453, vreg_code63_light_v 0.740055, vreg_code63_v 0.739495, vreg_err_pct 0.70277.

Run ff_hot_wcs, CPU 22 s: decap_code0_pf 278.656, decap_code63_pf 448.217, decap_leak_code0_na 0, decap_leak_code63_na 0, gate_off_cards 187, gate_on_cards 187, idd_off_na 7.84736, idd_reg_ua 1.0649, mismatch_sample 0, vgate_code0_light_v 1.17281, vgate_code0_v 1.10613, vgate_code63_light_v 1.15361, vgate_code63_v 1.08539, vreg_code0_gate_off_v 0.445428, vreg_code0_light_v 0.446241, vreg_code0_v 0.44553, vreg_code63_gate_off_v 0.73278, vreg_code63_light_v 0.733622, vreg_code63_v 0.732869, vreg_err_pct 0.275072, vreg_gate_shift_pct 0.0228941.

Run ff_hot_wcs_sample_1, CPU 8 s: decap_code0_pf 277.185, decap_code63_pf 448.476, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.12399, mismatch_sample 1, vgate_code0_light_v 1.17309, vgate_code0_v 1.10612, vgate_code63_light_v 1.15371, vgate_code63_v 1.08517, vreg_code0_light_v 0.445158, vreg_code0_v 0.444409, vreg_code63_light_v 0.735287, vreg_code63_v 0.734518, vreg_err_pct 0.399244.

Run ff_hot_wcs_sample_10, CPU 10 s: decap_code0_pf 276.911, decap_code63_pf 448.344, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.07449, mismatch_sample 1, vgate_code0_light_v 1.17305, vgate_code0_v 1.10616, vgate_code63_light_v 1.15375, vgate_code63_v 1.08532, vreg_code0_light_v 0.444805, vreg_code0_v 0.444072, vreg_code63_light_v 0.733102, vreg_code63_v 0.732333, vreg_err_pct 0.474685.

Run ff_hot_wcs_sample_11, CPU 8 s: decap_code0_pf 277.25, decap_code63_pf 449.008, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.08283, mismatch_sample 1, vgate_code0_light_v 1.17376, vgate_code0_v 1.10685, vgate_code63_light_v 1.15432, vgate_code63_v 1.08585, vreg_code0_light_v 0.444992, vreg_code0_v 0.444274, vreg_code63_light_v 0.736118, vreg_code63_v 0.735379, vreg_err_pct 0.429509.

Run ff_hot_wcs_sample_12, CPU 7 s: decap_code0_pf 280.011, decap_code63_pf 449.666, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.0626, mismatch_sample 1, vgate_code0_light_v 1.17281, vgate_code0_v 1.10592, vgate_code63_light_v 1.1533, vgate_code63_v 1.08483, vreg_code0_light_v 0.447249, vreg_code0_v 0.446565, vreg_code63_light_v 0.740959, vreg_code63_v 0.740241, vreg_err_pct 0.825786.

Run ff_hot_wcs_sample_13, CPU 9 s: decap_code0_pf 279.666, decap_code63_pf 449.466, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.04459, mismatch_sample 1, vgate_code0_light_v 1.17296, vgate_code0_v 1.10604, vgate_code63_light_v 1.15347, vgate_code63_v 1.08496, vreg_code0_light_v 0.447099, vreg_code0_v 0.446402, vreg_code63_light_v 0.740508, vreg_code63_v 0.739767, vreg_err_pct 0.764459.

Run ff_hot_wcs_sample_14, CPU 7 s: decap_code0_pf 280.188, decap_code63_pf 449.699, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.0705, mismatch_sample 1, vgate_code0_light_v 1.1733, vgate_code0_v 1.10626, vgate_code63_light_v 1.15381, vgate_code63_v 1.08519, vreg_code0_light_v 0.447402, vreg_code0_v 0.446659, vreg_code63_light_v 0.740836, vreg_code63_v 0.740037, vreg_err_pct 0.809087.

Run ff_hot_wcs_sample_15, CPU 8 s: decap_code0_pf 277.502, decap_code63_pf 448.784, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.04013, mismatch_sample 1, vgate_code0_light_v 1.17353, vgate_code0_v 1.10661, vgate_code63_light_v 1.15413, vgate_code63_v 1.08565, vreg_code0_light_v 0.445249, vreg_code0_v 0.444534, vreg_code63_light_v 0.735728, vreg_code63_v 0.734969, vreg_err_pct 0.371043.

Run ff_hot_wcs_sample_16, CPU 5 s: decap_code0_pf 276.151, decap_code63_pf 448.987, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.07377, mismatch_sample 1, vgate_code0_light_v 1.17389, vgate_code0_v 1.10695, vgate_code63_light_v 1.15438, vgate_code63_v 1.08588, vreg_code0_light_v 0.444217, vreg_code0_v 0.443477, vreg_code63_light_v 0.736114, vreg_code63_v 0.735339, vreg_err_pct 0.608146.

Run ff_hot_wcs_sample_17, CPU 6 s: decap_code0_pf 280, decap_code63_pf 449.074, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.986324, mismatch_sample 1, vgate_code0_light_v 1.17278, vgate_code0_v 1.10594, vgate_code63_light_v 1.15338, vgate_code63_v 1.08497, vreg_code0_light_v 0.447383, vreg_code0_v 0.446696, vreg_code63_light_v 0.739311, vreg_code63_v 0.738544, vreg_err_pct 0.601647.

Run ff_hot_wcs_sample_18, CPU 8 s: decap_code0_pf 275.691, decap_code63_pf 448.309, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.01514, mismatch_sample 1, vgate_code0_light_v 1.17377, vgate_code0_v 1.10684, vgate_code63_light_v 1.15432, vgate_code63_v 1.08582, vreg_code0_light_v 0.444056, vreg_code0_v 0.443343, vreg_code63_light_v 0.734908, vreg_code63_v 0.734135, vreg_err_pct 0.638123.

Run ff_hot_wcs_sample_19, CPU 7 s: decap_code0_pf 280, decap_code63_pf 449.578, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.07692, mismatch_sample 1, vgate_code0_light_v 1.17245, vgate_code0_v 1.10557, vgate_code63_light_v 1.15302, vgate_code63_v 1.08457, vreg_code0_light_v 0.447165, vreg_code0_v 0.446454, vreg_code63_light_v 0.739387, vreg_code63_v 0.738632, vreg_err_pct 0.611949.

Run ff_hot_wcs_sample_2, CPU 7 s: decap_code0_pf 274.501, decap_code63_pf 447.863, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.03216, mismatch_sample 1, vgate_code0_light_v 1.17396, vgate_code0_v 1.10709, vgate_code63_light_v 1.15451, vgate_code63_v 1.08609, vreg_code0_light_v 0.443149, vreg_code0_v 0.442432, vreg_code63_light_v 0.733236, vreg_code63_v 0.732476, vreg_err_pct 0.842239.

Run ff_hot_wcs_sample_20, CPU 8 s: decap_code0_pf 276.767, decap_code63_pf 448.417, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.07728, mismatch_sample 1, vgate_code0_light_v 1.17385, vgate_code0_v 1.10691, vgate_code63_light_v 1.15443, vgate_code63_v 1.08594, vreg_code0_light_v 0.444932, vreg_code0_v 0.444168, vreg_code63_light_v 0.735454, vreg_code63_v 0.734647, vreg_err_pct 0.453152.

Run ff_hot_wcs_sample_3, CPU 11 s: decap_code0_pf 274.518, decap_code63_pf 447.705, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.05102, mismatch_sample 1, vgate_code0_light_v 1.17362, vgate_code0_v 1.10666, vgate_code63_light_v 1.15429, vgate_code63_v 1.0858, vreg_code0_light_v 0.443011, vreg_code0_v 0.442293, vreg_code63_light_v 0.730729, vreg_code63_v 0.729976, vreg_err_pct 0.87349.

Run ff_hot_wcs_sample_4, CPU 9 s: decap_code0_pf 275.363, decap_code63_pf 448.013, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.00231, mismatch_sample 1, vgate_code0_light_v 1.17385, vgate_code0_v 1.10689, vgate_code63_light_v 1.15445, vgate_code63_v 1.08594, vreg_code0_light_v 0.443716, vreg_code0_v 0.443013, vreg_code63_light_v 0.733225, vreg_code63_v 0.732455, vreg_err_pct 0.712076.

Run ff_hot_wcs_sample_5, CPU 6 s: decap_code0_pf 280.467, decap_code63_pf 449.184, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.09223, mismatch_sample 1, vgate_code0_light_v 1.17285, vgate_code0_v 1.1059, vgate_code63_light_v 1.15352, vgate_code63_v 1.085, vreg_code0_light_v 0.447636, vreg_code0_v 0.446908, vreg_code63_light_v 0.73832, vreg_code63_v 0.737561, vreg_err_pct 0.466746.

Run ff_hot_wcs_sample_6, CPU 6 s: decap_code0_pf 279.354, decap_code63_pf 448.665, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.04295, mismatch_sample 1, vgate_code0_light_v 1.1736, vgate_code0_v 1.10669, vgate_code63_light_v 1.15423, vgate_code63_v 1.08576, vreg_code0_light_v 0.446988, vreg_code0_v 0.446276, vreg_code63_light_v 0.737976, vreg_code63_v 0.737227, vreg_err_pct 0.419991.

Run ff_hot_wcs_sample_7, CPU 6 s: decap_code0_pf 278.956, decap_code63_pf 449.447, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.00778, mismatch_sample 1, vgate_code0_light_v 1.1733, vgate_code0_v 1.10632, vgate_code63_light_v 1.15385, vgate_code63_v 1.0853, vreg_code0_light_v 0.4463, vreg_code0_v 0.445606, vreg_code63_light_v 0.738366, vreg_code63_v 0.737618, vreg_err_pct 0.472967.

Run ff_hot_wcs_sample_8, CPU 7 s: decap_code0_pf 279.752, decap_code63_pf 449.145, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.10104, mismatch_sample 1, vgate_code0_light_v 1.17312, vgate_code0_v 1.10615, vgate_code63_light_v 1.15368, vgate_code63_v 1.08513, vreg_code0_light_v 0.447251, vreg_code0_v 0.446529, vreg_code63_light_v 0.739712, vreg_code63_v 0.738967, vreg_err_pct 0.656192.

Run ff_hot_wcs_sample_9, CPU 8 s: decap_code0_pf 277.197, decap_code63_pf 448.651, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.11295, mismatch_sample 1, vgate_code0_light_v 1.17344, vgate_code0_v 1.10653, vgate_code63_light_v 1.15395, vgate_code63_v 1.08545, vreg_code0_light_v 0.445337, vreg_code0_v 0.444558, vreg_code63_light_v 0.737741, vreg_code63_v 0.736916, vreg_err_pct 0.388004.

Run fs_hot, CPU 27 s: decap_code0_pf 246.548, decap_code63_pf 435.822, decap_leak_code0_na 0, decap_leak_code63_na 0, gate_off_cards 187, gate_on_cards 187, idd_off_na 1.82509, idd_reg_ua 1.2647, mismatch_sample 0, vgate_code0_light_v 1.09189, vgate_code0_v 1.03194, vgate_code63_light_v 1.07256, vgate_code63_v 1.01095, vreg_code0_gate_off_v 0.446285, vreg_code0_light_v 0.446474, vreg_code0_v 0.446306, vreg_code63_gate_off_v 0.735294, vreg_code63_light_v 0.735575, vreg_code63_v 0.735318, vreg_err_pct 0.093229, vreg_gate_shift_pct 0.00470529.

Run fs_hot_sample_1, CPU 7 s: decap_code0_pf 244.802, decap_code63_pf 436.031, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.334, mismatch_sample 1, vgate_code0_light_v 1.0922, vgate_code0_v 1.03197, vgate_code63_light_v 1.07269, vgate_code63_v 1.01077, vreg_code0_light_v 0.445134, vreg_code0_v 0.444961, vreg_code63_light_v 0.736848, vreg_code63_v 0.736584, vreg_err_pct 0.275531.

Run fs_hot_sample_10, CPU 8 s: decap_code0_pf 244.683, decap_code63_pf 435.899, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.27337, mismatch_sample 1, vgate_code0_light_v 1.09214, vgate_code0_v 1.03199, vgate_code63_light_v 1.07272, vgate_code63_v 1.0109, vreg_code0_light_v 0.444929, vreg_code0_v 0.444758, vreg_code63_light_v 0.734884, vreg_code63_v 0.734624, vreg_err_pct 0.320863.

Run fs_hot_sample_11, CPU 8 s: decap_code0_pf 244.718, decap_code63_pf 436.535, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.28846, mismatch_sample 1, vgate_code0_light_v 1.09287, vgate_code0_v 1.03271, vgate_code63_light_v 1.0733, vgate_code63_v 1.01146, vreg_code0_light_v 0.444899, vreg_code0_v 0.444729, vreg_code63_light_v 0.737549, vreg_code63_v 0.737289, vreg_err_pct 0.361871.

Run fs_hot_sample_12, CPU 5 s: decap_code0_pf 247.497, decap_code63_pf 437.29, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.26526, mismatch_sample 1, vgate_code0_light_v 1.09191, vgate_code0_v 1.03176, vgate_code63_light_v 1.07228, vgate_code63_v 1.01043, vreg_code0_light_v 0.447196, vreg_code0_v 0.447028, vreg_code63_light_v 0.742435, vreg_code63_v 0.742176, vreg_err_pct 1.02663.

Run fs_hot_sample_13, CPU 10 s: decap_code0_pf 247.322, decap_code63_pf 437.128, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.24048, mismatch_sample 1, vgate_code0_light_v 1.09206, vgate_code0_v 1.03187, vgate_code63_light_v 1.07244, vgate_code63_v 1.01055, vreg_code0_light_v 0.447159, vreg_code0_v 0.446992, vreg_code63_light_v 0.742174, vreg_code63_v 0.741917, vreg_err_pct 0.991193.

Run fs_hot_sample_14, CPU 5 s: decap_code0_pf 248.363, decap_code63_pf 437.504, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.26833, mismatch_sample 1, vgate_code0_light_v 1.09236, vgate_code0_v 1.03207, vgate_code63_light_v 1.07275, vgate_code63_v 1.01074, vreg_code0_light_v 0.447832, vreg_code0_v 0.447662, vreg_code63_light_v 0.743142, vreg_code63_v 0.742881, vreg_err_pct 1.12288.

Run fs_hot_sample_15, CPU 6 s: decap_code0_pf 245.473, decap_code63_pf 436.446, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.23236, mismatch_sample 1, vgate_code0_light_v 1.09261, vgate_code0_v 1.03242, vgate_code63_light_v 1.07308, vgate_code63_v 1.01122, vreg_code0_light_v 0.445544, vreg_code0_v 0.445376, vreg_code63_light_v 0.737788, vreg_code63_v 0.73753, vreg_err_pct 0.394402.

Run fs_hot_sample_16, CPU 8 s: decap_code0_pf 244.095, decap_code63_pf 436.642, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.27756, mismatch_sample 1, vgate_code0_light_v 1.09297, vgate_code0_v 1.03277, vgate_code63_light_v 1.07333, vgate_code63_v 1.01145, vreg_code0_light_v 0.444466, vreg_code0_v 0.444295, vreg_code63_light_v 0.738123, vreg_code63_v 0.737861, vreg_err_pct 0.439979.

Run fs_hot_sample_17, CPU 5 s: decap_code0_pf 248.356, decap_code63_pf 436.91, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.16905, mismatch_sample 1, vgate_code0_light_v 1.09184, vgate_code0_v 1.03173, vgate_code63_light_v 1.0723, vgate_code63_v 1.0105, vreg_code0_light_v 0.447985, vreg_code0_v 0.447822, vreg_code63_light_v 0.74186, vreg_code63_v 0.741608, vreg_err_pct 0.9485.

Run fs_hot_sample_18, CPU 8 s: decap_code0_pf 243.911, decap_code63_pf 436.024, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.20957, mismatch_sample 1, vgate_code0_light_v 1.09284, vgate_code0_v 1.03264, vgate_code63_light_v 1.07325, vgate_code63_v 1.01137, vreg_code0_light_v 0.444517, vreg_code0_v 0.444351, vreg_code63_light_v 0.737241, vreg_code63_v 0.736984, vreg_err_pct 0.412251.

Run fs_hot_sample_19, CPU 9 s: decap_code0_pf 247.851, decap_code63_pf 437.271, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.27599, mismatch_sample 1, vgate_code0_light_v 1.09153, vgate_code0_v 1.03139, vgate_code63_light_v 1.07197, vgate_code63_v 1.01014, vreg_code0_light_v 0.447382, vreg_code0_v 0.447214, vreg_code63_light_v 0.74132, vreg_code63_v 0.74106, vreg_err_pct 0.874918.

Run fs_hot_sample_2, CPU 7 s: decap_code0_pf 242.54, decap_code63_pf 435.496, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.228, mismatch_sample 1, vgate_code0_light_v 1.09304, vgate_code0_v 1.0329, vgate_code63_light_v 1.07346, vgate_code63_v 1.01165, vreg_code0_light_v 0.443448, vreg_code0_v 0.44328, vreg_code63_light_v 0.735307, vreg_code63_v 0.735049, vreg_err_pct 0.652225.

Run fs_hot_sample_20, CPU 10 s: decap_code0_pf 244.92, decap_code63_pf 436.124, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.27687, mismatch_sample 1, vgate_code0_light_v 1.09291, vgate_code0_v 1.03271, vgate_code63_light_v 1.07337, vgate_code63_v 1.0115, vreg_code0_light_v 0.445304, vreg_code0_v 0.445132, vreg_code63_light_v 0.737678, vreg_code63_v 0.737415, vreg_err_pct 0.379322.

Run fs_hot_sample_3, CPU 5 s: decap_code0_pf 242.339, decap_code63_pf 435.225, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.24449, mismatch_sample 1, vgate_code0_light_v 1.0927, vgate_code0_v 1.03249, vgate_code63_light_v 1.07325, vgate_code63_v 1.01139, vreg_code0_light_v 0.443156, vreg_code0_v 0.442987, vreg_code63_light_v 0.732535, vreg_code63_v 0.732277, vreg_err_pct 0.717908.

Run fs_hot_sample_4, CPU 7 s: decap_code0_pf 243.765, decap_code63_pf 435.75, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.19216, mismatch_sample 1, vgate_code0_light_v 1.0929, vgate_code0_v 1.03268, vgate_code63_light_v 1.07338, vgate_code63_v 1.01148, vreg_code0_light_v 0.444326, vreg_code0_v 0.444161, vreg_code63_light_v 0.73579, vreg_code63_v 0.735535, vreg_err_pct 0.454785.

Run fs_hot_sample_5, CPU 7 s: decap_code0_pf 248.138, decap_code63_pf 436.81, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.29563, mismatch_sample 1, vgate_code0_light_v 1.09195, vgate_code0_v 1.03173, vgate_code63_light_v 1.07249, vgate_code63_v 1.01059, vreg_code0_light_v 0.447688, vreg_code0_v 0.447517, vreg_code63_light_v 0.73999, vreg_code63_v 0.739729, vreg_err_pct 0.693984.

Run fs_hot_sample_6, CPU 7 s: decap_code0_pf 247.1, decap_code63_pf 436.31, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.2351, mismatch_sample 1, vgate_code0_light_v 1.09269, vgate_code0_v 1.03252, vgate_code63_light_v 1.0732, vgate_code63_v 1.01134, vreg_code0_light_v 0.447086, vreg_code0_v 0.446917, vreg_code63_light_v 0.739715, vreg_code63_v 0.739456, vreg_err_pct 0.656538.

Run fs_hot_sample_7, CPU 6 s: decap_code0_pf 246.788, decap_code63_pf 437.117, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.19599, mismatch_sample 1, vgate_code0_light_v 1.09238, vgate_code0_v 1.03214, vgate_code63_light_v 1.07281, vgate_code63_v 1.01088, vreg_code0_light_v 0.446519, vreg_code0_v 0.446353, vreg_code63_light_v 0.740284, vreg_code63_v 0.740029, vreg_err_pct 0.734035.

Run fs_hot_sample_8, CPU 7 s: decap_code0_pf 247.287, decap_code63_pf 436.76, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.31114, mismatch_sample 1, vgate_code0_light_v 1.09223, vgate_code0_v 1.03199, vgate_code63_light_v 1.07266, vgate_code63_v 1.01073, vreg_code0_light_v 0.447186, vreg_code0_v 0.447015, vreg_code63_light_v 0.741192, vreg_code63_v 0.74093, vreg_err_pct 0.857576.

Run fs_hot_sample_9, CPU 8 s: decap_code0_pf 245.501, decap_code63_pf 436.441, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 1.32466, mismatch_sample 1, vgate_code0_light_v 1.09251, vgate_code0_v 1.03232, vgate_code63_light_v 1.07288, vgate_code63_v 1.01099, vreg_code0_light_v 0.445804, vreg_code0_v 0.445631, vreg_code63_light_v 0.740137, vreg_code63_v 0.739872, vreg_err_pct 0.714008.

Run sf_cold, CPU 30 s: decap_code0_pf 125.647, decap_code63_pf 403.673, decap_leak_code0_na 0, decap_leak_code63_na 0, gate_off_cards 187, gate_on_cards 187, idd_off_na 0.237264, idd_reg_ua 0.724575, mismatch_sample 0, vgate_code0_light_v 0.807438, vgate_code0_v 0.761208, vgate_code63_light_v 0.793636, vgate_code63_v 0.745163, vreg_code0_gate_off_v 0.446175, vreg_code0_light_v 0.446271, vreg_code0_v 0.446185, vreg_code63_gate_off_v 0.735148, vreg_code63_light_v 0.735292, vreg_code63_v 0.735146, vreg_err_pct 0.0547339, vreg_gate_shift_pct 0.00224122.

Run sf_cold_sample_1, CPU 12 s: decap_code0_pf 125.56, decap_code63_pf 404.09, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.781775, mismatch_sample 1, vgate_code0_light_v 0.807664, vgate_code0_v 0.761235, vgate_code63_light_v 0.793736, vgate_code63_v 0.745039, vreg_code0_light_v 0.444791, vreg_code0_v 0.444703, vreg_code63_light_v 0.736337, vreg_code63_v 0.736186, vreg_err_pct 0.333183.

Run sf_cold_sample_10, CPU 12 s: decap_code0_pf 125.641, decap_code63_pf 403.571, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.732931, mismatch_sample 1, vgate_code0_light_v 0.807576, vgate_code0_v 0.761203, vgate_code63_light_v 0.793709, vgate_code63_v 0.745087, vreg_code0_light_v 0.444732, vreg_code0_v 0.444646, vreg_code63_light_v 0.734616, vreg_code63_v 0.734468, vreg_err_pct 0.346027.

Run sf_cold_sample_11, CPU 10 s: decap_code0_pf 125.655, decap_code63_pf 404.801, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.741915, mismatch_sample 1, vgate_code0_light_v 0.808255, vgate_code0_v 0.761873, vgate_code63_light_v 0.794285, vgate_code63_v 0.74564, vreg_code0_light_v 0.444641, vreg_code0_v 0.444555, vreg_code63_light_v 0.737179, vreg_code63_v 0.737031, vreg_err_pct 0.366407.

Run sf_cold_sample_12, CPU 8 s: decap_code0_pf 125.691, decap_code63_pf 406.73, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.726531, mismatch_sample 1, vgate_code0_light_v 0.807391, vgate_code0_v 0.761014, vgate_code63_light_v 0.793373, vgate_code63_v 0.744706, vreg_code0_light_v 0.447006, vreg_code0_v 0.446921, vreg_code63_light_v 0.742174, vreg_code63_v 0.742027, vreg_err_pct 0.991172.

Run sf_cold_sample_13, CPU 8 s: decap_code0_pf 125.656, decap_code63_pf 406.468, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.710896, mismatch_sample 1, vgate_code0_light_v 0.80757, vgate_code0_v 0.761166, vgate_code63_light_v 0.793559, vgate_code63_v 0.744862, vreg_code0_light_v 0.446917, vreg_code0_v 0.446832, vreg_code63_light_v 0.741827, vreg_code63_v 0.74168, vreg_err_pct 0.943889.

Run sf_cold_sample_14, CPU 10 s: decap_code0_pf 125.752, decap_code63_pf 407.201, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.729424, mismatch_sample 1, vgate_code0_light_v 0.807846, vgate_code0_v 0.761366, vgate_code63_light_v 0.793841, vgate_code63_v 0.745062, vreg_code0_light_v 0.447789, vreg_code0_v 0.447704, vreg_code63_light_v 0.743127, vreg_code63_v 0.742978, vreg_err_pct 1.1208.

Run sf_cold_sample_15, CPU 9 s: decap_code0_pf 125.65, decap_code63_pf 404.875, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.702907, mismatch_sample 1, vgate_code0_light_v 0.808051, vgate_code0_v 0.761652, vgate_code63_light_v 0.794111, vgate_code63_v 0.745443, vreg_code0_light_v 0.445419, vreg_code0_v 0.445334, vreg_code63_light_v 0.737634, vreg_code63_v 0.737487, vreg_err_pct 0.373354.

Run sf_cold_sample_16, CPU 12 s: decap_code0_pf 125.637, decap_code63_pf 405.098, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.733576, mismatch_sample 1, vgate_code0_light_v 0.808354, vgate_code0_v 0.761948, vgate_code63_light_v 0.794335, vgate_code63_v 0.745655, vreg_code0_light_v 0.444298, vreg_code0_v 0.444212, vreg_code63_light_v 0.737904, vreg_code63_v 0.737755, vreg_err_pct 0.443372.

Run sf_cold_sample_17, CPU 6 s: decap_code0_pf 125.655, decap_code63_pf 406.213, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.656424, mismatch_sample 1, vgate_code0_light_v 0.807349, vgate_code0_v 0.761001, vgate_code63_light_v 0.793399, vgate_code63_v 0.744772, vreg_code0_light_v 0.44776, vreg_code0_v 0.447678, vreg_code63_light_v 0.741534, vreg_code63_v 0.741391, vreg_err_pct 0.904111.

Run sf_cold_sample_18, CPU 8 s: decap_code0_pf 125.515, decap_code63_pf 404.302, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.683262, mismatch_sample 1, vgate_code0_light_v 0.808272, vgate_code0_v 0.761866, vgate_code63_light_v 0.79429, vgate_code63_v 0.74561, vreg_code0_light_v 0.444352, vreg_code0_v 0.444268, vreg_code63_light_v 0.737019, vreg_code63_v 0.736873, vreg_err_pct 0.430702.

Run sf_cold_sample_19, CPU 9 s: decap_code0_pf 125.764, decap_code63_pf 406.477, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.735874, mismatch_sample 1, vgate_code0_light_v 0.806998, vgate_code0_v 0.760632, vgate_code63_light_v 0.793034, vgate_code63_v 0.74439, vreg_code0_light_v 0.447232, vreg_code0_v 0.447146, vreg_code63_light_v 0.741125, vreg_code63_v 0.740977, vreg_err_pct 0.848448.

Run sf_cold_sample_2, CPU 8 s: decap_code0_pf 125.431, decap_code63_pf 403.244, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.69459, mismatch_sample 1, vgate_code0_light_v 0.80845, vgate_code0_v 0.762092, vgate_code63_light_v 0.794476, vgate_code63_v 0.745857, vreg_code0_light_v 0.44316, vreg_code0_v 0.443076, vreg_code63_light_v 0.734885, vreg_code63_v 0.734739, vreg_err_pct 0.697889.

Run sf_cold_sample_20, CPU 12 s: decap_code0_pf 125.549, decap_code63_pf 404.458, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.734316, mismatch_sample 1, vgate_code0_light_v 0.808291, vgate_code0_v 0.761887, vgate_code63_light_v 0.794341, vgate_code63_v 0.745675, vreg_code0_light_v 0.445075, vreg_code0_v 0.444988, vreg_code63_light_v 0.737354, vreg_code63_v 0.737205, vreg_err_pct 0.33527.

Run sf_cold_sample_3, CPU 11 s: decap_code0_pf 125.515, decap_code63_pf 402.264, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.712185, mismatch_sample 1, vgate_code0_light_v 0.807976, vgate_code0_v 0.761569, vgate_code63_light_v 0.794093, vgate_code63_v 0.745456, vreg_code0_light_v 0.442873, vreg_code0_v 0.442787, vreg_code63_light_v 0.73212, vreg_code63_v 0.731973, vreg_err_pct 0.762602.

Run sf_cold_sample_4, CPU 10 s: decap_code0_pf 125.519, decap_code63_pf 403.749, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.67161, mismatch_sample 1, vgate_code0_light_v 0.808285, vgate_code0_v 0.761859, vgate_code63_light_v 0.794349, vgate_code63_v 0.745662, vreg_code0_light_v 0.444232, vreg_code0_v 0.444149, vreg_code63_light_v 0.735681, vreg_code63_v 0.735537, vreg_err_pct 0.457432.

Run sf_cold_sample_5, CPU 12 s: decap_code0_pf 125.72, decap_code63_pf 405.635, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.747819, mismatch_sample 1, vgate_code0_light_v 0.807435, vgate_code0_v 0.76101, vgate_code63_light_v 0.793542, vgate_code63_v 0.744846, vreg_code0_light_v 0.447407, vreg_code0_v 0.44732, vreg_code63_light_v 0.739579, vreg_code63_v 0.73943, vreg_err_pct 0.638012.

Run sf_cold_sample_6, CPU 11 s: decap_code0_pf 125.568, decap_code63_pf 405.196, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.702069, mismatch_sample 1, vgate_code0_light_v 0.808142, vgate_code0_v 0.761751, vgate_code63_light_v 0.794221, vgate_code63_v 0.745562, vreg_code0_light_v 0.446936, vreg_code0_v 0.446851, vreg_code63_light_v 0.73952, vreg_code63_v 0.739374, vreg_err_pct 0.630078.

Run sf_cold_sample_7, CPU 11 s: decap_code0_pf 125.734, decap_code63_pf 406.034, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.677684, mismatch_sample 1, vgate_code0_light_v 0.807797, vgate_code0_v 0.76136, vgate_code63_light_v 0.793822, vgate_code63_v 0.745108, vreg_code0_light_v 0.446294, vreg_code0_v 0.446211, vreg_code63_light_v 0.739966, vreg_code63_v 0.73982, vreg_err_pct 0.690669.

Run sf_cold_sample_8, CPU 14 s: decap_code0_pf 125.611, decap_code63_pf 405.921, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.756386, mismatch_sample 1, vgate_code0_light_v 0.807725, vgate_code0_v 0.761292, vgate_code63_light_v 0.793755, vgate_code63_v 0.745034, vreg_code0_light_v 0.446975, vreg_code0_v 0.446888, vreg_code63_light_v 0.740897, vreg_code63_v 0.740747, vreg_err_pct 0.817346.

Run sf_cold_sample_9, CPU 9 s: decap_code0_pf 125.517, decap_code63_pf 405.414, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.768663, mismatch_sample 1, vgate_code0_light_v 0.807947, vgate_code0_v 0.761548, vgate_code63_light_v 0.793932, vgate_code63_v 0.745249, vreg_code0_light_v 0.445639, vreg_code0_v 0.445552, vreg_code63_light_v 0.739916, vreg_code63_v 0.739766, vreg_err_pct 0.683966.

Run ss_cold_bcs, CPU 51 s: decap_code0_pf 124.066, decap_code63_pf 386.254, decap_leak_code0_na 0, decap_leak_code63_na 0, gate_off_cards 187, gate_on_cards 187, idd_off_na 0.0634926, idd_reg_ua 0.913176, mismatch_sample 0, vgate_code0_light_v 0.729495, vgate_code0_v 0.689315, vgate_code63_light_v 0.715517, vgate_code63_v 0.673038, vreg_code0_gate_off_v 0.445853, vreg_code0_light_v 0.445921, vreg_code0_v 0.445855, vreg_code63_gate_off_v 0.73634, vreg_code63_light_v 0.736454, vreg_code63_v 0.73634, vreg_err_pct 0.212866, vreg_gate_shift_pct 0.000448576.

Run ss_cold_bcs_sample_1, CPU 15 s: decap_code0_pf 124.045, decap_code63_pf 386.785, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.983004, mismatch_sample 1, vgate_code0_light_v 0.72972, vgate_code0_v 0.689352, vgate_code63_light_v 0.715616, vgate_code63_v 0.672923, vreg_code0_light_v 0.44447, vreg_code0_v 0.444401, vreg_code63_light_v 0.737524, vreg_code63_v 0.737405, vreg_err_pct 0.400871.

Run ss_cold_bcs_sample_10, CPU 11 s: decap_code0_pf 124.128, decap_code63_pf 386.054, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.921207, mismatch_sample 1, vgate_code0_light_v 0.729634, vgate_code0_v 0.689321, vgate_code63_light_v 0.715593, vgate_code63_v 0.672976, vreg_code0_light_v 0.44437, vreg_code0_v 0.444303, vreg_code63_light_v 0.735736, vreg_code63_v 0.73562, vreg_err_pct 0.422973.

Run ss_cold_bcs_sample_11, CPU 7 s: decap_code0_pf 124.145, decap_code63_pf 387.538, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.935511, mismatch_sample 1, vgate_code0_light_v 0.730312, vgate_code0_v 0.689994, vgate_code63_light_v 0.716168, vgate_code63_v 0.673531, vreg_code0_light_v 0.44429, vreg_code0_v 0.444223, vreg_code63_light_v 0.738323, vreg_code63_v 0.738207, vreg_err_pct 0.4671.

Run ss_cold_bcs_sample_12, CPU 8 s: decap_code0_pf 124.076, decap_code63_pf 389.925, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.915821, mismatch_sample 1, vgate_code0_light_v 0.729448, vgate_code0_v 0.689131, vgate_code63_light_v 0.715252, vgate_code63_v 0.672589, vreg_code0_light_v 0.446655, vreg_code0_v 0.446588, vreg_code63_light_v 0.743331, vreg_code63_v 0.743216, vreg_err_pct 1.14867.

Run ss_cold_bcs_sample_13, CPU 11 s: decap_code0_pf 124.048, decap_code63_pf 389.624, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.894496, mismatch_sample 1, vgate_code0_light_v 0.729627, vgate_code0_v 0.689283, vgate_code63_light_v 0.715438, vgate_code63_v 0.672744, vreg_code0_light_v 0.446559, vreg_code0_v 0.446494, vreg_code63_light_v 0.742967, vreg_code63_v 0.742853, vreg_err_pct 1.09908.

Run ss_cold_bcs_sample_14, CPU 12 s: decap_code0_pf 124.099, decap_code63_pf 390.449, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.915535, mismatch_sample 1, vgate_code0_light_v 0.729905, vgate_code0_v 0.689488, vgate_code63_light_v 0.715722, vgate_code63_v 0.672949, vreg_code0_light_v 0.447412, vreg_code0_v 0.447346, vreg_code63_light_v 0.744232, vreg_code63_v 0.744117, vreg_err_pct 1.27122.

Run ss_cold_bcs_sample_15, CPU 9 s: decap_code0_pf 124.107, decap_code63_pf 387.658, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.883735, mismatch_sample 1, vgate_code0_light_v 0.730109, vgate_code0_v 0.689771, vgate_code63_light_v 0.715993, vgate_code63_v 0.67333, vreg_code0_light_v 0.445065, vreg_code0_v 0.444999, vreg_code63_light_v 0.738774, vreg_code63_v 0.73866, vreg_err_pct 0.528515.

Run ss_cold_bcs_sample_16, CPU 13 s: decap_code0_pf 124.144, decap_code63_pf 387.911, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.926568, mismatch_sample 1, vgate_code0_light_v 0.730411, vgate_code0_v 0.690069, vgate_code63_light_v 0.716217, vgate_code63_v 0.673543, vreg_code0_light_v 0.443965, vreg_code0_v 0.443898, vreg_code63_light_v 0.739075, vreg_code63_v 0.738958, vreg_err_pct 0.569406.

Run ss_cold_bcs_sample_17, CPU 11 s: decap_code0_pf 124.005, decap_code63_pf 389.361, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.826684, mismatch_sample 1, vgate_code0_light_v 0.729405, vgate_code0_v 0.689116, vgate_code63_light_v 0.715279, vgate_code63_v 0.672654, vreg_code0_light_v 0.447401, vreg_code0_v 0.447338, vreg_code63_light_v 0.742688, vreg_code63_v 0.742577, vreg_err_pct 1.06105.

Run ss_cold_bcs_sample_18, CPU 12 s: decap_code0_pf 124.022, decap_code63_pf 387.031, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.863414, mismatch_sample 1, vgate_code0_light_v 0.730329, vgate_code0_v 0.689985, vgate_code63_light_v 0.716172, vgate_code63_v 0.673497, vreg_code0_light_v 0.443996, vreg_code0_v 0.443932, vreg_code63_light_v 0.738152, vreg_code63_v 0.738039, vreg_err_pct 0.506171.

Run ss_cold_bcs_sample_19, CPU 11 s: decap_code0_pf 124.138, decap_code63_pf 389.56, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.925131, mismatch_sample 1, vgate_code0_light_v 0.729055, vgate_code0_v 0.688749, vgate_code63_light_v 0.714914, vgate_code63_v 0.672274, vreg_code0_light_v 0.446868, vreg_code0_v 0.446801, vreg_code63_light_v 0.742259, vreg_code63_v 0.742143, vreg_err_pct 1.00271.

Run ss_cold_bcs_sample_2, CPU 16 s: decap_code0_pf 123.986, decap_code63_pf 385.799, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.877532, mismatch_sample 1, vgate_code0_light_v 0.730506, vgate_code0_v 0.690209, vgate_code63_light_v 0.716359, vgate_code63_v 0.673743, vreg_code0_light_v 0.442823, vreg_code0_v 0.442758, vreg_code63_light_v 0.736048, vreg_code63_v 0.735934, vreg_err_pct 0.76921.

Run ss_cold_bcs_sample_20, CPU 10 s: decap_code0_pf 124.025, decap_code63_pf 387.236, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.922557, mismatch_sample 1, vgate_code0_light_v 0.730348, vgate_code0_v 0.690008, vgate_code63_light_v 0.716223, vgate_code63_v 0.673565, vreg_code0_light_v 0.444739, vreg_code0_v 0.444672, vreg_code63_light_v 0.738523, vreg_code63_v 0.738407, vreg_err_pct 0.494355.

Run ss_cold_bcs_sample_3, CPU 12 s: decap_code0_pf 124.08, decap_code63_pf 384.547, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.895911, mismatch_sample 1, vgate_code0_light_v 0.730032, vgate_code0_v 0.689694, vgate_code63_light_v 0.715979, vgate_code63_v 0.673354, vreg_code0_light_v 0.442549, vreg_code0_v 0.442483, vreg_code63_light_v 0.733294, vreg_code63_v 0.73318, vreg_err_pct 0.830767.

Run ss_cold_bcs_sample_4, CPU 12 s: decap_code0_pf 124.027, decap_code63_pf 386.366, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.849078, mismatch_sample 1, vgate_code0_light_v 0.730343, vgate_code0_v 0.689981, vgate_code63_light_v 0.716232, vgate_code63_v 0.673553, vreg_code0_light_v 0.443885, vreg_code0_v 0.443821, vreg_code63_light_v 0.736826, vreg_code63_v 0.736715, vreg_err_pct 0.530906.

Run ss_cold_bcs_sample_5, CPU 12 s: decap_code0_pf 124.086, decap_code63_pf 388.599, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.940688, mismatch_sample 1, vgate_code0_light_v 0.729492, vgate_code0_v 0.689129, vgate_code63_light_v 0.715422, vgate_code63_v 0.672733, vreg_code0_light_v 0.447056, vreg_code0_v 0.446989, vreg_code63_light_v 0.740729, vreg_code63_v 0.740612, vreg_err_pct 0.794494.

Run ss_cold_bcs_sample_6, CPU 10 s: decap_code0_pf 123.958, decap_code63_pf 388.17, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.883279, mismatch_sample 1, vgate_code0_light_v 0.730199, vgate_code0_v 0.68987, vgate_code63_light_v 0.716102, vgate_code63_v 0.673449, vreg_code0_light_v 0.446583, vreg_code0_v 0.446517, vreg_code63_light_v 0.74067, vreg_code63_v 0.740556, vreg_err_pct 0.786515.

Run ss_cold_bcs_sample_7, CPU 13 s: decap_code0_pf 124.151, decap_code63_pf 389.018, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.854257, mismatch_sample 1, vgate_code0_light_v 0.729854, vgate_code0_v 0.689481, vgate_code63_light_v 0.715703, vgate_code63_v 0.672997, vreg_code0_light_v 0.445941, vreg_code0_v 0.445876, vreg_code63_light_v 0.741107, vreg_code63_v 0.740994, vreg_err_pct 0.845926.

Run ss_cold_bcs_sample_8, CPU 7 s: decap_code0_pf 124, decap_code63_pf 389.009, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.954979, mismatch_sample 1, vgate_code0_light_v 0.729781, vgate_code0_v 0.689409, vgate_code63_light_v 0.715634, vgate_code63_v 0.672918, vreg_code0_light_v 0.446625, vreg_code0_v 0.446558, vreg_code63_light_v 0.742047, vreg_code63_v 0.74193, vreg_err_pct 0.973857.

Run ss_cold_bcs_sample_9, CPU 8 s: decap_code0_pf 123.966, decap_code63_pf 388.415, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.969792, mismatch_sample 1, vgate_code0_light_v 0.730004, vgate_code0_v 0.689667, vgate_code63_light_v 0.715813, vgate_code63_v 0.673135, vreg_code0_light_v 0.445281, vreg_code0_v 0.445214, vreg_code63_light_v 0.74105, vreg_code63_v 0.740932, vreg_err_pct 0.838204.

Run ss_cold_hv, CPU 21 s: decap_code0_pf 124.068, decap_code63_pf 385.211, decap_leak_code0_na 0, decap_leak_code63_na 0, gate_off_cards 187, gate_on_cards 187, idd_off_na 0.11541, idd_reg_ua 0.659417, mismatch_sample 0, vgate_code0_light_v 0.983196, vgate_code0_v 0.930751, vgate_code63_light_v 0.969691, vgate_code63_v 0.915557, vreg_code0_gate_off_v 0.446373, vreg_code0_light_v 0.446454, vreg_code0_v 0.446381, vreg_code63_gate_off_v 0.734449, vreg_code63_light_v 0.734581, vreg_code63_v 0.734459, vreg_err_pct 0.0591579, vreg_gate_shift_pct 0.00179219.

Run ss_cold_hv_sample_1, CPU 18 s: decap_code0_pf 124.046, decap_code63_pf 385.742, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.710134, mismatch_sample 1, vgate_code0_light_v 0.983419, vgate_code0_v 0.930764, vgate_code63_light_v 0.969789, vgate_code63_v 0.91542, vreg_code0_light_v 0.444971, vreg_code0_v 0.444895, vreg_code63_light_v 0.735631, vreg_code63_v 0.735503, vreg_err_pct 0.290139.

Run ss_cold_hv_sample_10, CPU 14 s: decap_code0_pf 124.129, decap_code63_pf 385.03, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.668232, mismatch_sample 1, vgate_code0_light_v 0.983331, vgate_code0_v 0.930736, vgate_code63_light_v 0.969761, vgate_code63_v 0.915471, vreg_code0_light_v 0.444913, vreg_code0_v 0.44484, vreg_code63_light_v 0.733911, vreg_code63_v 0.733787, vreg_err_pct 0.302636.

Run ss_cold_hv_sample_11, CPU 21 s: decap_code0_pf 124.146, decap_code63_pf 386.529, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.675261, mismatch_sample 1, vgate_code0_light_v 0.984009, vgate_code0_v 0.931408, vgate_code63_light_v 0.970339, vgate_code63_v 0.91603, vreg_code0_light_v 0.444825, vreg_code0_v 0.444751, vreg_code63_light_v 0.736476, vreg_code63_v 0.736352, vreg_err_pct 0.322459.

Run ss_cold_hv_sample_12, CPU 18 s: decap_code0_pf 124.079, decap_code63_pf 388.954, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.660399, mismatch_sample 1, vgate_code0_light_v 0.983148, vgate_code0_v 0.93055, vgate_code63_light_v 0.969433, vgate_code63_v 0.915104, vreg_code0_light_v 0.447188, vreg_code0_v 0.447115, vreg_code63_light_v 0.74146, vreg_code63_v 0.741337, vreg_err_pct 0.893996.

Run ss_cold_hv_sample_13, CPU 19 s: decap_code0_pf 124.05, decap_code63_pf 388.66, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.647799, mismatch_sample 1, vgate_code0_light_v 0.983327, vgate_code0_v 0.9307, vgate_code63_light_v 0.969619, vgate_code63_v 0.915256, vreg_code0_light_v 0.447098, vreg_code0_v 0.447026, vreg_code63_light_v 0.741116, vreg_code63_v 0.740994, vreg_err_pct 0.847218.

Run ss_cold_hv_sample_14, CPU 22 s: decap_code0_pf 124.102, decap_code63_pf 389.514, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.664159, mismatch_sample 1, vgate_code0_light_v 0.983603, vgate_code0_v 0.930896, vgate_code63_light_v 0.969901, vgate_code63_v 0.915452, vreg_code0_light_v 0.447967, vreg_code0_v 0.447894, vreg_code63_light_v 0.742412, vreg_code63_v 0.742289, vreg_err_pct 1.02359.

Run ss_cold_hv_sample_15, CPU 20 s: decap_code0_pf 124.108, decap_code63_pf 386.65, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.641565, mismatch_sample 1, vgate_code0_light_v 0.983807, vgate_code0_v 0.931185, vgate_code63_light_v 0.970166, vgate_code63_v 0.915831, vreg_code0_light_v 0.445595, vreg_code0_v 0.445523, vreg_code63_light_v 0.73692, vreg_code63_v 0.736799, vreg_err_pct 0.276274.

Run ss_cold_hv_sample_16, CPU 17 s: decap_code0_pf 124.145, decap_code63_pf 386.883, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.666342, mismatch_sample 1, vgate_code0_light_v 0.984109, vgate_code0_v 0.931481, vgate_code63_light_v 0.970391, vgate_code63_v 0.916044, vreg_code0_light_v 0.444468, vreg_code0_v 0.444395, vreg_code63_light_v 0.737179, vreg_code63_v 0.737055, vreg_err_pct 0.402346.

Run ss_cold_hv_sample_17, CPU 12 s: decap_code0_pf 124.008, decap_code63_pf 388.401, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.600489, mismatch_sample 1, vgate_code0_light_v 0.983105, vgate_code0_v 0.930539, vgate_code63_light_v 0.969459, vgate_code63_v 0.91517, vreg_code0_light_v 0.447956, vreg_code0_v 0.447887, vreg_code63_light_v 0.740848, vreg_code63_v 0.740731, vreg_err_pct 0.81067.

Run ss_cold_hv_sample_18, CPU 13 s: decap_code0_pf 124.022, decap_code63_pf 386.029, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.623194, mismatch_sample 1, vgate_code0_light_v 0.984026, vgate_code0_v 0.931397, vgate_code63_light_v 0.970344, vgate_code63_v 0.915995, vreg_code0_light_v 0.444534, vreg_code0_v 0.444464, vreg_code63_light_v 0.73632, vreg_code63_v 0.736201, vreg_err_pct 0.386843.

Run ss_cold_hv_sample_19, CPU 18 s: decap_code0_pf 124.14, decap_code63_pf 388.582, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.670376, mismatch_sample 1, vgate_code0_light_v 0.982755, vgate_code0_v 0.930169, vgate_code63_light_v 0.969093, vgate_code63_v 0.914786, vreg_code0_light_v 0.447403, vreg_code0_v 0.447329, vreg_code63_light_v 0.740395, vreg_code63_v 0.740271, vreg_err_pct 0.749041.

Run ss_cold_hv_sample_2, CPU 19 s: decap_code0_pf 123.985, decap_code63_pf 384.756, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.632984, mismatch_sample 1, vgate_code0_light_v 0.984204, vgate_code0_v 0.931625, vgate_code63_light_v 0.970528, vgate_code63_v 0.916242, vreg_code0_light_v 0.44334, vreg_code0_v 0.443269, vreg_code63_light_v 0.73418, vreg_code63_v 0.734059, vreg_err_pct 0.654742.

Run ss_cold_hv_sample_20, CPU 16 s: decap_code0_pf 124.025, decap_code63_pf 386.217, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.669867, mismatch_sample 1, vgate_code0_light_v 0.984046, vgate_code0_v 0.931421, vgate_code63_light_v 0.970395, vgate_code63_v 0.916063, vreg_code0_light_v 0.445259, vreg_code0_v 0.445185, vreg_code63_light_v 0.736653, vreg_code63_v 0.736528, vreg_err_pct 0.239891.

Run ss_cold_hv_sample_3, CPU 24 s: decap_code0_pf 124.08, decap_code63_pf 383.471, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.64961, mismatch_sample 1, vgate_code0_light_v 0.983728, vgate_code0_v 0.931102, vgate_code63_light_v 0.970141, vgate_code63_v 0.915837, vreg_code0_light_v 0.443055, vreg_code0_v 0.442982, vreg_code63_light_v 0.731426, vreg_code63_v 0.731303, vreg_err_pct 0.719001.

Run ss_cold_hv_sample_4, CPU 18 s: decap_code0_pf 124.028, decap_code63_pf 385.339, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.612321, mismatch_sample 1, vgate_code0_light_v 0.98404, vgate_code0_v 0.93139, vgate_code63_light_v 0.970401, vgate_code63_v 0.916045, vreg_code0_light_v 0.444404, vreg_code0_v 0.444335, vreg_code63_light_v 0.734972, vreg_code63_v 0.734855, vreg_err_pct 0.415697.

Run ss_cold_hv_sample_5, CPU 16 s: decap_code0_pf 124.089, decap_code63_pf 387.609, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.681012, mismatch_sample 1, vgate_code0_light_v 0.983192, vgate_code0_v 0.930543, vgate_code63_light_v 0.969598, vgate_code63_v 0.915237, vreg_code0_light_v 0.44759, vreg_code0_v 0.447515, vreg_code63_light_v 0.738873, vreg_code63_v 0.738748, vreg_err_pct 0.541951.

Run ss_cold_hv_sample_6, CPU 19 s: decap_code0_pf 123.96, decap_code63_pf 387.176, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.641281, mismatch_sample 1, vgate_code0_light_v 0.983899, vgate_code0_v 0.931288, vgate_code63_light_v 0.970278, vgate_code63_v 0.915956, vreg_code0_light_v 0.447112, vreg_code0_v 0.44704, vreg_code63_light_v 0.738803, vreg_code63_v 0.738681, vreg_err_pct 0.532397.

Run ss_cold_hv_sample_7, CPU 19 s: decap_code0_pf 124.153, decap_code63_pf 388.048, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.618797, mismatch_sample 1, vgate_code0_light_v 0.983551, vgate_code0_v 0.930891, vgate_code63_light_v 0.969877, vgate_code63_v 0.915497, vreg_code0_light_v 0.446486, vreg_code0_v 0.446416, vreg_code63_light_v 0.739278, vreg_code63_v 0.739158, vreg_err_pct 0.597079.

Run ss_cold_hv_sample_8, CPU 15 s: decap_code0_pf 124.003, decap_code63_pf 388.029, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.686902, mismatch_sample 1, vgate_code0_light_v 0.983482, vgate_code0_v 0.930823, vgate_code63_light_v 0.969813, vgate_code63_v 0.915424, vreg_code0_light_v 0.447153, vreg_code0_v 0.447078, vreg_code63_light_v 0.740183, vreg_code63_v 0.740058, vreg_err_pct 0.720239.

Run ss_cold_hv_sample_9, CPU 13 s: decap_code0_pf 123.967, decap_code63_pf 387.442, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.698878, mismatch_sample 1, vgate_code0_light_v 0.983702, vgate_code0_v 0.931081, vgate_code63_light_v 0.969989, vgate_code63_v 0.91564, vreg_code0_light_v 0.445822, vreg_code0_v 0.445748, vreg_code63_light_v 0.739216, vreg_code63_v 0.73909, vreg_err_pct 0.588718.

Run ss_hot, CPU 9 s: decap_code0_pf 169.596, decap_code63_pf 396.652, decap_leak_code0_na 0, decap_leak_code63_na 0, gate_off_cards 187, gate_on_cards 187, idd_off_na 0.810731, idd_reg_ua 0.862374, mismatch_sample 0, vgate_code0_light_v 0.836607, vgate_code0_v 0.772205, vgate_code63_light_v 0.817335, vgate_code63_v 0.750472, vreg_code0_gate_off_v 0.446468, vreg_code0_light_v 0.44664, vreg_code0_v 0.446478, vreg_code63_gate_off_v 0.734559, vreg_code63_light_v 0.734832, vreg_code63_v 0.734568, vreg_err_pct 0.100881, vreg_gate_shift_pct 0.00223975.

Run ss_hot_sample_1, CPU 13 s: decap_code0_pf 168.546, decap_code63_pf 396.946, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.913133, mismatch_sample 1, vgate_code0_light_v 0.836918, vgate_code0_v 0.77223, vgate_code63_light_v 0.817466, vgate_code63_v 0.75029, vreg_code0_light_v 0.445235, vreg_code0_v 0.445068, vreg_code63_light_v 0.73601, vreg_code63_v 0.735739, vreg_err_pct 0.251376.

Run ss_hot_sample_10, CPU 16 s: decap_code0_pf 168.547, decap_code63_pf 396.654, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.86842, mismatch_sample 1, vgate_code0_light_v 0.836857, vgate_code0_v 0.772249, vgate_code63_light_v 0.817492, vgate_code63_v 0.750417, vreg_code0_light_v 0.445097, vreg_code0_v 0.444933, vreg_code63_light_v 0.734158, vreg_code63_v 0.733892, vreg_err_pct 0.281714.

Run ss_hot_sample_11, CPU 14 s: decap_code0_pf 168.573, decap_code63_pf 397.512, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.880284, mismatch_sample 1, vgate_code0_light_v 0.837583, vgate_code0_v 0.772962, vgate_code63_light_v 0.818074, vgate_code63_v 0.750971, vreg_code0_light_v 0.44507, vreg_code0_v 0.444907, vreg_code63_light_v 0.736827, vreg_code63_v 0.736559, vreg_err_pct 0.287648.

Run ss_hot_sample_12, CPU 12 s: decap_code0_pf 170.141, decap_code63_pf 398.677, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.86547, mismatch_sample 1, vgate_code0_light_v 0.836632, vgate_code0_v 0.772023, vgate_code63_light_v 0.817059, vgate_code63_v 0.749942, vreg_code0_light_v 0.447353, vreg_code0_v 0.447191, vreg_code63_light_v 0.741679, vreg_code63_v 0.741413, vreg_err_pct 0.92379.

Run ss_hot_sample_13, CPU 18 s: decap_code0_pf 170.033, decap_code63_pf 398.5, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.845404, mismatch_sample 1, vgate_code0_light_v 0.836777, vgate_code0_v 0.772132, vgate_code63_light_v 0.817214, vgate_code63_v 0.750055, vreg_code0_light_v 0.447316, vreg_code0_v 0.447155, vreg_code63_light_v 0.741422, vreg_code63_v 0.741157, vreg_err_pct 0.888826.

Run ss_hot_sample_14, CPU 12 s: decap_code0_pf 170.745, decap_code63_pf 399.002, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.865233, mismatch_sample 1, vgate_code0_light_v 0.837065, vgate_code0_v 0.772312, vgate_code63_light_v 0.817509, vgate_code63_v 0.750237, vreg_code0_light_v 0.448111, vreg_code0_v 0.447947, vreg_code63_light_v 0.742594, vreg_code63_v 0.742326, vreg_err_pct 1.0483.

Run ss_hot_sample_15, CPU 19 s: decap_code0_pf 169.023, decap_code63_pf 397.476, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.838375, mismatch_sample 1, vgate_code0_light_v 0.83732, vgate_code0_v 0.772677, vgate_code63_light_v 0.817853, vgate_code63_v 0.750723, vreg_code0_light_v 0.445756, vreg_code0_v 0.445594, vreg_code63_light_v 0.737132, vreg_code63_v 0.736866, vreg_err_pct 0.305017.

Run ss_hot_sample_16, CPU 16 s: decap_code0_pf 168.19, decap_code63_pf 397.642, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.870356, mismatch_sample 1, vgate_code0_light_v 0.837687, vgate_code0_v 0.773032, vgate_code63_light_v 0.818109, vgate_code63_v 0.750961, vreg_code0_light_v 0.444593, vreg_code0_v 0.444429, vreg_code63_light_v 0.737331, vreg_code63_v 0.737062, vreg_err_pct 0.394605.

Run ss_hot_sample_17, CPU 14 s: decap_code0_pf 170.679, decap_code63_pf 398.305, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.792034, mismatch_sample 1, vgate_code0_light_v 0.836548, vgate_code0_v 0.771983, vgate_code63_light_v 0.817071, vgate_code63_v 0.750008, vreg_code0_light_v 0.448208, vreg_code0_v 0.44805, vreg_code63_light_v 0.74121, vreg_code63_v 0.74095, vreg_err_pct 0.860043.

Run ss_hot_sample_18, CPU 18 s: decap_code0_pf 168.084, decap_code63_pf 397.008, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.822374, mismatch_sample 1, vgate_code0_light_v 0.837551, vgate_code0_v 0.772897, vgate_code63_light_v 0.818025, vgate_code63_v 0.750877, vreg_code0_light_v 0.444683, vreg_code0_v 0.444523, vreg_code63_light_v 0.736512, vreg_code63_v 0.736249, vreg_err_pct 0.373574.

Run ss_hot_sample_19, CPU 11 s: decap_code0_pf 170.399, decap_code63_pf 398.574, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.869974, mismatch_sample 1, vgate_code0_light_v 0.836226, vgate_code0_v 0.771645, vgate_code63_light_v 0.81674, vgate_code63_v 0.74965, vreg_code0_light_v 0.44759, vreg_code0_v 0.447427, vreg_code63_light_v 0.74065, vreg_code63_v 0.740383, vreg_err_pct 0.78374.

Run ss_hot_sample_2, CPU 13 s: decap_code0_pf 167.299, decap_code63_pf 396.326, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.835638, mismatch_sample 1, vgate_code0_light_v 0.837754, vgate_code0_v 0.773165, vgate_code63_light_v 0.818238, vgate_code63_v 0.751168, vreg_code0_light_v 0.4436, vreg_code0_v 0.443438, vreg_code63_light_v 0.734555, vreg_code63_v 0.73429, vreg_err_pct 0.61669.

Run ss_hot_sample_20, CPU 15 s: decap_code0_pf 168.653, decap_code63_pf 397.14, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.87076, mismatch_sample 1, vgate_code0_light_v 0.837621, vgate_code0_v 0.772967, vgate_code63_light_v 0.818139, vgate_code63_v 0.751006, vreg_code0_light_v 0.445466, vreg_code0_v 0.445301, vreg_code63_light_v 0.736939, vreg_code63_v 0.73667, vreg_err_pct 0.278793.

Run ss_hot_sample_3, CPU 12 s: decap_code0_pf 167.212, decap_code63_pf 395.788, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.849096, mismatch_sample 1, vgate_code0_light_v 0.837405, vgate_code0_v 0.772743, vgate_code63_light_v 0.818015, vgate_code63_v 0.750905, vreg_code0_light_v 0.443308, vreg_code0_v 0.443145, vreg_code63_light_v 0.731787, vreg_code63_v 0.731522, vreg_err_pct 0.682471.

Run ss_hot_sample_4, CPU 11 s: decap_code0_pf 168.017, decap_code63_pf 396.626, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.81121, mismatch_sample 1, vgate_code0_light_v 0.837614, vgate_code0_v 0.772931, vgate_code63_light_v 0.81815, vgate_code63_v 0.750989, vreg_code0_light_v 0.444512, vreg_code0_v 0.444353, vreg_code63_light_v 0.735094, vreg_code63_v 0.734833, vreg_err_pct 0.411817.

Run ss_hot_sample_5, CPU 18 s: decap_code0_pf 170.495, decap_code63_pf 397.983, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.884827, mismatch_sample 1, vgate_code0_light_v 0.836669, vgate_code0_v 0.771994, vgate_code63_light_v 0.817269, vgate_code63_v 0.750105, vreg_code0_light_v 0.447814, vreg_code0_v 0.447649, vreg_code63_light_v 0.739187, vreg_code63_v 0.738918, vreg_err_pct 0.584689.

Run ss_hot_sample_6, CPU 14 s: decap_code0_pf 169.895, decap_code63_pf 397.52, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.841269, mismatch_sample 1, vgate_code0_light_v 0.837404, vgate_code0_v 0.772777, vgate_code63_light_v 0.817966, vgate_code63_v 0.750852, vreg_code0_light_v 0.447256, vreg_code0_v 0.447093, vreg_code63_light_v 0.738984, vreg_code63_v 0.738719, vreg_err_pct 0.55715.

Run ss_hot_sample_7, CPU 9 s: decap_code0_pf 169.77, decap_code63_pf 398.326, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.812223, mismatch_sample 1, vgate_code0_light_v 0.83709, vgate_code0_v 0.772393, vgate_code63_light_v 0.817574, vgate_code63_v 0.750382, vreg_code0_light_v 0.446708, vreg_code0_v 0.446548, vreg_code63_light_v 0.739591, vreg_code63_v 0.739328, vreg_err_pct 0.639665.

Run ss_hot_sample_8, CPU 15 s: decap_code0_pf 170.004, decap_code63_pf 398.07, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.894027, mismatch_sample 1, vgate_code0_light_v 0.836941, vgate_code0_v 0.772253, vgate_code63_light_v 0.817433, vgate_code63_v 0.750238, vreg_code0_light_v 0.447343, vreg_code0_v 0.447178, vreg_code63_light_v 0.74044, vreg_code63_v 0.740171, vreg_err_pct 0.755275.

Run ss_hot_sample_9, CPU 13 s: decap_code0_pf 168.991, decap_code63_pf 397.695, decap_leak_code0_na 0, decap_leak_code63_na 0, idd_reg_ua 0.907159, mismatch_sample 1, vgate_code0_light_v 0.837216, vgate_code0_v 0.772573, vgate_code63_light_v 0.817645, vgate_code63_v 0.750499, vreg_code0_light_v 0.445994, vreg_code0_v 0.445829, vreg_code63_light_v 0.739444, vreg_code63_v 0.739173, vreg_err_pct 0.619642.

phasegen: phase generator dead times
------------------------------------

Kept from the previous record: this checkout has no run folder for the case.

Bench ``phasegen`` at ss_cold_hv, ss_hot, ff_hot_lv, ff_cold, ss_cold_bcs, ff_hot_wcs, sf_cold, fs_hot, commit 319b558, started 2026-12-21 00:02 UTC, ended 2026-12-21 00:04 UTC, finished.

==============================  ==================  ============  ======
row                             where               value         unit
==============================  ==================  ============  ======
phase_clamp_to_switch           ss_cold_hv          11.982        ns
phase_clamp_to_switch           ss_hot              24.703        ns
phase_clamp_to_switch           ff_hot_lv           13.765        ns
phase_clamp_to_switch           ff_cold             7.945         ns
phase_clamp_to_switch           ss_cold_bcs         19.008        ns
phase_clamp_to_switch           ff_hot_wcs          10.119        ns
phase_clamp_to_switch           sf_cold             14.598        ns
phase_clamp_to_switch           fs_hot              12.153        ns
phase_switch_to_clamp           ss_cold_hv          17.443        ns
phase_switch_to_clamp           ss_hot              33.325        ns
phase_switch_to_clamp           ff_hot_lv           19.707        ns
phase_switch_to_clamp           ff_cold             11.941        ns
phase_switch_to_clamp           ss_cold_bcs         23.145        ns
phase_switch_to_clamp           ff_hot_wcs          17.502        ns
phase_switch_to_clamp           sf_cold             19.015        ns
phase_switch_to_clamp           fs_hot              19.269        ns
phase_line_to_clamp             ss_cold_hv          1.901         ns
phase_line_to_clamp             ss_hot              3.151         ns
phase_line_to_clamp             ff_hot_lv           2.5           ns
phase_line_to_clamp             ff_cold             1.644         ns
phase_line_to_clamp             ss_cold_bcs         2.501         ns
phase_line_to_clamp             ff_hot_wcs          2.002         ns
phase_line_to_clamp             sf_cold             2.012         ns
phase_line_to_clamp             fs_hot              2.354         ns
phase_line_to_line              ss_cold_hv          0.514         ns
phase_line_to_line              ss_hot              0.93          ns
phase_line_to_line              ff_hot_lv           0.547         ns
phase_line_to_line              ff_cold             0.344         ns
phase_line_to_line              ss_cold_bcs         0.973         ns
phase_line_to_line              ff_hot_wcs          0.354         ns
phase_line_to_line              sf_cold             0.769         ns
phase_line_to_line              fs_hot              0.445         ns
==============================  ==================  ============  ======

Run ff_cold, CPU 46 s: dead_a_b_ns 7.945, dead_a_line_ns 0.381, dead_b_a_ns 11.941, dead_line_a_ns 1.644, dead_lines_ns 0.344, gate_off_cards 110, idd_off_na 2.32951, idd_phase_ua 4.50485, ireg_ua 3.7238, lift_swing_byp_v 0.00472114, lift_swing_v 1.3238, nv_rise_ns 0.988849, pv_rise_ns 1.14678, safe_err_v 1.45653e-07, transfer_ns 477.454.

Run ff_hot_lv, CPU 43 s: dead_a_b_ns 13.765, dead_a_line_ns 0.608, dead_b_a_ns 19.707, dead_line_a_ns 2.5, dead_lines_ns 0.547, gate_off_cards 110, idd_off_na 104.12, idd_phase_ua 3.91385, ireg_ua 3.75075, lift_swing_byp_v 0.00428859, lift_swing_v 1.08317, nv_rise_ns 1.95509, pv_rise_ns 2.26653, safe_err_v 1.19626e-05, transfer_ns 462.492.

Run ff_hot_wcs, CPU 43 s: dead_a_b_ns 10.119, dead_a_line_ns 0.429, dead_b_a_ns 17.502, dead_line_a_ns 2.002, dead_lines_ns 0.354, gate_off_cards 110, idd_off_na 121.883, idd_phase_ua 5.27386, ireg_ua 3.75522, lift_swing_byp_v 0.00494961, lift_swing_v 1.32293, nv_rise_ns 1.0871, pv_rise_ns 1.26032, safe_err_v 1.11126e-05, transfer_ns 469.278.

Run fs_hot, CPU 46 s: dead_a_b_ns 12.153, dead_a_line_ns 0.491, dead_b_a_ns 19.269, dead_line_a_ns 2.354, dead_lines_ns 0.445, gate_off_cards 110, idd_off_na 34.4339, idd_phase_ua 4.76311, ireg_ua 3.73901, lift_swing_byp_v 0.00474686, lift_swing_v 1.32331, nv_rise_ns 1.16514, pv_rise_ns 1.35077, safe_err_v 1.82543e-06, transfer_ns 464.901.

Run sf_cold, CPU 47 s: dead_a_b_ns 14.598, dead_a_line_ns 0.706, dead_b_a_ns 19.015, dead_line_a_ns 2.012, dead_lines_ns 0.769, gate_off_cards 110, idd_off_na 0.881586, idd_phase_ua 3.22755, ireg_ua 3.72753, lift_swing_byp_v 0.00433803, lift_swing_v 1.08609, nv_rise_ns 3.34725, pv_rise_ns 3.87861, safe_err_v 1.37195e-07, transfer_ns 462.496.

Run ss_cold_bcs, CPU 46 s: dead_a_b_ns 19.008, dead_a_line_ns 0.851, dead_b_a_ns 23.145, dead_line_a_ns 2.501, dead_lines_ns 0.973, gate_off_cards 110, idd_off_na 0.564546, idd_phase_ua 3.12024, ireg_ua 3.72243, lift_swing_byp_v 0.00434384, lift_swing_v 1.0871, nv_rise_ns 4.07399, pv_rise_ns 4.71267, safe_err_v 1.19614e-07, transfer_ns 453.002.

Run ss_cold_hv, CPU 48 s: dead_a_b_ns 11.982, dead_a_line_ns 0.511, dead_b_a_ns 17.443, dead_line_a_ns 1.901, dead_lines_ns 0.514, gate_off_cards 110, idd_off_na 0.672217, idd_phase_ua 4.0617, ireg_ua 3.7277, lift_swing_byp_v 0.00457833, lift_swing_v 1.32584, nv_rise_ns 1.29861, pv_rise_ns 1.50531, safe_err_v 7.67725e-08, transfer_ns 467.281.

Run ss_hot, CPU 47 s: dead_a_b_ns 24.703, dead_a_line_ns 0.894, dead_b_a_ns 33.325, dead_line_a_ns 3.151, dead_lines_ns 0.93, gate_off_cards 110, idd_off_na 2.68372, idd_phase_ua 3.33575, ireg_ua 3.73083, lift_swing_byp_v 0.0042969, lift_swing_v 1.08558, nv_rise_ns 3.44493, pv_rise_ns 3.98906, safe_err_v 3.18224e-07, transfer_ns 436.466.

filter: filter corner and hold-off lift
---------------------------------------

Kept from the previous record: this checkout has no run folder for the case.

Bench ``filter`` at ss_cold_hv, ss_hot, ff_hot_lv, ff_cold, ss_cold_bcs, ff_hot_wcs, sf_cold, fs_hot, commit 319b558, started 2026-12-21 00:04 UTC, ended 2026-12-21 00:04 UTC, finished.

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

Run ff_cold, CPU 5 s: corner_hz 0.0749921, drop_mv 303.486, ifilter_pa 0.977994, lift_v 0.360965.

Run ff_hot_lv, CPU 3 s: corner_hz 0.0807823, drop_mv 23.7748, ifilter_pa 0.672104, lift_v 0.355553.

Run ff_hot_wcs, CPU 4 s: corner_hz 0.0664277, drop_mv 21.7684, ifilter_pa 0.612208, lift_v 0.444729.

Run fs_hot, CPU 3 s: corner_hz 0.033903, drop_mv 72.398, ifilter_pa 0.655158, lift_v 0.371095.

Run sf_cold, CPU 4 s: corner_hz 0.0678126, drop_mv 328.696, ifilter_pa 0.974959, lift_v 0.323735.

Run ss_cold_bcs, CPU 4 s: corner_hz 0.0730729, drop_mv 405.135, ifilter_pa 0.96556, lift_v 0.305334.

Run ss_cold_hv, CPU 5 s: corner_hz 0.0609591, drop_mv 405.133, ifilter_pa 0.965503, lift_v 0.326124.

Run ss_hot, CPU 4 s: corner_hz 0.029271, drop_mv 96.9063, ifilter_pa 0.671214, lift_v 0.325515.

noise: output noise estimate
----------------------------

Kept from the previous record: this checkout has no run folder for the case.

Bench ``noise`` at ss_cold_hv, ss_hot, ff_hot_lv, ff_cold, ss_cold_bcs, ff_hot_wcs, sf_cold, fs_hot, commit 319b558, started 2026-12-21 00:04 UTC, ended 2026-12-21 00:04 UTC, finished.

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

Run ff_cold, CPU 3 s: drop_mv 304.008, ifilter_pa 0.993017, lift_v 0.359254, vout_noise_uvrms 0.346873.

Run ff_hot_lv, CPU 4 s: drop_mv 24.3831, ifilter_pa 0.690405, lift_v 0.349856, vout_noise_uvrms 0.493375.

Run ff_hot_wcs, CPU 4 s: drop_mv 22.4093, ifilter_pa 0.631156, lift_v 0.438198, vout_noise_uvrms 0.414956.

Run fs_hot, CPU 3 s: drop_mv 73.5875, ifilter_pa 0.671273, lift_v 0.368662, vout_noise_uvrms 0.331644.

Run sf_cold, CPU 4 s: drop_mv 329.221, ifilter_pa 0.989989, lift_v 0.32364, vout_noise_uvrms 0.315164.

Run ss_cold_bcs, CPU 4 s: drop_mv 405.671, ifilter_pa 0.980587, lift_v 0.305288, vout_noise_uvrms 0.345197.

Run ss_cold_hv, CPU 4 s: drop_mv 405.669, ifilter_pa 0.980528, lift_v 0.326029, vout_noise_uvrms 0.287982.

Run ss_hot, CPU 4 s: drop_mv 98.061, ifilter_pa 0.6858, lift_v 0.325348, vout_noise_uvrms 0.294988.

powerdown: power-down supply current
------------------------------------

Kept from the previous record: this checkout has no run folder for the case.

Bench ``powerdown`` at ss_cold_hv, ss_hot, ff_hot_lv, ff_cold, ss_cold_bcs, ff_hot_wcs, sf_cold, fs_hot, commit 319b558, started 2026-12-21 00:04 UTC, ended 2026-12-21 00:08 UTC, finished.

==============================  ==================  ============  ======
row                             where               value         unit
==============================  ==================  ============  ======
powerdown_current               ss_cold_hv          1.66091       nA
powerdown_current               ss_hot              4.60858       nA
powerdown_current               ff_hot_lv           160.11        nA
powerdown_current               ff_cold             17.8838       nA
powerdown_current               ss_cold_bcs         0.709948      nA
powerdown_current               ff_hot_wcs          203.893       nA
powerdown_current               sf_cold             2.55576       nA
powerdown_current               fs_hot              52.4601       nA
==============================  ==================  ============  ======

Run ff_cold, CPU 108 s: idd_off_na 17.8838, vreg_off_v 1.23931e-07.

Run ff_hot_lv, CPU 126 s: idd_off_na 160.11, vreg_off_v 6.60492e-06.

Run ff_hot_wcs, CPU 129 s: idd_off_na 203.893, vreg_off_v 4.95226e-06.

Run fs_hot, CPU 113 s: idd_off_na 52.4601, vreg_off_v 9.77729e-07.

Run sf_cold, CPU 131 s: idd_off_na 2.55576, vreg_off_v 7.6805e-08.

Run ss_cold_bcs, CPU 148 s: idd_off_na 0.709948, vreg_off_v 9.44065e-09.

Run ss_cold_hv, CPU 151 s: idd_off_na 1.66091, vreg_off_v 1.49944e-08.

Run ss_hot, CPU 114 s: idd_off_na 4.60858, vreg_off_v 1.01818e-06.

Failure: row powerdown_current, missed on the schematic: 203.893 nA (at most 100) at ff_hot_wcs; 8 values from 0.70995 to 203.89, 2 outside

release: output 1 s after the bypass release
--------------------------------------------

Kept from the previous record: this checkout has no run folder for the case.

Bench ``release`` at ss_cold_hv, ss_hot, ff_hot_lv, ff_cold, ss_cold_bcs, ff_hot_wcs, sf_cold, fs_hot with code = [0, 63], commit 319b558, started 2026-12-21 00:08 UTC, ended 2026-12-21 00:09 UTC, stopped with exit status 1.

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

Run ff_cold_code_0.0, CPU 5 s: drop_mv 286.487, ifilter_pa 0.596203, lift_v 0.359254, release_error_pct 4.67113, vbias_dc_v 5.91351.

Run ff_cold_code_63.0, CPU 3 s: drop_mv 303.835, ifilter_pa 0.988009, lift_v 0.359255, release_error_pct 2.89947, vbias_dc_v 9.89616.

Run ff_hot_lv_code_0.0, CPU 3 s: drop_mv 10.7969, ifilter_pa 0.298288, lift_v 0.349857, release_error_pct 0.10854, vbias_dc_v 6.1892.

Run ff_hot_lv_code_63.0, CPU 4 s: drop_mv 24.252, ifilter_pa 0.686467, lift_v 0.349857, release_error_pct 0.145968, vbias_dc_v 10.1757.

Run ff_hot_wcs_code_0.0, CPU 3 s: drop_mv 8.65372, ifilter_pa 0.238395, lift_v 0.438198, release_error_pct 0.0943984, vbias_dc_v 6.19135.

Run ff_hot_wcs_code_63.0, CPU 4 s: drop_mv 22.2416, ifilter_pa 0.626191, lift_v 0.438198, release_error_pct 0.145837, vbias_dc_v 10.1778.

Run fs_hot_code_0.0, CPU 3 s: drop_mv 38.979, ifilter_pa 0.295416, lift_v 0.368662, release_error_pct 0.556886, vbias_dc_v 6.16102.

Run fs_hot_code_63.0, CPU 3 s: drop_mv 73.0682, ifilter_pa 0.664204, lift_v 0.368662, release_error_pct 0.61884, vbias_dc_v 10.1269.

Run sf_cold_code_0.0, CPU 3 s: drop_mv 311.606, ifilter_pa 0.593577, lift_v 0.323639, release_error_pct 5.13343, vbias_dc_v 5.88839.

Run sf_cold_code_63.0, CPU 4 s: drop_mv 329.047, ifilter_pa 0.984979, lift_v 0.323639, release_error_pct 3.17749, vbias_dc_v 9.87095.

Run ss_cold_bcs_code_0.0, CPU 3 s: drop_mv 387.784, ifilter_pa 0.586467, lift_v 0.305288, release_error_pct 6.49537, vbias_dc_v 5.81222.

Run ss_cold_bcs_code_63.0, CPU 4 s: drop_mv 405.493, ifilter_pa 0.975578, lift_v 0.305289, release_error_pct 3.96748, vbias_dc_v 9.79451.

Run ss_cold_hv_code_0.0, CPU 5 s: drop_mv 387.774, ifilter_pa 0.586299, lift_v 0.326029, release_error_pct 6.52443, vbias_dc_v 5.81223.

Run ss_cold_hv_code_63.0, CPU 3 s: drop_mv 405.491, ifilter_pa 0.975519, lift_v 0.326029, release_error_pct 3.99604, vbias_dc_v 9.79451.

Run ss_hot_code_0.0, CPU 3 s: drop_mv 59.2518, ifilter_pa 0.31524, lift_v 0.325348, release_error_pct 0.885603, vbias_dc_v 6.14075.

Run ss_hot_code_63.0, CPU 3 s: drop_mv 97.7404, ifilter_pa 0.681722, lift_v 0.325348, release_error_pct 0.866556, vbias_dc_v 10.1023.

Failure: row release_error, missed on the schematic: 6.52443 % (at most 0.81) at ss_cold_hv code=0.0; 16 values from 0.094398 to 6.5244, 10 outside

reenable: code 0 enable after code 63
-------------------------------------

Kept from the previous record: this checkout has no run folder for the case.

Bench ``reenable`` at ss_cold_hv, ss_hot, ff_hot_lv, ff_cold, ss_cold_bcs, ff_hot_wcs, sf_cold, fs_hot, commit 319b558, started 2026-12-21 00:09 UTC, ended 2026-12-21 00:14 UTC, finished.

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

Run ff_cold, CPU 162 s: drop_mv 303.835, ifilter_pa 0.988008, lift_v 0.35923, lv_max_v 1.57511, vbias_ready_error_pct 3.25813.

Run ff_hot_lv, CPU 155 s: drop_mv 24.2528, ifilter_pa 0.686493, lift_v 0.349812, lv_max_v 1.25125, vbias_ready_error_pct 3.2715.

Run ff_hot_wcs, CPU 146 s: drop_mv 22.2425, ifilter_pa 0.62622, lift_v 0.438145, lv_max_v 1.48999, vbias_ready_error_pct 3.26658.

Run fs_hot, CPU 183 s: drop_mv 73.0694, ifilter_pa 0.66422, lift_v 0.368629, lv_max_v 1.53525, vbias_ready_error_pct 3.2648.

Run sf_cold, CPU 178 s: drop_mv 329.047, ifilter_pa 0.984978, lift_v 0.323626, lv_max_v 1.35762, vbias_ready_error_pct 3.27807.

Run ss_cold_bcs, CPU 157 s: drop_mv 405.493, ifilter_pa 0.975577, lift_v 0.305274, lv_max_v 1.39965, vbias_ready_error_pct 3.27828.

Run ss_cold_hv, CPU 160 s: drop_mv 405.491, ifilter_pa 0.97552, lift_v 0.32601, lv_max_v 1.63771, vbias_ready_error_pct 3.27223.

Run ss_hot, CPU 154 s: drop_mv 97.7411, ifilter_pa 0.681732, lift_v 0.32533, lv_max_v 1.35248, vbias_ready_error_pct 3.28435.

settle: whole macro settled at codes 0 and 63
---------------------------------------------

Kept from the previous record: this checkout has no run folder for the case.

Bench ``settle`` at ss_cold_hv, ff_hot_lv, commit 319b558, started 2026-12-21 00:14 UTC, ended 2026-12-21 00:31 UTC, stopped with exit status 1.

==============================  ==================  ============  ======
row                             where               value         unit
==============================  ==================  ============  ======
output_code0                    ss_cold_hv          5.86202       V
output_code0                    ff_hot_lv           6.218         V
output_code63                   ss_cold_hv          9.87901       V
output_code63                   ff_hot_lv           10.2367       V
supply_current                  ss_cold_hv          4.45902       uA
supply_current                  ff_hot_lv           5.50225       uA
settle_drift                    ss_cold_hv          0.14118       %
settle_drift                    ff_hot_lv           0.253662      %
settle_start_spread             ss_cold_hv          0.0569901     %
settle_start_spread             ff_hot_lv           0.0571995     %
==============================  ==================  ============  ======

Run ff_hot_lv, CPU 1044 s: alpha_code0 0.00253185, alpha_code63 0.00447253, cpu_code0_s 786.517, cpu_code63_s 758.817, cpu_period_code0_s 12.7505, cpu_period_code63_s 13.0162, cpu_pump_code0_s 276.496, cpu_pump_code63_s 238.169, idd_code63_ua 5.50225, idd_gate_code0_ua 0.00024588, idd_gate_code63_ua -3.88064e-05, idd_tran_code0_ua 4.75131, idd_tran_code63_ua 5.50229, vout_code0_v 6.218, vout_code63_v 10.2367, vpump_code0_v 6.22875, vpump_code63_v 10.261, vpump_drift_pct 0.253662, vpump_offset_code0_pct -0.480071, vpump_offset_code63_pct -0.328482, vpump_pump_code0_v 6.2588, vpump_pump_code63_v 10.2948, vpump_spread_pct 0.0571995, vreg_code0_max_v 0.447147, vreg_code0_mean_v 0.445957, vreg_code0_min_v 0.444473, vreg_code63_max_v 0.737282, vreg_code63_mean_v 0.735972, vreg_code63_min_v 0.734524.

Run ss_cold_hv, CPU 1209 s: alpha_code0 0.00300275, alpha_code63 0.00342383, cpu_code0_s 936.862, cpu_code63_s 956.918, cpu_period_code0_s 14.9682, cpu_period_code63_s 14.9173, cpu_pump_code0_s 338.133, cpu_pump_code63_s 360.227, idd_code63_ua 4.45902, idd_gate_code0_ua 6.59693e-05, idd_gate_code63_ua 1.31562e-05, idd_tran_code0_ua 4.00503, idd_tran_code63_ua 4.45901, vout_code0_v 5.86202, vout_code63_v 9.87901, vpump_code0_v 6.25009, vpump_code63_v 10.2848, vpump_drift_pct 0.14118, vpump_offset_code0_pct -0.319081, vpump_offset_code63_pct -0.294711, vpump_pump_code0_v 6.2701, vpump_pump_code63_v 10.3152, vpump_spread_pct 0.0569901, vreg_code0_max_v 0.449325, vreg_code0_mean_v 0.44768, vreg_code0_min_v 0.44513, vreg_code63_max_v 0.738332, vreg_code63_mean_v 0.73696, vreg_code63_min_v 0.735262.

Note: Started by mica.longruns at commit 319b558, but the case began after commits 725e702 and a85cbbc had changed mica/settle.py and mica/pss.py in the work tree, so it ran the settle bench of those commits: one 40-period run from the pump's steady state, on the extracted core with the taps of eadaa3f.

Failure: row model_code0, not measured: 2 of 2 runs gave no value: at ss_cold_hv, no line 'model_error_code0_pct = number' was printed (only: vout_code0_v, vpump_code0_v, vreg_code0_min_v, vreg_code0_mean_v, vreg_code0_max_v, alpha_code0, idd_tran_code0_ua, idd_gate_code0_ua and 21 more); see build/crossed/settle/sim/spec/settle/ss_cold_hv/command.log

Failure: row model_code63, not measured: 2 of 2 runs gave no value: at ss_cold_hv, no line 'model_error_code63_pct = number' was printed (only: vout_code0_v, vpump_code0_v, vreg_code0_min_v, vreg_code0_mean_v, vreg_code0_max_v, alpha_code0, idd_tran_code0_ua, idd_gate_code0_ua and 21 more); see build/crossed/settle/sim/spec/settle/ss_cold_hv/command.log

Failure: row settle_drift, missed on the schematic: 0.253662 % (at most 0.02) at ff_hot_lv; 2 values from 0.14118 to 0.25366, 2 outside
