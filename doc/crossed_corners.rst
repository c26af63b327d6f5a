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

loop: regulator loop gain with the pump load
--------------------------------------------

Bench ``loop`` at ss_cold_hv, ss_hot, ff_hot_lv, ff_cold, ss_cold_bcs, ff_hot_wcs, sf_cold, fs_hot with code = [0, 63], commit a2cca54+, started 2026-12-21 00:54 UTC, ended 2026-12-21 00:56 UTC, finished.

==============================  =====================  ============  ======
row                             where                  value         unit
==============================  =====================  ============  ======
phase_margin                    ss_cold_hv code=0.0    57.9099       deg
phase_margin                    ss_cold_hv code=63.0   98.5315       deg
phase_margin                    ss_hot code=0.0        78.1326       deg
phase_margin                    ss_hot code=63.0       76.6678       deg
phase_margin                    ff_hot_lv code=0.0     56.5932       deg
phase_margin                    ff_hot_lv code=63.0    57.5187       deg
phase_margin                    ff_cold code=0.0       59.7141       deg
phase_margin                    ff_cold code=63.0      76.52         deg
phase_margin                    ss_cold_bcs code=0.0   70.1226       deg
phase_margin                    ss_cold_bcs code=63.0  68.66         deg
phase_margin                    ff_hot_wcs code=0.0    68.9685       deg
phase_margin                    ff_hot_wcs code=63.0   81.0817       deg
phase_margin                    sf_cold code=0.0       75.1677       deg
phase_margin                    sf_cold code=63.0      84.3265       deg
phase_margin                    fs_hot code=0.0        69.4537       deg
phase_margin                    fs_hot code=63.0       72.8205       deg
==============================  =====================  ============  ======

Run ff_cold_code_0.0, CPU 17 s: dc_loop_gain_high_cold_db 67.9607, dc_loop_gain_high_settled_db 75.1958, dc_loop_gain_low_cold_db 66.5213, dc_loop_gain_low_settled_db 76.0604, gain_margin_db 4.14665, gain_margin_high_cold_db 4.14665, gain_margin_high_settled_db 6.25615, gain_margin_low_cold_db 4.58041, gain_margin_low_settled_db 15.6097, phase_margin_deg 59.7141, phase_margin_high_cold_deg 71.42, phase_margin_high_settled_deg 59.7141, phase_margin_low_cold_deg 119.418, phase_margin_low_settled_deg 83.8409, pump_cold_kohm 8.16544, pump_rin_kohm 487, ugf_high_cold_khz 283.266, ugf_high_settled_khz 195.138, ugf_low_cold_khz 95.3301, ugf_low_settled_khz 40.7903, vreg_high_cold_v 0.445638, vreg_high_settled_v 0.445882, vreg_low_cold_v 0.445528, vreg_low_settled_v 0.445891.

Run ff_cold_code_63.0, CPU 18 s: dc_loop_gain_high_cold_db 65.6703, dc_loop_gain_high_settled_db 77.6258, dc_loop_gain_low_cold_db 62.9583, dc_loop_gain_low_settled_db 75.7077, gain_margin_db 8.35717, gain_margin_high_cold_db 8.38076, gain_margin_high_settled_db 13.9512, gain_margin_low_cold_db 8.35717, gain_margin_low_settled_db 23.7255, phase_margin_deg 76.52, phase_margin_high_cold_deg 104.652, phase_margin_high_settled_deg 77.5114, phase_margin_low_cold_deg 116.7, phase_margin_low_settled_deg 76.52, pump_cold_kohm 8.16544, pump_rin_kohm 492, ugf_high_cold_khz 70.4405, ugf_high_settled_khz 62.2273, ugf_low_cold_khz 20.8642, ugf_low_settled_khz 17.3921, vreg_high_cold_v 0.735857, vreg_high_settled_v 0.736365, vreg_low_cold_v 0.735639, vreg_low_settled_v 0.736377.

