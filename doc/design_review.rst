Design review
=============

The plan was reviewed before design by reviewers who had only the requirements and the plan.
Each finding below keeps its failing case, its severity, the fix taken and the test or run
that covers it. Rows R1 to R14 come from the first review, rows C1 to C4 from a second reading
of the plan, rows R15 to R23 from a review of the first cut's netlists and whole-circuit runs, and rows R24 to
R27 from a review of the landing in which the whole macro first settled at every corner, and row
R28 from a later check of the loop through the bleed fade, and row R29 from a reading of the
documents against the specification. A run
named here is a bench of ``signoff/mica_lift.toml`` unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - An off pMOS at zero gate-source voltage conducts about I_s/Vt, so a minimum bypass device
       sets a corner of tens of hertz and several microvolts of noise at ff_hot.
     - serious
     - Once released, the bypass gate is held above both terminals by a lifted hold-off rail, the
       bypass is a thick-oxide device, and every device between VPUMP and VBIAS counts in the
       leakage allocation.
     - ``filter`` (corner_hz, lift_v) and ``noise`` at every corner, bypass cell as transistors in
       the released state.
   * - R2
     - A pMOS pair at 0.3 V into an nMOS mirror cannot lift the pass gate above about 0.5 V, so
       VREG runs away at a light load.
     - serious
     - Mirrored first stage (pair into nMOS diodes, mirrored into an nMOS gain stage with a pMOS
       load) swinging to within 0.15 V of VDD.
     - ``regdc`` at every corner, codes 0 and 63, with the pump load and with the divider alone,
       printing VREG and the pass-gate voltage.
   * - R3
     - 2 pC a pumping edge on 50 pF drops VREG by 40 mV, a 2 to 3% error in pump drive.
     - serious
     - About 0.4 nF of MOS decoupling on VREG, alpha taken from the pump fed by the regulator.
     - ``settle`` logs VREG minimum, mean and maximum (2.9 mV apart over the last 20 periods at
       code 63, tt); ``pump`` (stiff source) against ``settle`` (regulator-fed) alpha. Both run
       at every corner in CI.
   * - R4
     - 8 pF of coupling capacitance puts 0.3 pF on each node, alpha near 0.13, supply current
       near 15 uA.
     - serious
     - One branch of 13 stages, 50 fF coupling capacitors, node capacitance under 0.3 pF.
     - ``pump`` extracts alpha (thesis equation 2.18), 0.015 to 0.025 at every corner in CI;
       ``settle`` gives the supply current at tt.
   * - R5
     - With the gate clamped to the stage output, a cold start puts 2.7 V on switch gates.
     - serious
     - The n-well and the gate clamp follow the higher of the two switch terminals.
     - ``stress`` (long run, ss_cold and ff_hot): cold starts at codes 0 and 63, largest voltage
       across any sg13_lv device, 1.54 V at ff_hot (doc/long_runs.rst).
   * - R6
     - A return from power-down with the bypass open puts 5.6 V across the filter.
     - serious
     - The bypass closes on every enable, the pseudo-resistor is an anti-parallel pair, CODE is
       latched at enable and phases stop before the regulator.
     - ``retn``: code 63, 100 ms power-down with the clock stopped, then enable; and an enable at
       code 0 after code 63. Written, not run yet (pending).
   * - R7
     - A VREG-level bypass phase leaves 0.4 V of drive at code 0 on ss_cold.
     - serious
     - VDD-level bypass phases.
     - ``stress`` (long run) logs the largest abs(VPUMP - VBIAS) during start-up, 0.26 V at
       ff_hot (doc/long_runs.rst).
   * - R8
     - Settle runs of 100 cycles read back the pre-charge.
     - serious
     - Run until the cycle-averaged VPUMP moves less than 0.02% over 20 cycles and take VBIAS from
       an operating point of the filter and load at that VPUMP.
     - ``settle`` from 3% high and 3% low (start_spread_pct, vpump_drift_pct), pending.
   * - R9
     - A 2.1 ms whole-circuit run takes over 20 minutes.
     - serious
     - Release after 1024 clocks, logic in d_cosim, filter tail in the model.
     - CI prints the CPU time of every bench run. The whole-circuit runs cost several
       seconds a clock period, far above the plan's 0.5 s, and are not in CI yet.
   * - R10
     - The HV margin rests on a typical 12 V breakdown figure.
     - serious
     - HV n-wells at least 3 um from p+ ties and from each other.
     - Layout script and DRC, not built yet (listed in signoff/pending).
   * - R11
     - The pass device alone could use the 100 nA power-down budget.
     - minor
     - Per-block allocation.
     - ``powerdown`` at ff_hot.
   * - R12
     - With EN high while VDD ramps, the sequencer state is unknown.
     - minor
     - EN is the reset and must be low until VDD is valid.
     - Icarus reset test (``make logic``); ``wake`` ramps VDD with EN low.
   * - R13
     - A VREF above 0.33 V overstresses an off switch at code 63.
     - minor
     - VREF range 0.285 V to 0.315 V in the datasheet.
     - None, an interface limit.
   * - R14
     - Phase margin is thinnest at code 0.
     - minor
     - Compensation sized at code 0.
     - ``loop`` at codes 0 and 63 on every corner.
   * - C1
     - Re-enabling at a lower code leaves VREG high, because the pump conducts backwards and the
       pass device cannot sink, so READY rises with the output about 30% high.
     - serious
     - A bleed from VREG while BLEED is high, ended 100 clocks before the release. The bleed was
       cut to about 5 uA for the loop's phase margin (R25), and the model then read the output 7.9%
       high at READY after a 5 us power-down at tt, so it is about 10 uA again (61.7 deg at ff_hot
       with it).
     - ``model`` (reenable_error_pct, row model_reenable, at every corner) and the re-enable case of
       ``logic``; ``retn`` in the long runs, pending.
   * - C2
     - A settle run with the bypass released reads back its own pre-charge of VBIAS.
     - serious
     - The figure is the settled VPUMP less the filter's DC drop from an operating point at the
       same load, code and corner, from pre-charges above and below.
     - ``settle`` (start_spread_pct), pending.
   * - C3
     - A hold-off stage one pump step above VPUMP puts an n-well near 11.5 V.
     - serious
     - The lift is set by a capacitive ratio to just over 0.3 V, and the datasheet's top voltage
       counts the lift and the filter drop.
     - ``filter`` (lift_v at every corner).
   * - C4
     - A cross-coupled well pair in the bypass cell leaks between VPUMP and VBIAS at ff_hot.
     - serious
     - No pair in the bypass cell; its n-well is the hold-off rail fed from VPUMP alone.
     - ``filter`` (corner_hz with every device between VPUMP and VBIAS as transistors).
   * - R15
     - Enabled at code 0 after settling at code 63, VBIAS forward-biases the bypass drain into the
       hold-off rail's n-well, nothing pulls the rail down, and READY rises with VBIAS at 6.7 V
       to 6.8 V while the flying node holds 2.5 V across an sg13_lv device.
     - serious
     - The hold-off rail is clamped to VPUMP and discharged while BYPASS is high, and the lift
       clock starts at the release.
     - ``reenable`` at every corner (VBIAS at READY, largest sg13_lv voltage); ``retn`` in the
       long runs.
   * - R16
     - After READY the output creeps down by the pseudo-resistor's DC drop at the load's 1 pA on
       66 pF, 2.1% high 1 s after READY at tt.
     - serious
     - The drop is made as small as the 0.1 Hz corner allows and the creep is stated.
     - ``release`` at every corner (error 1 s after READY), pending while above one step.
   * - R17
     - The loop bench's placeholder load hid a 54.2 degree phase margin with the pump's measured
       439 kohm at ff_hot.
     - serious
     - The loop bench takes the pump's measured input resistance and capacitance
       (benches/pump_load.inc), and the compensation is resized.
     - ``loop`` at codes 0 and 63 on every corner; ``pump`` row pump_input_match ties the table
       to the measured input resistance.
   * - R18
     - Taps from a placeholder law put code 0 at 5.74 V at ss_cold.
     - serious
     - ``make taps`` places the taps from the settled transfer of the whole macro at every
       corner, centred between the corners.
     - ``settle`` at every corner.
   * - R19
     - Whole-circuit transients stop on a NaN from PSP's gate-current branch.
     - serious
     - Gate current, gate-induced drain leakage and impact ionisation off by a generated
       ``altermod`` list in whole-circuit and pump transients, trtol=1 and a 1 fF wire-load floor
       on every node, a generated pre-charge (held by the settle bench's operating point, under
       ``uic`` elsewhere); every branch on in every DC, AC, noise and leakage figure, and the gate
       current added to the supply current.
     - ``pump`` and ``settle`` at every corner; ``regdc`` (vreg_gate_shift_pct); ``pump_gate``
       against ``pump_fine`` in the long runs (same VPUMP within 0.1 mV at tt).
   * - R20
     - At 14 s of CPU a clock period, settle needs 18,000 s a corner and the wake 16,000 s.
     - serious
     - One settle run a code and corner from the no-load staircase, a leaner phase generator,
       and the wake, stress and return runs as recorded long runs.
     - CI prints each bench's CPU time; ``settle`` prints the CPU time a clock period;
       doc/long_runs.rst.
   * - R21
     - Thin-oxide decoupling leaks 0.94 uA at tt and 5.45 uA at ff_hot.
     - minor
     - Thick-oxide or MIM decoupling.
     - ``regdc`` (decoupling leakage), ``settle`` (supply current).
   * - R22
     - A 90 uA start-up step at code 63, ss_cold, drops VREG by 18% for 31 us.
     - minor
     - None required; the start-up runs must show no overstress.
     - ``regstart`` with the pump's start-up draw; ``stress`` in the long runs.
   * - R23
     - With BLEED low VREG stood 0.1 V to 0.3 V above target after enable, so a return with the
       pump still charged could overstress an off switch.
     - serious
     - BLEED is high from enable and the regulator starts softly.
     - ``regstart`` (VREG peak at codes 0 and 63, own row at 2%); the 1 ms return at ff_hot in
       the long runs.
   * - R24
     - With the first-cut pair and mirrors VREG had a 0.9% sigma at ss_cold, so a 3-sigma part
       read 5.66 V at code 0.
     - serious
     - Input pair 16/8 um and mirrors 4/16 um (16 and 4 times the area), the taps re-placed from
       the settled transfer of the extracted core, the offset carried in the output budget.
     - ``regdc`` on 20 fixed-seed mismatch samples at every corner, row
       regulator_dc_mismatch (VREG error at codes 0 and 63 on every sample, at most 1.3%; worst
       1.09% at ff_hot, regdc at commit 889a9ca); the 0.5% row on the nominal run (0.16%).
   * - R25
     - The loop bench printed 49.2 degrees at ff_hot, code 0, with BLEED high, while the locked
       row read only the bleed-low state, and the cold pump's load was never simulated.
     - serious
     - A 5 uA bleed sink (10 uA since C1's model case), a longer bleed-state nulling resistor, and
       the tail boost and short nulling resistor following the fading sink.
     - ``loop`` at every corner and both codes: phase_margin_deg is the least over bleed high and
       low and the settled and cold-pump loads, each printed (least 60.3 degrees, ff_hot, code 0,
       signoff sim at commit 889a9ca, with R28's fade states); planted fault
       tests/faults/nulling_switch_swapped.patch fails that row.
   * - R26
     - The pump and settle benches returned mostly their own start (alpha 0.0085 or 0.0273 from
       two pre-charges at tt, code 63).
     - serious
     - A steady-state search in mica/pss.py from pairs of short runs started below and above
       (with short tests on a synthetic approach), the pump's output resistance from two
       settled loads, and the settle runs started from the pump's steady state. The search
       also showed that the switches had only 0.29 V to 0.39 V of gate drive, which the
       fixed-count runs had hidden; the clamp pair is now thick-oxide (doc/design_notes.rst).
     - ``pump`` in ``signoff/mica_pump.toml`` (rows pump_start_spread and
       pump_loaded_start_spread, at most 0.1% of VPUMP, 0.059% at most in CI; req_kohm printed,
       1.27 to 1.55 Mohm); ``settle`` (settle_start_spread 0.057%; settle_drift 0.027% to
       0.030%, pending: VREG's slow tail after the pump starts); the long-run agreement, rerun
       once, stopped in the search from 3% below (doc/long_runs.rst).
   * - R27
     - Each 10 fF on a pump node lowers the code-0 output by 5.7 mV at ss_cold, and a MIM drawn
       the wrong way up adds about 60 fF a node.
     - serious
     - The drawn core (layout/mica_pump.py): pump node on each MIM's top plate, pumping line on
       the bottom plate, no pump-node wire over the other line, high-voltage wells 3 um apart;
       the taps re-placed from the extracted transfer (``make taps``).
     - ``signoff/mica_pump.toml``: DRC, LVS, extraction and pump_alpha on the extracted core at
       every corner and both codes (0.0065 to 0.0091 against 0.03; schematic 0.0049 to 0.0071);
       ``settle`` on the extracted core (5.818 V to 6.176 V at code 0, 9.811 V to 10.177 V at
       code 63); planted layout fault tests/faults/pump_node_on_metal5.patch fails LVS.
   * - R28
     - While bg faded, the boosted tail met the whole nulling resistor: -28 degrees at ss_cold,
       code 0.
     - serious
     - Boost and short end on sink-current replicas, the boost first.
     - ``loop`` with bg held through the fade; crossings by ``make crossed``.
   * - R29
     - An off switch of any two-phase Dickson stage holds two pump steps, beyond the
       specification's regulated-input limit.
     - serious
     - Thirteen stages keep sg13_lv switches within 1.65 V while pumping; the datasheet states
       the departure.
     - Cold-start stress long run; returns pending.
