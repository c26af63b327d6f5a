Long runs
=========

Whole-circuit transients too long for CI, run by ``make long`` on the schematics with the
PSP branches of the transient list off (README, Verification) and recorded here by
``python3 -m mica.longruns record``. This file is generated, so edit the script, not the file.

wake: enable to release at code 63 with the sequencer in d_cosim
----------------------------------------------------------------

Bench ``wake`` at tt, commit d12d0ef+, started 2026-12-21 03:30 UTC, ended 2026-12-21 06:55 UTC, stopped with exit status 1.

Run tt, CPU not printed: gate_off_cards 388.

Note: Rerun on the schematics (--schematic), with the gate-current list of the transient; it ran without a stop for 3 h 25 min and was stopped by hand after 11,500 s of CPU, short of its end, to free the machine for the CI run of the landing. The rerun at commit 9415b85 had been stopped after about 12,400 s of CPU for the same reason; the whole run needs about 16,000 s to 18,000 s.

Failure: row wake_typical, not measured: 1 of 1 runs gave no value: at tt, ngspice: exit code -15; see build/long/wake/sim/spec/wake/tt/run.log

Failure: tt: the run did not finish

agreement: settle from pre-charges 3% high and 3% low
-----------------------------------------------------

Bench ``agreement`` at tt, commit a85cbbc+, started 2026-12-20 23:56 UTC, ended 2026-12-21 00:04 UTC, stopped with exit status 1.

Run tt, CPU 7 s: no figure printed.

Note: The pump's steady-state searches from 3% above closed at both codes (code 0 at 6.2664 V, code 63 at 10.311 V, spreads 0.059% and 0.059%); the search from 3% below stopped in its fourth pair at code 0, on 'timestep too small' at 3.5 us in run code0_start0.97_pump06, so no whole-macro run followed. The traceback line quoted below is the bench's own: run as a script, mica.settle did not catch the RunError that mica.pump raised, which is mended since.

Failure: agreement tt: the command of bench agreement exited with 1: raise RunError(f"{run_folder.name}: {error} (see {run_folder / 'run.log'})") from None; see build/long/agreement/sim/spec/agreement/tt/command.log

Failure: row settle_agreement, not measured: 1 of 1 runs gave no value: at tt, the command of bench agreement exited with 1: raise RunError(f"{run_folder.name}: {error} (see {run_folder / 'run.log'})") from None; see build/long/agreement/sim/spec/agreement/tt/command.log

return_ff_hot: 100 ms power-down after code 63, then enable
-----------------------------------------------------------

Kept from the previous record: this checkout has no run folder for the case.

Bench ``retn`` at ff_hot with code = [0, 63], commit 457d42c, started 2026-12-20 05:21 UTC, ended 2026-12-20 05:27 UTC, stopped with exit status 1.

Run ff_hot_code_0.0, CPU 392 s: stopped before its end, no figure kept.

Run ff_hot_code_63.0, CPU 208 s: stopped before its end, no figure kept.

Note: Stopped on a NaN 27 us after enable with the gate-current-only list.

Failure: retn ff_hot code=0.0: ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.100037, timestep = 2.5e-15: trouble with node "vdd", tran simulation(s) aborted and 1 more; see build/long/return_ff_hot/sim/spec/retn/ff_hot_code_0.0/run.log

Failure: retn ff_hot code=63.0: ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.100023, timestep = 2.5e-15: trouble with node "vdd", tran simulation(s) aborted and 1 more; see build/long/return_ff_hot/sim/spec/retn/ff_hot_code_63.0/run.log

Failure: row return_devices, not measured: 2 of 2 runs gave no value: at ff_hot code=0.0, ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.100037, timestep = 2.5e-15: trouble with node "vdd", tran simulation(s) aborted and 1 more; see build/long/return_ff_hot/sim/spec/retn/ff_hot_code_0.0/run.log

Failure: row return_gap, not measured: 2 of 2 runs gave no value: at ff_hot code=0.0, ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.100037, timestep = 2.5e-15: trouble with node "vdd", tran simulation(s) aborted and 1 more; see build/long/return_ff_hot/sim/spec/retn/ff_hot_code_0.0/run.log

Failure: row return_ready, not measured: 2 of 2 runs gave no value: at ff_hot code=0.0, ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.100037, timestep = 2.5e-15: trouble with node "vdd", tran simulation(s) aborted and 1 more; see build/long/return_ff_hot/sim/spec/retn/ff_hot_code_0.0/run.log

Failure: ff_hot_code_0.0: the transient stopped before its end, figures not kept