Run ff_hot_lv_code_0.0, CPU 15 s: dc_loop_gain_high_cold_db 62.5351, dc_loop_gain_high_settled_db 67.5165, dc_loop_gain_low_cold_db 59.7248, dc_loop_gain_low_settled_db 67.1381, gain_margin_db 7.1752, gain_margin_high_cold_db 7.1752, gain_margin_high_settled_db 15.3739, gain_margin_low_cold_db 7.46469, gain_margin_low_settled_db 24.7945, phase_margin_deg 56.5932, phase_margin_high_cold_deg 87.4037, phase_margin_high_settled_deg 56.5932, phase_margin_low_cold_deg 118.799, phase_margin_low_settled_deg 61.0538, pump_cold_kohm 8.16544, pump_rin_kohm 522, ugf_high_cold_khz 144.248, ugf_high_settled_khz 73.3903, ugf_low_cold_khz 42.7808, ugf_low_settled_khz 22.2943, vreg_high_cold_v 0.445327, vreg_high_settled_v 0.445947, vreg_low_cold_v 0.44442, vreg_low_settled_v 0.445347.

Run ff_hot_lv_code_63.0, CPU 14 s: dc_loop_gain_high_cold_db 56.8633, dc_loop_gain_high_settled_db 71.0722, dc_loop_gain_low_cold_db 54.3194, dc_loop_gain_low_settled_db 67.1448, gain_margin_db 11.2037, gain_margin_high_cold_db 11.2037, gain_margin_high_settled_db 20.1917, gain_margin_low_cold_db 11.4287, gain_margin_low_settled_db 28.2524, phase_margin_deg 57.5187, phase_margin_high_cold_deg 96.4788, phase_margin_high_settled_deg 57.5187, phase_margin_low_cold_deg 108.589, phase_margin_low_settled_deg 64.969, pump_cold_kohm 8.16544, pump_rin_kohm 516, ugf_high_cold_khz 58.8847, ugf_high_settled_khz 44.9385, ugf_low_cold_khz 18.7077, ugf_low_settled_khz 15.284, vreg_high_cold_v 0.735151, vreg_high_settled_v 0.73639, vreg_low_cold_v 0.733513, vreg_low_settled_v 0.735341.

Run ff_hot_wcs_code_0.0, CPU 15 s: dc_loop_gain_high_cold_db 62.7028, dc_loop_gain_high_settled_db 68.1232, dc_loop_gain_low_cold_db 58.4192, dc_loop_gain_low_settled_db 64.8794, gain_margin_db 4.67671, gain_margin_high_cold_db 4.67671, gain_margin_high_settled_db 11.7526, gain_margin_low_cold_db 5.21639, gain_margin_low_settled_db 21.8733, phase_margin_deg 68.9685, phase_margin_high_cold_deg 68.9685, phase_margin_high_settled_deg 72.3944, phase_margin_low_cold_deg 129.376, phase_margin_low_settled_deg 79.2074, pump_cold_kohm 8.16544, pump_rin_kohm 487, ugf_high_cold_khz 197.65, ugf_high_settled_khz 77.9829, ugf_low_cold_khz 48.3589, ugf_low_settled_khz 18.04, vreg_high_cold_v 0.445691, vreg_high_settled_v 0.446215, vreg_low_cold_v 0.444544, vreg_low_settled_v 0.44553.

Run ff_hot_wcs_code_63.0, CPU 16 s: dc_loop_gain_high_cold_db 60.0668, dc_loop_gain_high_settled_db 70.3887, dc_loop_gain_low_cold_db 54.8553, dc_loop_gain_low_settled_db 65.6851, gain_margin_db 8.1969, gain_margin_high_cold_db 8.1969, gain_margin_high_settled_db 16.0169, gain_margin_low_cold_db 8.53044, gain_margin_low_settled_db 25.2457, phase_margin_deg 81.0817, phase_margin_high_cold_deg 112.595, phase_margin_high_settled_deg 81.0817, phase_margin_low_cold_deg 118.691, phase_margin_low_settled_deg 82.3546, pump_cold_kohm 8.16544, pump_rin_kohm 492, ugf_high_cold_khz 46.1199, ugf_high_settled_khz 39.5911, ugf_low_cold_khz 12.2335, ugf_low_settled_khz 11.0633, vreg_high_cold_v 0.733049, vreg_high_settled_v 0.734079, vreg_low_cold_v 0.730957, vreg_low_settled_v 0.732869.

Run fs_hot_code_0.0, CPU 15 s: dc_loop_gain_high_cold_db 65.7062, dc_loop_gain_high_settled_db 72.5504, dc_loop_gain_low_cold_db 65.1986, dc_loop_gain_low_settled_db 73.9808, gain_margin_db 5.51721, gain_margin_high_cold_db 5.51721, gain_margin_high_settled_db 12.5105, gain_margin_low_cold_db 5.83269, gain_margin_low_settled_db 21.987, phase_margin_deg 69.4537, phase_margin_high_cold_deg 81.8693, phase_margin_high_settled_deg 69.4537, phase_margin_low_cold_deg 127.235, phase_margin_low_settled_deg 73.9921, pump_cold_kohm 8.16544, pump_rin_kohm 487, ugf_high_cold_khz 184.573, ugf_high_settled_khz 83.5194, ugf_low_cold_khz 47.3037, ugf_low_settled_khz 21.8314, vreg_high_cold_v 0.445987, vreg_high_settled_v 0.446378, vreg_low_cold_v 0.445788, vreg_low_settled_v 0.446306.

Run fs_hot_code_63.0, CPU 15 s: dc_loop_gain_high_cold_db 63.736, dc_loop_gain_high_settled_db 74.5936, dc_loop_gain_low_cold_db 62.523, dc_loop_gain_low_settled_db 73.7028, gain_margin_db 9.33796, gain_margin_high_cold_db 9.33796, gain_margin_high_settled_db 17.4717, gain_margin_low_cold_db 9.44267, gain_margin_low_settled_db 26.1594, phase_margin_deg 72.8205, phase_margin_high_cold_deg 106.432, phase_margin_high_settled_deg 72.8205, phase_margin_low_cold_deg 115.272, phase_margin_low_settled_deg 75.0691, pump_cold_kohm 8.16544, pump_rin_kohm 492, ugf_high_cold_khz 52.8605, ugf_high_settled_khz 43.8113, ugf_low_cold_khz 15.6117, ugf_low_settled_khz 13.3761, vreg_high_cold_v 0.734667, vreg_high_settled_v 0.735439, vreg_low_cold_v 0.734319, vreg_low_settled_v 0.735318.

Run sf_cold_code_0.0, CPU 18 s: dc_loop_gain_high_cold_db 67.6482, dc_loop_gain_high_settled_db 78.034, dc_loop_gain_low_cold_db 65.6233, dc_loop_gain_low_settled_db 76.9308, gain_margin_db 6.6048, gain_margin_high_cold_db 7.05215, gain_margin_high_settled_db 6.6048, gain_margin_low_cold_db 8.06321, gain_margin_low_settled_db 14.6823, phase_margin_deg 75.1677, phase_margin_high_cold_deg 106.507, phase_margin_high_settled_deg 75.1677, phase_margin_low_cold_deg 126.245, phase_margin_low_settled_deg 100.544, pump_cold_kohm 8.16544, pump_rin_kohm 522, ugf_high_cold_khz 103.581, ugf_high_settled_khz 117.477, ugf_low_cold_khz 20.5482, ugf_low_settled_khz 23.1282, vreg_high_cold_v 0.445898, vreg_high_settled_v 0.446171, vreg_low_cold_v 0.445796, vreg_low_settled_v 0.446185.

Run sf_cold_code_63.0, CPU 23 s: dc_loop_gain_high_cold_db 64.5473, dc_loop_gain_high_settled_db 80.879, dc_loop_gain_low_cold_db 61.2542, dc_loop_gain_low_settled_db 73.9043, gain_margin_db 9.98566, gain_margin_high_cold_db 9.98566, gain_margin_high_settled_db 14.5803, gain_margin_low_cold_db 10.4081, gain_margin_low_settled_db 22.9872, phase_margin_deg 84.3265, phase_margin_high_cold_deg 106.992, phase_margin_high_settled_deg 84.3265, phase_margin_low_cold_deg 111.31, phase_margin_low_settled_deg 88.8396, pump_cold_kohm 8.16544, pump_rin_kohm 516, ugf_high_cold_khz 33.9119, ugf_high_settled_khz 36.307, ugf_low_cold_khz 9.45832, ugf_low_settled_khz 10.0787, vreg_high_cold_v 0.734555, vreg_high_settled_v 0.735143, vreg_low_cold_v 0.734324, vreg_low_settled_v 0.735146.