Failure: ff_hot_code_63.0: the transient stopped before its end, figures not kept

return_short: 1 ms power-down with the pump still charged
---------------------------------------------------------

Kept from the previous record: this checkout has no run folder for the case.

Bench ``retn_short`` at ff_hot with code = [63], commit 9415b85, started 2026-12-20 09:42 UTC, ended 2026-12-20 12:18 UTC, stopped with exit status 1.

Run ff_hot_code_63.0, CPU not printed: gate_off_cards 386.

Note: Stopped by hand after 2 h 35 min (about 8,000 s of CPU), before its end, to give the machine to the final CI run; it ran the delay cell from before its repair, so its stress figure would not have stood for the present circuit.

Failure: ff_hot_code_63.0: the run did not finish

pump_gate: pump with gate current on, 1 ns steps
------------------------------------------------

Kept from the previous record: this checkout has no run folder for the case.

Bench ``pump_gate`` at tt, ff_hot with code = [63], commit 3a9b056, started 2026-12-20 07:07 UTC, ended 2026-12-20 07:23 UTC, stopped with exit status 1.

Run ff_hot_code_63.0, CPU 256 s: stopped before its end, no figure kept.

Run tt_code_63.0, CPU 973 s: alpha 0.0152614, cin_pf 1.6351, idd_phase_ua 2.57403, iin_ua 2.25645, rin_kohm 328.709, rin_match_pct 3.88617, vpump_drift_pct 0.0209979, vpump_v 10.2391.

Failure: pump_gate ff_hot code=63.0: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.05128e-05, timestep = 1.25e-21: trouble with node "vdd", tran simulation(s) aborted and 6 more; see build/long/pump_gate/sim/spec/pump_gate/ff_hot_code_63.0/run.log

Failure: ff_hot_code_63.0: the transient stopped before its end, figures not kept

pump_fine: pump with gate current off, 1 ns steps
-------------------------------------------------

Kept from the previous record: this checkout has no run folder for the case.

Bench ``pump_fine`` at tt, ff_hot with code = [63], commit 3a9b056, started 2026-12-20 07:23 UTC, ended 2026-12-20 07:36 UTC, finished.

Run ff_hot_code_63.0, CPU 730 s: alpha 0.0196871, cin_pf 1.68876, gate_off_cards 152, idd_phase_ua 3.34666, iin_ua 2.40401, rin_kohm 308.532, rin_match_pct 4.47912, vpump_drift_pct 0.0141206, vpump_v 10.1979.

Run tt_code_63.0, CPU 704 s: alpha 0.0152614, cin_pf 1.63547, gate_off_cards 152, idd_phase_ua 2.56986, iin_ua 2.25639, rin_kohm 328.718, rin_match_pct 3.88353, vpump_drift_pct 0.0209979, vpump_v 10.2391.

stress: cold start with the bypass on
-------------------------------------

Kept from the previous record: this checkout has no run folder for the case.

Bench ``stress`` at ss_cold, ff_hot with code = [0, 63], commit 9875bb9, started 2026-12-20 10:48 UTC, ended 2026-12-20 11:39 UTC, finished.

==============================  ==================  ============  ======
row                             where               value         unit
==============================  ==================  ============  ======
stress_devices                  ss_cold code=0.0    1.29114       V
stress_devices                  ss_cold code=63.0   1.47701       V
stress_devices                  ff_hot code=0.0     1.53655       V
stress_devices                  ff_hot code=63.0    1.53655       V
stress_gap                      ss_cold code=0.0    0.118494      V
stress_gap                      ss_cold code=63.0   0.118494      V
stress_gap                      ff_hot code=0.0     0.195193      V
stress_gap                      ff_hot code=63.0    0.260987      V
==============================  ==================  ============  ======

Run ff_hot_code_0.0, CPU 2765 s: gap_max_v 0.195193, gate_off_cards 348, lv_max_v 1.53655, vbias_end_v 5.44728.

Run ff_hot_code_63.0, CPU 2730 s: gap_max_v 0.260987, gate_off_cards 348, lv_max_v 1.53655, vbias_end_v 8.91436.

Run ss_cold_code_0.0, CPU 3014 s: gap_max_v 0.118494, gate_off_cards 348, lv_max_v 1.29114, vbias_end_v 5.30439.

Run ss_cold_code_63.0, CPU 3015 s: gap_max_v 0.118494, gate_off_cards 348, lv_max_v 1.47701, vbias_end_v 7.59838.