Run ss_cold_bcs_code_0.0, CPU 19 s: dc_loop_gain_high_cold_db 65.1767, dc_loop_gain_high_settled_db 79.6059, dc_loop_gain_low_cold_db 66.66, dc_loop_gain_low_settled_db 80.0842, gain_margin_db 8.52139, gain_margin_high_cold_db 10.4323, gain_margin_high_settled_db 8.52139, gain_margin_low_cold_db 10.2964, gain_margin_low_settled_db 14.8912, phase_margin_deg 70.1226, phase_margin_high_cold_deg 94.9901, phase_margin_high_settled_deg 70.1226, phase_margin_low_cold_deg 117.011, phase_margin_low_settled_deg 88.8688, pump_cold_kohm 8.16544, pump_rin_kohm 522, ugf_high_cold_khz 85.7667, ugf_high_settled_khz 95.3086, ugf_low_cold_khz 24.8158, ugf_low_settled_khz 26.3248, vreg_high_cold_v 0.445596, vreg_high_settled_v 0.445856, vreg_low_cold_v 0.445537, vreg_low_settled_v 0.445855.

Run ss_cold_bcs_code_63.0, CPU 22 s: dc_loop_gain_high_cold_db 51.3621, dc_loop_gain_high_settled_db 83.4614, dc_loop_gain_low_cold_db 53.0462, dc_loop_gain_low_settled_db 77.7777, gain_margin_db 12.4769, gain_margin_high_cold_db 12.971, gain_margin_high_settled_db 15.1257, gain_margin_low_cold_db 12.4769, gain_margin_low_settled_db 22.8623, phase_margin_deg 68.66, phase_margin_high_cold_deg 94.3913, phase_margin_high_settled_deg 68.66, phase_margin_low_cold_deg 106.148, phase_margin_low_settled_deg 79.7649, pump_cold_kohm 8.16544, pump_rin_kohm 516, ugf_high_cold_khz 40.5846, ugf_high_settled_khz 41.3028, ugf_low_cold_khz 12.4309, ugf_low_settled_khz 12.7639, vreg_high_cold_v 0.735488, vreg_high_settled_v 0.736354, vreg_low_cold_v 0.735483, vreg_low_settled_v 0.73634.

Run ss_cold_hv_code_0.0, CPU 21 s: dc_loop_gain_high_cold_db 69.7656, dc_loop_gain_high_settled_db 78.3838, dc_loop_gain_low_cold_db 69.4955, dc_loop_gain_low_settled_db 78.908, gain_margin_db 4.74166, gain_margin_high_cold_db 4.82773, gain_margin_high_settled_db 4.74166, gain_margin_low_cold_db 6.43927, gain_margin_low_settled_db 13.3467, phase_margin_deg 57.9099, phase_margin_high_cold_deg 92.5388, phase_margin_high_settled_deg 57.9099, phase_margin_low_cold_deg 136.903, phase_margin_low_settled_deg 106.449, pump_cold_kohm 8.16544, pump_rin_kohm 487, ugf_high_cold_khz 179.871, ugf_high_settled_khz 178.127, ugf_low_cold_khz 24.3594, ugf_low_settled_khz 27.856, vreg_high_cold_v 0.44616, vreg_high_settled_v 0.446365, vreg_low_cold_v 0.446108, vreg_low_settled_v 0.446381.

Run ss_cold_hv_code_63.0, CPU 22 s: dc_loop_gain_high_cold_db 67.7723, dc_loop_gain_high_settled_db 81.1739, dc_loop_gain_low_cold_db 66.6159, dc_loop_gain_low_settled_db 76.2895, gain_margin_db 7.47492, gain_margin_high_cold_db 7.47492, gain_margin_high_settled_db 11.9013, gain_margin_low_cold_db 8.37809, gain_margin_low_settled_db 21.311, phase_margin_deg 98.5315, phase_margin_high_cold_deg 117.92, phase_margin_high_settled_deg 100.354, phase_margin_low_cold_deg 117.805, phase_margin_low_settled_deg 98.5315, pump_cold_kohm 8.16544, pump_rin_kohm 492, ugf_high_cold_khz 34.0798, ugf_high_settled_khz 39.4049, ugf_low_cold_khz 8.63442, ugf_low_settled_khz 9.42455, vreg_high_cold_v 0.733997, vreg_high_settled_v 0.734428, vreg_low_cold_v 0.733906, vreg_low_settled_v 0.734459.

Run ss_hot_code_0.0, CPU 15 s: dc_loop_gain_high_cold_db 58.8783, dc_loop_gain_high_settled_db 74.3958, dc_loop_gain_low_cold_db 59.5474, dc_loop_gain_low_settled_db 74.1185, gain_margin_db 7.05985, gain_margin_high_cold_db 7.05985, gain_margin_high_settled_db 10.9698, gain_margin_low_cold_db 7.92391, gain_margin_low_settled_db 19.0369, phase_margin_deg 78.1326, phase_margin_high_cold_deg 109.806, phase_margin_high_settled_deg 78.1326, phase_margin_low_cold_deg 124.989, phase_margin_low_settled_deg 90.5207, pump_cold_kohm 8.16544, pump_rin_kohm 522, ugf_high_cold_khz 80.6803, ugf_high_settled_khz 65.4419, ugf_low_cold_khz 17.3974, ugf_low_settled_khz 16.8675, vreg_high_cold_v 0.446039, vreg_high_settled_v 0.446544, vreg_low_cold_v 0.445876, vreg_low_settled_v 0.446478.

Run ss_hot_code_63.0, CPU 15 s: dc_loop_gain_high_cold_db 46.7738, dc_loop_gain_high_settled_db 77.9294, dc_loop_gain_low_cold_db 47.0704, dc_loop_gain_low_settled_db 72.5794, gain_margin_db 10.7082, gain_margin_high_cold_db 10.7082, gain_margin_high_settled_db 18.0348, gain_margin_low_cold_db 11.1541, gain_margin_low_settled_db 25.2547, phase_margin_deg 76.6678, phase_margin_high_cold_deg 107.023, phase_margin_high_settled_deg 76.6678, phase_margin_low_cold_deg 110.954, phase_margin_low_settled_deg 84.9769, pump_cold_kohm 8.16544, pump_rin_kohm 516, ugf_high_cold_khz 28.6854, ugf_high_settled_khz 28.5425, ugf_low_cold_khz 8.33398, ugf_low_settled_khz 8.80285, vreg_high_cold_v 0.733066, vreg_high_settled_v 0.734698, vreg_low_cold_v 0.732858, vreg_low_settled_v 0.734568.

regstart: regulator start-up with the sequencer edges
-----------------------------------------------------

Bench ``regstart`` at ss_cold_hv, ss_hot, ff_hot_lv, ff_cold, ss_cold_bcs, ff_hot_wcs, sf_cold, fs_hot with code = [0, 63], commit a2cca54+, started 2026-12-21 00:56 UTC, ended 2026-12-21 01:02 UTC, finished.

==============================  =====================  ============  ======
row                             where                  value         unit
==============================  =====================  ============  ======
regulator_startup               ss_cold_hv code=0.0    58.1657       us
regulator_startup               ss_cold_hv code=63.0   75.1982       us
regulator_startup               ss_hot code=0.0        43.0759       us
regulator_startup               ss_hot code=63.0       56.472        us
regulator_startup               ff_hot_lv code=0.0     19.7067       us
regulator_startup               ff_hot_lv code=63.0    25.7503       us
regulator_startup               ff_cold code=0.0       25.4929       us
regulator_startup               ff_cold code=63.0      32.9152       us
regulator_startup               ss_cold_bcs code=0.0   34.9052       us
regulator_startup               ss_cold_bcs code=63.0  45.8391       us
regulator_startup               ff_hot_wcs code=0.0    34.0351       us
regulator_startup               ff_hot_wcs code=63.0   44.1379       us
regulator_startup               sf_cold code=0.0       45.7684       us
regulator_startup               sf_cold code=63.0      60.1985       us
regulator_startup               fs_hot code=0.0        27.2191       us
regulator_startup               fs_hot code=63.0       34.9628       us
regulator_peak                  ss_cold_hv code=0.0    1.05554       %
regulator_peak                  ss_cold_hv code=63.0   0.570888      %
regulator_peak                  ss_hot code=0.0        0.658262      %
regulator_peak                  ss_hot code=63.0       0.455007      %
regulator_peak                  ff_hot_lv code=0.0     0.329344      %
regulator_peak                  ff_hot_lv code=63.0    0.582645      %
regulator_peak                  ff_cold code=0.0       0.519801      %
regulator_peak                  ff_cold code=63.0      0.576889      %
regulator_peak                  ss_cold_bcs code=0.0   0.683879      %
regulator_peak                  ss_cold_bcs code=63.0  0.74803       %
regulator_peak                  ff_hot_wcs code=0.0    0.404447      %
regulator_peak                  ff_hot_wcs code=63.0   0.297296      %
regulator_peak                  sf_cold code=0.0       0.768888      %
regulator_peak                  sf_cold code=63.0      0.558465      %
regulator_peak                  fs_hot code=0.0        0.468141      %
regulator_peak                  fs_hot code=63.0       0.475241      %
==============================  =====================  ============  ======