Note: Every run finished and both rows are met. The worst sg13_lv pair is the drain to bulk of the clock Schmitt input (xphase.xsn1) at ff_hot and a pump switch at ss_cold code 63. The earlier runs of this case read 16.4 V on the bias start-up node (commit 12ce005) and 1.91 V on a delay-cell node (commit 9415b85); both are mended in the circuits and described in doc/design_notes.rst.

return_tt: 100 ms power-down after code 63, then enable
-------------------------------------------------------

Kept from the previous record: this checkout has no run folder for the case.

Bench ``retn`` at tt with code = [0, 63], commit c087855, started 2026-12-20 06:35 UTC, ended 2026-12-20 06:37 UTC, stopped with exit status 1.

Run tt_code_0.0, CPU not printed: gate_off_cards 412.

Run tt_code_63.0, CPU not printed: gate_off_cards 412.

Note: Stopped by hand after about 30 min of CPU, before the enable at 100 ms, to free cores for the settle runs; not rerun in this session.

Failure: row return_devices, not measured: 2 of 2 runs gave no value: at tt code=0.0, ngspice: exit code -15; see build/long/return_tt/sim/spec/retn/tt_code_0.0/run.log

Failure: row return_gap, not measured: 2 of 2 runs gave no value: at tt code=0.0, ngspice: exit code -15; see build/long/return_tt/sim/spec/retn/tt_code_0.0/run.log

Failure: row return_ready, not measured: 2 of 2 runs gave no value: at tt code=0.0, ngspice: exit code -15; see build/long/return_tt/sim/spec/retn/tt_code_0.0/run.log

Failure: tt_code_0.0: the run did not finish

Failure: tt_code_63.0: the run did not finish

agreement_swigate_only: settle from pre-charges 3% high and 3% low, gate-current-only list
------------------------------------------------------------------------------------------

Kept from the previous record: this checkout has no run folder for the case.

Bench ``agreement`` at tt, commit c087855, started 2026-12-20 05:52 UTC, ended 2026-12-20 06:35 UTC, stopped with exit status 1.

Run tt, CPU not printed: stopped before its end, no figure kept.

Note: Run with the gate-current-only list; the code 63 runs stopped on a NaN, as the settle runs of that commit did. Not rerun in this session. The deck also defined start once more after the caller, so both starts ran at 1.0; fixed in 82c75a9.

Failure: agreement tt: the command of bench agreement exited with 1: settle: code63_start0.97: ngspice exited with status 1 (see build/long/agreement/sim/spec/agreement/tt/code63_start0.97/run.log); see build/long/agreement/sim/spec/agreement/tt/command.log

Failure: row settle_agreement, not measured: 1 of 1 runs gave no value: at tt, the command of bench agreement exited with 1: settle: code63_start0.97: ngspice exited with status 1 (see build/long/agreement/sim/spec/agreement/tt/code63_start0.97/run.log); see build/long/agreement/sim/spec/agreement/tt/command.log

Failure: tt: the transient stopped before its end, figures not kept

Failure: tt: the transient stopped before its end, figures not kept

Failure: tt: the transient stopped before its end, figures not kept

Failure: tt: the transient stopped before its end, figures not kept

Failure: tt: the run did not finish

pump_fine_old_start: pump with gate current off, 1 ns steps
-----------------------------------------------------------

Kept from the previous record: this checkout has no run folder for the case.

Bench ``pump_fine`` at tt, ff_hot with code = [63], commit c087855, started 2026-12-20 05:38 UTC, ended 2026-12-20 05:52 UTC, finished.

Run ff_hot_code_63.0, CPU 844 s: alpha -0.0235047, cin_pf 0.111411, gate_off_cards 180, idd_phase_ua 3.31721, iin_ua -1.83318, rin_kohm -405.719, rin_match_pct 181.634, vpump_drift_pct 0.798659, vpump_v 10.6454.

Run tt_code_63.0, CPU 853 s: alpha -0.00456085, cin_pf 1.12025, gate_off_cards 180, idd_phase_ua 2.3955, iin_ua 1.62959, rin_kohm 456.387, rin_match_pct 8.17169, vpump_drift_pct 0.124995, vpump_v 10.4564.

Note: Commit with the pre-charge one stage high and the first switch cell, so the tt figures compare with pump_gate only in part; see the design notes.

pump_gate_old_start: pump with gate current on, 1 ns steps
----------------------------------------------------------

Kept from the previous record: this checkout has no run folder for the case.

Bench ``pump_gate`` at tt, ff_hot with code = [63], commit 457d42c, started 2026-12-20 05:27 UTC, ended 2026-12-20 05:40 UTC, stopped with exit status 1.