Run ff_cold_code_0.0, CPU 34 s: bias_supply_off_na 0.219101, bias_supply_on_na 380.91, bleed_off_us 926.2, run_delay_us 2.19966, settle_us 25.4929, vreg_final_v 0.446773, vreg_peak_bleed_pct 0.519801, vreg_peak_pct 0.519801, vreg_peak_start_pct 0.0915753, vreg_release_pct 0.392546, vreg_start_v 0.445888.

Run ff_cold_code_63.0, CPU 40 s: bias_supply_off_na 0.219101, bias_supply_on_na 380.91, bleed_off_us 926.2, run_delay_us 2.19966, settle_us 32.9152, vreg_final_v 0.737557, vreg_peak_bleed_pct 0.576889, vreg_peak_pct 0.576889, vreg_peak_start_pct 0.402047, vreg_release_pct 0.529821, vreg_start_v 0.73638.

Run ff_hot_lv_code_0.0, CPU 20 s: bias_supply_off_na 0.665006, bias_supply_on_na 477.82, bleed_off_us 926.2, run_delay_us 2.19974, settle_us 19.7067, vreg_final_v 0.445691, vreg_peak_bleed_pct 0.329344, vreg_peak_pct 0.329344, vreg_peak_start_pct 0.0754835, vreg_release_pct -0.015285, vreg_start_v 0.445955.

Run ff_hot_lv_code_63.0, CPU 21 s: bias_supply_off_na 0.665007, bias_supply_on_na 477.82, bleed_off_us 926.2, run_delay_us 2.19974, settle_us 25.7503, vreg_final_v 0.735765, vreg_peak_bleed_pct 0.582645, vreg_peak_pct 0.582645, vreg_peak_start_pct 0.378478, vreg_release_pct 0.183497, vreg_start_v 0.736411.

Run ff_hot_wcs_code_0.0, CPU 39 s: bias_supply_off_na 1.02071, bias_supply_on_na 367.815, bleed_off_us 926.2, run_delay_us 2.19965, settle_us 34.0351, vreg_final_v 0.447739, vreg_peak_bleed_pct 0.404447, vreg_peak_pct 0.404447, vreg_peak_start_pct 0.283153, vreg_release_pct 0.353639, vreg_start_v 0.446232.

Run ff_hot_wcs_code_63.0, CPU 37 s: bias_supply_off_na 1.02071, bias_supply_on_na 367.815, bleed_off_us 926.2, run_delay_us 2.19965, settle_us 44.1379, vreg_final_v 0.735466, vreg_peak_bleed_pct 0.297296, vreg_peak_pct 0.297296, vreg_peak_start_pct 0.230946, vreg_release_pct 0.220142, vreg_start_v 0.734118.

Run fs_hot_code_0.0, CPU 45 s: bias_supply_off_na 0.179392, bias_supply_on_na 410.355, bleed_off_us 926.2, run_delay_us 2.19969, settle_us 27.2191, vreg_final_v 0.44784, vreg_peak_bleed_pct 0.468141, vreg_peak_pct 0.468141, vreg_peak_start_pct 0.281965, vreg_release_pct 0.454806, vreg_start_v 0.446392.