Run ff_hot_code_63.0, CPU 99 s: stopped before its end, no figure kept.

Run tt_code_63.0, CPU 594 s: alpha -0.004567, cin_pf 1.12026, idd_phase_ua 2.3999, iin_ua 1.6297, rin_kohm 456.357, rin_match_pct 8.1776, vpump_drift_pct 0.124994, vpump_v 10.4565.

Note: Commit with the pre-charge one stage high and the first switch cell; ff_hot stopped on a NaN at 15.5 us with every PSP branch on, as the tool notes found at ss_cold.

Failure: pump_gate ff_hot code=63.0: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.55131e-05, timestep = 1.25e-21: trouble with node "vdd", tran simulation(s) aborted and 6 more; see build/long/pump_gate/sim/spec/pump_gate/ff_hot_code_63.0/run.log

Failure: ff_hot_code_63.0: the transient stopped before its end, figures not kept

return_ff_hot_first_cut: 100 ms power-down after code 63, then enable, first-cut circuits
-----------------------------------------------------------------------------------------

Kept from the previous record: this checkout has no run folder for the case.

Bench ``retn`` at ff_hot with code = [0, 63], commit 3362eb7, started 2026-12-20 04:27 UTC, ended 2026-12-20 05:45 UTC, stopped with exit status 1.

Run ff_hot_code_0.0, CPU not printed: gate_off_cards 418.

Run ff_hot_code_63.0, CPU 2715 s: stopped before its end, no figure kept.

Note: First attempt, on the first cut's phase generator, regulator, bypass and switch cells, with the gate-current-only list; stopped on a NaN after enable.

Failure: retn ff_hot code=63.0: ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.10018, timestep = 2.5e-15: cause unrecorded., tran simulation(s) aborted and 1 more; see build/long/return_ff_hot/sim/spec/retn/ff_hot_code_63.0/run.log

Failure: row return_devices, not measured: 2 of 2 runs gave no value: at ff_hot code=0.0, ngspice: exit code -15; see build/long/return_ff_hot/sim/spec/retn/ff_hot_code_0.0/run.log

Failure: row return_gap, not measured: 2 of 2 runs gave no value: at ff_hot code=0.0, ngspice: exit code -15; see build/long/return_ff_hot/sim/spec/retn/ff_hot_code_0.0/run.log

Failure: row return_ready, not measured: 2 of 2 runs gave no value: at ff_hot code=0.0, ngspice: exit code -15; see build/long/return_ff_hot/sim/spec/retn/ff_hot_code_0.0/run.log

Failure: ff_hot_code_0.0: the run did not finish

Failure: ff_hot_code_63.0: the transient stopped before its end, figures not kept

return_short_first_cut: 1 ms power-down with the pump still charged, first-cut circuits
---------------------------------------------------------------------------------------

Kept from the previous record: this checkout has no run folder for the case.

Bench ``retn_short`` at ff_hot with code = [63], commit 3362eb7, started 2026-12-20 04:27 UTC, ended 2026-12-20 04:39 UTC, stopped with exit status 1.

Run ff_hot_code_63.0, CPU 753 s: stopped before its end, no figure kept.

Note: First attempt, on the first cut's phase generator, regulator, bypass and switch cells, with the gate-current-only list; stopped on a NaN after enable.

Failure: retn_short ff_hot code=63.0: ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.001055, timestep = 2.5e-15: trouble with node "vdd", tran simulation(s) aborted and 1 more; see build/long/return_short/sim/spec/retn_short/ff_hot_code_63.0/run.log

Failure: ff_hot_code_63.0: the transient stopped before its end, figures not kept

stress_swigate_only: cold start with the bypass on, gate-current-only list
--------------------------------------------------------------------------

Kept from the previous record: this checkout has no run folder for the case.

Bench ``stress`` at ss_cold, ff_hot with code = [0, 63], commit c087855, started 2026-12-20 05:38 UTC, ended 2026-12-20 06:38 UTC, stopped with exit status 1.

Run ff_hot_code_0.0, CPU not printed: no figure printed.

Run ss_cold_code_0.0, CPU 2476 s: stopped before its end, no figure kept.

Run ss_cold_code_63.0, CPU not printed: gate_off_cards 372.

Note: ss_cold at code 0 finished; the other runs were stopped by hand and superseded by the case stress with the transient list.

Failure: ss_cold_code_0.0: the transient stopped before its end, figures not kept

Failure: ss_cold_code_63.0: the run did not finish

Failure: build/long/stress_swigate_only/sim/spec/values.csv is missing