Run fs_hot_code_63.0, CPU 48 s: bias_supply_off_na 0.179392, bias_supply_on_na 410.355, bleed_off_us 926.2, run_delay_us 2.19969, settle_us 34.9628, vreg_final_v 0.736978, vreg_peak_bleed_pct 0.475241, vreg_peak_pct 0.475241, vreg_peak_start_pct 0.371253, vreg_release_pct 0.302304, vreg_start_v 0.735471.

Run sf_cold_code_0.0, CPU 55 s: bias_supply_off_na 0.0305599, bias_supply_on_na 201.669, bleed_off_us 926.2, run_delay_us 2.19984, settle_us 45.7684, vreg_final_v 0.447825, vreg_peak_bleed_pct 0.768888, vreg_peak_pct 0.768888, vreg_peak_start_pct 0.301127, vreg_release_pct 0.563123, vreg_start_v 0.446189.

Run sf_cold_code_63.0, CPU 54 s: bias_supply_off_na 0.0305599, bias_supply_on_na 201.669, bleed_off_us 926.2, run_delay_us 2.19984, settle_us 60.1985, vreg_final_v 0.737285, vreg_peak_bleed_pct 0.558465, vreg_peak_pct 0.558465, vreg_peak_start_pct 0.408592, vreg_release_pct 0.45019, vreg_start_v 0.735186.

Run ss_cold_bcs_code_0.0, CPU 55 s: bias_supply_off_na 0.00753638, bias_supply_on_na 232.198, bleed_off_us 926.2, run_delay_us 2.19993, settle_us 34.9052, vreg_final_v 0.446388, vreg_peak_bleed_pct 0.683879, vreg_peak_pct 0.683879, vreg_peak_start_pct 0.167462, vreg_release_pct 0.153432, vreg_start_v 0.445869.

Run ss_cold_bcs_code_63.0, CPU 47 s: bias_supply_off_na 0.00753683, bias_supply_on_na 232.198, bleed_off_us 926.2, run_delay_us 2.19993, settle_us 45.8391, vreg_final_v 0.737056, vreg_peak_bleed_pct 0.74803, vreg_peak_pct 0.74803, vreg_peak_start_pct 0.492291, vreg_release_pct 0.366028, vreg_start_v 0.736386.

Run ss_cold_hv_code_0.0, CPU 45 s: bias_supply_off_na 0.0206533, bias_supply_on_na 220.981, bleed_off_us 926.2, run_delay_us 2.19976, settle_us 58.1657, vreg_final_v 0.450632, vreg_peak_bleed_pct 1.05554, vreg_peak_pct 1.05554, vreg_peak_start_pct 0.393151, vreg_release_pct -0.0261772, vreg_start_v 0.446384.

Run ss_cold_hv_code_63.0, CPU 36 s: bias_supply_off_na 0.0206379, bias_supply_on_na 220.981, bleed_off_us 926.2, run_delay_us 2.19976, settle_us 75.1982, vreg_final_v 0.738978, vreg_peak_bleed_pct 0.570888, vreg_peak_pct 0.570888, vreg_peak_start_pct 0.361905, vreg_release_pct -0.332839, vreg_start_v 0.734474.

Run ss_hot_code_0.0, CPU 23 s: bias_supply_off_na 0.0206708, bias_supply_on_na 253.442, bleed_off_us 926.2, run_delay_us 2.1999, settle_us 43.0759, vreg_final_v 0.448497, vreg_peak_bleed_pct 0.658262, vreg_peak_pct 0.658262, vreg_peak_start_pct 0.48746, vreg_release_pct 0.643269, vreg_start_v 0.446577.

Run ss_hot_code_63.0, CPU 26 s: bias_supply_off_na 0.0206719, bias_supply_on_na 253.442, bleed_off_us 926.2, run_delay_us 2.1999, settle_us 56.472, vreg_final_v 0.736939, vreg_peak_bleed_pct 0.448053, vreg_peak_pct 0.455007, vreg_peak_start_pct 0.455007, vreg_release_pct 0.348746, vreg_start_v 0.734773.

phasegen: phase generator dead times
------------------------------------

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
