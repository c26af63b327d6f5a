Design notes
============

Each entry is a failure met while designing MICA-LIFT, with its cause and the fix taken.
Figures are from schematic simulations with ``signoff sim`` unless an entry says otherwise.

Output filter
-------------

Hold-off rail left high on a return to a lower code
   With the filter block settled at code 63 and enabled at code 0 (pump as 6.2 V behind
   1.3 Mohm), VBIAS stayed near 10 V while VPUMP fell, the bypass drain junction charged the
   hold-off rail and nothing discharged it. The rail stood 2.1 V above VPUMP at READY, the
   clamped bypass gate never turned the device on, and VBIAS was 6.81 V (tt) and 6.92 V
   (ss_cold) with 2.6 V to 2.8 V across sg13_lv devices. A pMOS from the rail to VPUMP, gated
   by the bootstrapped gate, now empties the rail whenever the bypass phases push the gate down,
   which they do only while BYPASS is high, and a 0.3/10 um thick-oxide diode clamps the rail to
   about 1 V above VPUMP. With the lift clock held low during the bypass, VBIAS at READY is
   6.196 V at tt, the rail is within 20 mV of VPUMP and the largest sg13_lv voltage is 1.46 V.

Filter operating point with the common option set
   With a 1 fF shunt on every node the filter bench's operating point at ss_cold failed from its
   0.2 V starting drop (the answer is 0.41 V), and a DC sweep of the pump from zero did not
   converge either. The bench now integrates the released, held state for 300 s with large
   steps from VBIAS = VPUMP and starts the operating point from the drop at the end, which also
   makes the start follow vpump_dc at code 0 and code 63. An operating point more than 10 mV
   from the settled run is flagged. The settle bench takes VBIAS from the same procedure at the
   settled VPUMP.

Flat pseudo-resistor curve at ff_hot
   At ff_hot the pseudo-resistor conducts about 3e-11 S, so a current tolerance equal to the
   load's 1 pA leaves the settled drop uncertain by a few millivolts. A 1e-15 A tolerance in the
   300 s run cost 200 s of CPU instead of 4 s, so the benches keep 1e-12 A and a 10 mV
   agreement check. At ff_hot and a small drop the junctions, not the channels, carry most of
   the load current, so the channel-current check only bounds it from above.

Held state off its operating point at crossed corners
   At ss_hot, ff_cold, fs_hot and a slow corner with best-case passives the 300 s released
   transient ended 11 mV to 22 mV from the operating point, and the end moved with the time step
   and the integration method. Each kit cap_cmim has a 55 mohm series resistor. A picoampere
   through it is a difference of about 5e-14 V between two nodes near 10 V, only a few rounding
   steps of a double at 10 V (about 2e-15 V), and the solver's rounding alone moves each branch
   current by a fraction of a picoampere. A forced DC sweep of VBIAS at ss_hot gave a load
   current that jumped by 0.5 pA between 2 mV steps. The filter benches now place the datum on
   the pump side (VSS at minus the pump level), so the filter nodes sit within a few hundred
   millivolts of node 0. The same sweep is then smooth, the transient at ss_hot ends at a drop
   of 96.7 mV against 96.9 mV from the operating point, and all eleven corners of
   ``make crossed`` pass the check.

Output creep after the release
   Held at its released state, the filter leaves VBIAS 2.2% (tt), 4.0% (ss_cold) and 0.1%
   (ff_hot) above its settled value 1 s after READY at code 63, and 3.1%, 6.4% and 0.04% at
   code 0, against one step (0.81%). Within the 0.1 Hz corner, resized fixed devices lower the
   ss_cold drop by at most about 30 mV: a shorter forward device takes the ff_hot corner to
   0.125 Hz, and thin-oxide devices take the ss_cold corner to 0.097 Hz. The drop needs a gate
   bias that tracks process and temperature, so the release row stays pending.

Pseudo-resistor drop at ss_cold
   Long thick-oxide diodes (sg13_hv_pmos 0.3/10 um) met the plan's 0.2 pA zero-bias budget at
   ff_hot, but needed about 0.4 V to carry the load's 1 pA at ss_cold, against 0.09 V at
   ff_hot. The spread moved the output by several percent between corners. The diodes were
   shortened to 0.3/2 um, which still keeps the corner at 0.076 Hz at ff_hot, and the drop is now
   0.41 V (ss_cold), 0.23 V (tt) and 0.013 V (ff_hot) at code 63. The remaining spread is a
   property of subthreshold diodes carrying a fixed current, and the taps are placed at tt.

Thin-oxide bypass device
   A released sg13_lv bypass device left about 2 pA between VPUMP and VBIAS at ff_hot even with
   its gate 0.35 V above both terminals, from gate-induced drain leakage and gate current. The
   bypass device is now sg13_hv_pmos (10/0.45 um), which leaks 0.03 pA in the same state. Its
   drive at ss_cold is lower, but the bypass only has to remove the filter's drop before the
   release, not carry the start-up current, which the anti-parallel diodes also carry.

Hold-off rail that did not lift
   The first lift stage used 0.5/0.5 um diode-connected pMOS and a 50:70 fF capacitive divider.
   The diodes' subthreshold drops ate most of the 0.45 V swing of the flying node, so the rail
   crawled towards VPUMP + 0.2 V. Shorter diodes (1/0.13 um) and a 50:45 fF ratio give a lift of
   0.31 V (ss_cold), 0.34 V (tt) and 0.43 V (ff_hot).

Operating point that was not a solution
   At ss_cold the filter's operating point failed silently and ngspice fell back to a
   pseudo-transient point, which reported a 1.18 V drop with 0.6 uA flowing into a 65 pF node.
   The default gmin of 1e-12 S also puts pA-level currents across every junction, comparable to
   the 1 pA load. The benches now run with gmin = 1e-15 S, start from a node set near the
   answer, and check that the filter's channel currents account for the load current.

Regulator and bias
------------------

Start-up node of the bias pulled to -15 V
   The cold-start stress runs read 11.1 V (ss_cold) and 16.4 V (ff_hot) across the bias's
   start-up pull-up, two 0.15/50 um pMOS in series with their gates on the enable complement.
   The bias alone reproduced it (stress bench's supply ramp and enable, ff_hot). The node between
   the two devices had no DC path and about 1 fF, and when the enable edge turned both devices on,
   the quasi-static PSP card drew the drain share of a 7.5 um2 channel's charge from that node,
   which fell to -15.0 V for about 1 us. The p+ junctions to the n-well at VDD are reverse biased
   at that polarity, so nothing clamped it. The kit's non-quasi-static card (rfmode=1) still gave
   -1.9 V, and a single 100 um device gated by the enable complement moved the dip to its drain,
   kick, which fell to -0.57 V. The pull-up is now a 0.3/20 um thick-oxide pMOS with its gate on
   VSS, always on so its channel never forms at the edge, in series with a minimum sg13_lv switch
   next to kick. On the bias alone the switch node stays within the supply and kick never falls more
   than 16 mV below VSS at tt, ss_cold and ff_hot, the core reaches the same operating point, and the kick
   current is 35 nA (ss_cold) to 120 nA (ff_hot); regdc, regstart and powerdown gave the same
   figures as before at the three corners.

Thin-oxide decoupling on VREG
   The 0.4 nF of sg13_lv_nmos gate on VREG leaked 0.94 uA at tt and 5.45 uA at ff_hot. It is now
   sg13_hv_nmos gate (10/10 um, m=1150, 115,000 um2 under the pump and filter MIM), which has no
   gate current. Its gate is near the thick-oxide threshold at code 0, so it gives 0.39 nF to
   0.45 nF at code 63 but only 0.12 nF to 0.28 nF at code 0. cap_cmim would have needed
   267,000 um2.

Phase margin lost with the decoupling leakage
   With the pump's input at 439 kohm the margin was 53.9 degrees at ff_hot. Removing the
   thin-oxide gate current took 1 uA to 5 uA of load off the pass device, and the margin fell to
   49.2 degrees, because the output pole of a pass device carrying 1.3 uA to 2 uA lies near
   15 kHz. The nulling resistor was raised from 408 kohm to about 1.1 Mohm, which places its zero
   near that pole, and the margin was then 67.4 degrees at ff_hot.

Nulling resistor too large while bleed is high
   With 1.1 Mohm the loop had a negative margin while bleed was high, because the boosted tail
   and the bleed current lift the crossover to several hundred kilohertz, where the resistor
   flattens the gain. A transmission gate driven by bleed then shorted all but 80 um of the
   resistor, which gave 45 to 93 degrees while bleed was high.

Pass device that started fully on
   The Miller capacitor was emptied in power-down, so the pass device started fully on and VREG
   overshot at enable (R23). The capacitor is now held charged in power-down (gate at VDD, x at
   VSS), so the pass device starts off and the first stage releases it at its slew rate. The
   peak at enable is 0.49% or less, and the settling time grew to 88 us at ss_cold.

Bleed sink switched off in one step
   The bleed sink carried 30 uA to 40 uA. When BLEED fell at count 924 the pass device had to
   drop its current by a factor of 15 to 20, and VREG rose 8.4% at tt, code 63, because the gate
   has to move about 0.1 V and the light-load loop cannot do that within the 100 clocks before
   the release. The sink is now about 1.7 uA, and its gate falls through 8 Mohm onto a
   2,400 um2 thick-oxide capacitor, so its current fades over some 30 us. The peak is 0.85% or
   less.

Fade capacitor referred to VDD
   The first fade capacitor was a thick-oxide pMOS to VDD, which also carried the Miller
   capacitor's recharge through the nulling resistor, and the power-down bench read 40 nA
   instead of 6.6 nA at tt. The fade capacitor now goes to VSS, and a small thick-oxide nMOS
   holds x at VSS in power-down, so the capacitor charges with the supply.

Sequencer co-simulation in regstart
   Running the sequencer RTL in Icarus with a 1 MHz clock for 1.07 ms cost 346 s of CPU.
   Sources with the RTL's timing, through kit buffers, give the same figures in 20 s to 30 s,
   so regstart uses them and seqio keeps the co-simulation.

Regulator offset against the output budget (design review R24)
   With a 4/2 um input pair and 2/8 um mirrors, regdc on fixed-seed mismatch samples gave a
   VREG sigma of 0.9% at ss_cold, so a 3-sigma part read 5.66 V at code 0. The pair is now
   16/8 um (128 um2, 16 times the area) and the mirrors 4/16 um (64 um2, four times), all in
   weak inversion, where the mirrors' threshold error counts almost as much as the pair's. On
   20 fixed-seed samples a corner, VREG has a sigma of 0.33% to 0.40% and the worst sample is
   1.12% off (ff_hot), against the 1.3% that the output budget leaves the regulator (regdc,
   regulator_dc_mismatch, schematic). The kit's rhigh mismatch draw is centred on +1 sigma
   rather than on zero, so the code-63 mean moves by +0.45% under mismatch; the row judges
   each sample with that shift in it.

Phase margin while bleed is high (design review R25)
   The loop bench's row read only the bleed-low state; with bleed high it printed 49.2 degrees
   at ff_hot, code 0, still with the settled pump as load rather than the cold pump's 8.24 kohm,
   because the boosted tail lifts the crossover
   towards the output pole of a pass device that the 1.7 uA sink hardly loads. The sink was raised
   to about 5 uA (0.9/20 um), which moves that pole up with the boosted crossover, and the
   bleed-state nulling resistor to 160 um of rhigh (about 0.47 Mohm) from 80 um, whose zero had sat
   above the crossover. The least margin over bleed high and low and the settled and cold loads
   was then 74.5 and 81.7 degrees at tt, 84.3 and 92.7 at ss_cold and 60.5 and 63.6 at ff_hot
   (codes 0 and 63; loop).

VREG rise as the larger sink faded
   With the 5 uA sink, VREG rose by 1.6% while bg faded, because the tail boost and the short
   nulling resistor were switched off by bleed itself, so the unboosted loop had to follow the
   rest of the fading load. Both then followed bg through a thick-oxide inverter, which held the
   boost until bg neared the sink's threshold; the peak from enable through the bleed fall was
   0.91% or less (regstart). The next entry replaces that inverter.

Loop unstable while the bleed gate faded
   With bg held at points of its fade and BLEED low, the loop read -28 degrees at ss_cold, code 0,
   bg 0.78 V, and 50 to 52 degrees at tt and ff_hot (loop, commit ccc0e09 on the earlier
   regulator). The short across xrz2 opened once bg fell below VREG plus an nMOS threshold while
   the boost held until the inverter's threshold, so the boosted tail met the whole 1.1 Mohm
   resistor. The regulator's own bench had held bg at a rail. A short that followed the boost's
   inverter left the boosted loop with no sink at that threshold (43 to 48 degrees at the fast hot
   corners) and a partly open short in the inverter's transition (7 degrees at ff_cold). One
   comparator for both held every static state but ended the boost and the short in one instant,
   which kicked VREG by up to 31 mV peak to peak. Two replicas of the sink against five and two
   bias units now end the boost near 60 units of sink and the short near 24, so the boost ends
   first and while the sink still holds the output pole up, at a point that follows the bias
   current and so the boosted crossover. The bleed-state part of the nulling resistor is 140 um,
   because 160 um left the boosted loop gain flat near 0 dB up to the output pole at cold corners
   with a 1.32 V supply (49.8 to 54.0 degrees with BLEED high). The replicas have their own
   thick-oxide foot: sharing xb1's source node let the operating point fall back to a transient
   one at some fade points, which the bench now catches by VREG. The least margin is 60.3 degrees
   at ff_hot, code 0, where the boost ends, and 59.4 degrees at ff_hot_lv (loop at commit 889a9ca
   and its crossed-corner run).

Start-up run that stopped where the boost ended
   With the comparators' sharp edges on the boost switch and the short, regstart stopped on
   "timestep too small" at the boost's end in 8 of 34 runs, a NaN in PSP's branches; with gate
   current alone off it still stopped. regstart now runs with the transient list (gate current,
   GIDL and impact ionisation off), as the whole-circuit runs do, and holds 88.2 us and a 1.60%
   peak (ss_cold). At the cold corners the power-down operating point that starts regstart,
   regdc's power-down run and the model's regulator rise now comes from ngspice's transient
   fallback, which signoff notes; in each the enable or the measurement follows a transient in
   power-down.

False operating point in a mismatch sample
   From zero, the operating point of one rhigh mismatch sample found a state with the bottom
   string segment at 0 V and VREG 8% high, which read as a large regulator error. regdc now
   gives VREG a nodeset at its target and stops with an error when the tap ratio moves with the
   load, which it cannot do in a true operating point.

Mirror foot in power-down
   The mirror branches' new 4/16 um devices let 0.8 nA through an lv nMOS foot in power-down at
   ff_hot; the foot is now a thick-oxide device, and the power-down current is 195.9 nA at
   ff_hot.

Phase generator and pump
------------------------

Phase A rose before its pumping line
   A and the line were driven from the same envelope node through buffers of equal depth, and
   the A buffer was the faster one, so A crossed its midpoint 0.2 ns to 0.5 ns before the line.
   The hand-off between the lines was one gate delay against a 3 um pull-down on 4.5 pF, so PV
   and NV overlapped by up to 0.21 ns. A now has a weak pull-up (2/0.5 um) and a strong
   pull-down, each line envelope is held by the A line itself, and the line pull-downs are 8 um.

Lift clock ran with the bypass on
   The lift inverters followed the clock alone, so the hold-off rail was pumped while the bypass
   was closed. Lift is now NOR(clock, BYP), low while BYP is high and in the safe state.

Schmitt hysteresis of 0.58 V
   Three nMOS in series against two pMOS put the clock input's rising trip at 0.89 V and its
   falling one at 0.31 V. A wider nMOS stack and smaller feedback devices give 0.69 V and 0.39 V
   at tt, and 0.74 V and 0.19 V at ss_cold.

B pull-down timing that depended on the bench load
   Once the switch gates float, B carries only its wire and a few femtofarads a cell, so a weak
   nMOS brought B down 0.2 ns after A in the pump, while the phasegen bench's lumped 367.5 fF
   hid it. The pull-down gate now ramps through its own RC cell (0.15/4 um into 10 fF), which
   does not depend on the line load.

Line hand-off shortened too far
   A single-gate line envelope saved 2% of the time points but left 0.07 ns between the lines,
   so it was not kept. The phase generator now takes about 390 points a clock period with the
   pump as load, against 465 for the first cut, and 3.3 s of CPU a period at tt with the pump,
   against 4.1 s; three recorded attempts did not reach the 6 s a period goal for the whole macro.

Schmitt-type delay cells in transient runs
   The first phase generator used three Schmitt-type RC delay cells a half period, with the
   hysteresis feedback on the slow RC node. In ngspice each hysteresis snap on a slow ramp cost
   tens of Newton iterations and many rejected steps: the phase generator alone took about 1000
   time points and 4,000 to 11,000 iterations a clock period, and runs stopped with "timestep
   too small" at the clock gate and delay-cell nodes. A Schmitt trigger fed from the RC node
   behaved the same. The first cut now uses plain current-starved RC delay cells and keeps the
   Schmitt input on the clock, whose 2 ns edges pass the fold quickly. A is synchronised with its
   pumping line, as in the thesis (section 2.5.4), so each half period needs one delay cell
   instead of three. The delay cells were later made Schmitt-type again (next entry).

Schmitt restoring stage in the delay cell
   With the present transient options (gear, trtol=1, a 1 fF shunt on every node, the
   transient gate-current list) the delay cell's restoring inverter was replaced by a
   six-transistor Schmitt trigger fed from the RC node. Three attempts were recorded on the
   phasegen bench (10 us, whole-macro options for the cost). With thin-oxide feedback devices
   (0.15/0.5 um) the hysteresis was 0.16 V at tt and the phase generator took 1.2% more time
   points and 5% more Newton iterations than the plain cell, with no stop at any corner, but
   the power-down current at ff_hot rose from 114.8 nA to 124.1 nA, because each feedback
   device holds the full supply when off. Longer stack devices (0.5 um) left it at 123.3 nA.
   Thick-oxide feedback devices bring it back to 114.7 nA. At 0.3 um they gave only 23 mV to
   58 mV of hysteresis, so they are 1 um wide, which gives 94 mV to 119 mV over the three
   corners, 0.7% to 2.1% more time points and 4% to 6% more iterations than the plain cell.
   The four phase rows are met at every corner, and B to A grows from 12.4 ns to 15.9 ns at
   ff_hot.

MOS capacitor in the delay cell
   The delay cell's capacitor was a pMOS with source, drain and bulk on VDD. Its capacitance
   changes steeply as the delay node passes its threshold, and several runs of the pump with its
   phase generator stopped with "timestep too small" at node vdd while a delay node crossed
   that region. The capacitor is now an 18 fF cap_cmim, which is linear and has no gate leakage
   in power-down.

Pump pre-charge one stage high
   The pump bench pre-charged node k to VREG (1 + k/(1 + alpha)), its level with its pumping
   line high, but under ``uic`` both lines start low, so the chain held one VREG step too many.
   VPUMP rose to about 15 VREG at the first line edge and drained back into VREG over more than
   100 periods, which showed as an output above 14 VREG at code 0, a negative input current
   and a result that depended on the start. Node k now starts at VREG (1 + (k - 1)/(1 + alpha))
   with VPUMP at the top step.

Delay-cell node kicked outside the supply
   With the bias start-up mended, the cold-start stress run at ff_hot read 1.91 V across the
   pull-up of the first delay cell (1.48 V at ss_cold). The cell's 0.15/16 um pull-down had
   its gate on the request, so each edge moved a 2.4 um2 channel's charge onto the 18 fF delay
   node, which went 0.59 V below VSS (held there by the drain junction) and 0.52 V above VDD.
   The long device now has its gate on VDD and sits below a minimum switch, so its channel never
   forms or empties at an edge. It is a thick-oxide device, because a thin-oxide gate held at VDD
   raised the power-down current at ff_hot from 197 nA to 233 nA (196 nA now), and it is 2 um
   long, because at 16 um the slow fall of the delay node added 0.2 uA of crossover current in
   the restoring stage at tt; the dead times moved by less than 0.15 ns with its length. The kick had lengthened the B-rising to A-falling dead time, which
   fell from 12.4 ns to 6.1 ns at ff_hot, so the pull-up is now 5 um long instead of 2.5 um. On
   the phase generator bench the delay node stays within 0.1 V of the supply rails at tt,
   ss_cold and ff_hot, and that dead time is 12.3 ns at ff_hot, 15.0 ns at tt and 21.2 ns at
   ss_cold.

Scrambled first step of a pump run
   At ff_hot a start that did not match the line state gave a first accepted point far from
   the pre-charge (PV at 0.9 V, BO at -1 V, a well 4 V low), and VPUMP fell to 5.2 V within
   100 ns before climbing back at the chain's slow rate, which looked like a second operating
   state. Runs now start at full supply with the pump on the line-low staircase, the other
   blocks in their operating point and RUN low, so the phases start from the safe state.

Floating well in the bootstrapped switch
   The well and the gate's off level were picked by a pair gated from in and out. During the
   transfer in equals out, so the well stayed at out's high level and drifted by leakage. The
   transfer overdrive was only 0.9 VDD - VREG (0.23 V at ss_cold, code 63), and the output
   sagged to 10.25 V. The well and the clamp pair now sit on out, which is never below in once
   the pump runs (10.35 V). During a start from zero the in-to-well junction can conduct while
   in is above out, which loses some current to the substrate through the parasitic pnp; that
   is not modelled.

Switch gates that kept the last half-period's level
   The first search for the periodic steady state of the extracted pump did not close at
   ss_cold, code 63: two runs started 48 mV apart each moved by only 0.025 mV in 8 periods,
   and a 30-period run of the schematic crept by 0.03 mV a period. A trace of every switch
   showed why: switches 1 to 13 reached only 0.29 V of gate drive at ss_cold (0.39 V at tt),
   against about 0.9 VDD by design, and only switch 14, whose output is VPUMP and has no line,
   reached 0.96 V. Each switch's output node falls by VREG with its own line just before the
   switch's transfer, while its clamp phase A is still low, and the gate has to follow it down
   through xp1. The thick-oxide diode added for the cold start (next entries) held x within
   about 0.5 V of out, which left xp1 too little drive, so the gate stayed up to 0.8 V above
   its output, held there by the drain junction, and the transfer lost VREG of its drive. The
   same fault had hidden behind the fixed-count runs that read back their start (design review
   R26). The clamp pair is now thick-oxide (xp1 2/0.45 um, xp2 1/0.45 um), which lets x sit
   0.9 VDD + VREG below out without overstress, and the diode is gone. The gates of the seven
   switches on a B line then move down with their outputs at the line fall and kicked the B
   line, which floated between its pull-up and the slow pull-down ramp, 0.36 V low, so B's
   pull-up now lets go only when the ramp nears the pull-down's threshold. The gate drive of
   switches 1 to 13 is now 0.85 V at ss_cold, code 63, and 1.0 V at tt (schematic, 8-period
   runs from the same start); the four dead-time rows hold at every corner (phasegen).

Clamp node overstress at the line edge
   With the well on out, x falls with A just before out steps up by VREG, and out - x reached
   1.654 V at ff_hot, code 63. The clamp diode was widened from 0.3 um to 1 um so x follows the
   step (peak 1.445 V). Since the clamp pair became thick-oxide, out - x bears on no thin gate.

Switch-cell clamp node left behind at start-up
   In the bootstrapped switch, the clamp node x is only tied to the well node w while the gate is
   pushed down. During a cold start w rises every cycle and x was left up to 1.9 V below it,
   above the 1.65 V sg13_lv limit. A thick-oxide diode-connected pMOS from w to x then held x
   within about 0.7 V of w. That diode took the switch's gate drive away in steady state and is
   gone; x now drives thick-oxide clamps, which stand its full swing (Switch gates that kept the
   last half-period's level).

Bottom-plate estimate ten times too high
   The pump's stage capacitors first carried a 5% bottom-plate estimate, which put 4.8 uA of the
   5.5 uA VREG current at code 63 into bottom plates. The kit's extraction rules give 7 aF/um2
   for Metal5 over substrate against 1.5 fF/um2 for the MIM, which is 0.5%, and the estimates
   were cut to 50 fF a stage.

Phase lines kicked above VDD
   Each A and B line drives seven 50 fF coupling capacitors whose other plates follow the pump
   nodes, so every pumping edge couples a few hundred femtocoulombs back into the line. With
   minimum buffers the line rose past VDD by a junction drop, and the forward-biased drain
   junctions of the buffers stopped runs with "timestep too small" at node vdd. The final
   buffers are now 16/8 um (about 200 ohm) with a 100 fF estimate for the 800 um line. Their
   off-state leakage raised the power-down current at ff_hot from 119 nA to 268 nA, against the
   100 nA stretch limit. No fix is in place yet; longer or stacked output devices gated by RUN
   are the next step.

Simulator tolerances
   Loosening chgtol to 1e-11 or vntol to 1e-5 made the whole circuit run five times faster but
   let VREG sag by 10% over 12 us, against a reference run at reltol 1e-4. The regulator's
   high-gain nodes need the default vntol and chgtol, so every simulation keeps them.

Settle runs that read back the regulator's start
   A settle run that ramped the supply from zero left VREG 8% high at code 63 and 11% high at
   code 0 after 20 periods, because the regulator was still recovering from its start when the
   phases began. The settle bench now first takes the operating point of the regulator, its
   bias and the divider at the code with the pump's measured input resistance as load, and the
   transient starts at full supply from that state, with the pump and filter pre-charged and the
   phase generator starting from zero with RUN low. The phase generator's own held state is not
   used, because that operating point does not converge at ss_cold.

Pre-charge emptied at the first step under uic
   The settle runs at ss_cold drifted by 0.025% in their last 20 periods, and a 160-period
   trace showed VREG still rising 0.1 mV every 10 periods. A 20-period trace showed why: VREG
   was 0.005 V at the first accepted point and the regulator restarted, overshot to 0.83 V and
   came down at the load's rate. Under ``uic`` the kit's OSDI models (PSP and the rhigh model)
   start from zero charge whatever the .ic, so a node held mostly by device capacitance loses
   its pre-charge at the first step; a 0.7 V .ic on a MOS capacitor alone read 2.6 mV at the
   first point, while a plain capacitor kept it. Holding VREG for 20 ns did not help, because
   the pass-device gate and the divider nodes lost theirs too. The settle bench now starts from
   an operating point that holds the pre-charged nodes (no ``uic``), which converges at every
   corner with the transient gate-current list, and VREG stays within 0.5% of its settled value
   from the first period. The cold-start long runs keep ``uic``, because they start from a zero
   supply where zero charge is the true state. The drift row still misses at 100 periods (0.03%
   to 0.05%), now for a reason in the circuit: after the first periods VREG undershoots its
   final value by about 0.1% and returns over more than 100 periods, a slow tail of the
   regulator that the loop bench's phase margin does not show. The pre-charge staircase takes
   the parasitic ratios of 200-period settle runs (benches/pump_load.inc).

VPUMP drift that follows VREG's slow tail
   With the pump started at its periodic steady state, the settle runs on the extracted core
   still drifted by 0.020% to 0.029% over their last 20 of 40 periods (make taps run, three
   corners), against the project's 0.02% row. A 20-period run before the settled one, whose
   fitted approach with the pump's own time constant moved the start, did not help: at tt the
   moved start was the same within 0.5 mV, and at ff_hot, code 0 it moved 14 mV down and the run
   then rose. A 40-period trace at tt, code 0 saving VREG and the hold-off rail showed the cause:
   VREG starts 0.17% below its resistive-load operating point when the pump's edges begin and
   climbs back by 0.6 mV over 40 periods, more slowly towards the end, and VPUMP follows it at a
   nearly fixed ratio (13.917 at the first period, 13.904 at the 40th). It is a slow tail of the
   regulator after the step from a resistive to a pumped load, not a start of the pump away from
   its steady state. The first run was dropped, which saves about a quarter of the bench's CPU,
   and settle_drift stays pending with this reason (signoff/pending).

Taps from the settled transfer
   The first taps followed a placeholder law. ``make taps`` now runs the settle bench at the
   three corners and places the 64 taps so that each code's VREG lies midway between the VREG
   that each corner would need, which centres the corner spread of the pump gain and of the
   filter drop (0.38 V to 0.41 V at ss_cold against 0.01 V to 0.02 V at ff_hot). Before the
   move the settled output was 5.82 V to 6.14 V at code 0 and 9.82 V to 10.21 V at code 63; the
   move shifted VREG by +0.18% at code 0 and -0.27% at code 63.

Whole-circuit runs that stop with "timestep too small"
   Runs of the pump with its phase generator, and of the whole macro, stopped with "timestep too
   small" 10 ns to 14 ns after a clock edge, after 2 us to 91 us. Extra breakpoints, other
   integration methods, more Newton iterations, a maximum step or rshunt did not cure it. The
   cause is a NaN that PSP's gate-current branch (model switch swigate) returns in a Newton
   iterate. The kit's PSP build has no Newton limiting, and once an iterate holds NaN every
   smaller retry fails too. The message names node vdd only because vdd is the first unfixed node
   in matrix order. Whole-circuit and pump transients now switch gate current off in every MOS
   model card (``altermod CARD swigate=0``). The kit scopes each card to its device subcircuit,
   so mica/gatecurrent.py writes the list of cards from the netlist into build/gate/ and reads
   every card back in the run, which stops the run if one was not set. Gate current alone was not
   enough, so every simulation runs with gear integration, trtol=1 and 1 fF from every node to
   ground (cshunt), which is the schematics' wire-load floor (signoff/parts/mica_cells.toml).
   The ss_cold operating point of the pump fails from a second NaN source, so these transients
   start from a zero supply with ``uic`` and an .ic pre-charge written by mica/precharge.py for
   every pump node, switch-cell gate, well and clamp node and cap_cmim internal node. Gate
   current stays on in every DC, AC, noise and leakage figure; the settle bench adds the gate
   current of the blocks an operating point can hold to its supply current, and the long runs
   compare the pump with gate current on and off.

Whole-macro runs that still stopped with gate current off
   With gate current alone switched off, the settle runs at code 63 stopped on a NaN at 35 us
   (tt) and 83 us (ff_hot), the wake at 250 us (tt), and the returns from power-down at ff_hot
   11 us to 27 us after enable, while the code 0 and ss_cold runs went through. The same tt
   settle deck with gate-induced drain leakage (swgidl) and impact ionisation (swimpact) also
   switched off ran past the stop. The transient lists (``build/gate/*_tran.inc``) therefore switch
   all three PSP branches off. All three are leakage or breakdown currents, far below the pump's
   microamperes, and the pump_gate and pump_fine long runs compare the pump with all three on
   and off at the same 1 ns steps. DC, AC, noise and leakage figures keep all three on.

Benches
-------

Settle bench that named the macro
   The settle bench listed mica_core as its cell, and a listed parent hides the layouts below it,
   so its runs held the schematic pump although the pump's layout key was set. The cells list now
   holds the leaf blocks (with the phase generator and the filter as the parents of their own
   undrawn cells, since a cell listed twice stopped the bench on a subcircuit defined twice), the
   decks include circuits/mica_core.spice themselves, and the extracted pump's devices
   (pre_layout=0) stand in the settle runs' netlist.

Steady-state search from a start 3% away
   Once the pump bench's first pairs were narrowed to 0.15% of the guess, for a table that places
   them within a few millivolts, the long-run agreement case, which starts the search 3% below,
   stopped with "no pair closed in 6 rounds": a pair that does not bracket may move the centre
   only eight half-widths past its starts, about 30 mV a round against 160 mV to go. Such a
   clamped step now doubles the half-width, so the reach grows each round; a unit test starts
   3% above and below with the narrow first pair.

Loaded search started from the wrong level
   The second load's first pair starts from the captured states moved down by the table's output
   resistance times 100 nA and by the load's sag on the output node over a half-period. With the
   first tables (2.92 Mohm at tt, code 63) and the bench's 1.3 pF alone for the sag, the pair
   started 190 mV below its steady state and the search took five pairs. The table now holds the
   extracted pump's resistances (1.27 to 1.54 Mohm), and the sag uses 1.75 pF, the output node
   with the last switch and its wiring, from the captured sag at tt.

Crossed-corner runs from a stale target file
   The crossed-corner suite was started with ``python3 -m mica.longruns run --suite crossed``
   rather than ``make crossed`` just after the taps moved, so build/taps/vreg.inc still held the
   previous taps' VREG targets (1.0% higher at code 0, 0.9% at code 63). regdc then read a 1.0% to
   1.2% VREG error at every crossed corner and regstart its peaks against the old targets, and the
   pump bench ran at the old VREG. regdc, loop and regstart were run again after ``make
   generated``; the pump's crossed runs keep the old VREG, which moves VPUMP by about 1% but not
   the parasitic ratio, the input match or the start spreads that they judge
   (doc/crossed_corners.rst).

Failed pump run in the settle bench's search ended in a traceback
   Run as ``python3 -m mica.settle`` the module is ``__main__``, whose RunError is another class
   than the one mica.pump raises, so a stopped pump run escaped the bench's handler. The first
   mend caught both classes; the script now runs ``main`` through the imported module, so there is
   one class and one handler.

Wake long run on the extracted pump
   The wake deck includes a gate-current list written by ``make generated`` from the schematics,
   while ``signoff sim`` put the extracted pump's flat netlist in its place, so ngspice stopped at
   once on ``no such device or model name xdut.xcore.xpump.xsw1.xsw:sg13g2_lv_pmos_psp``. The
   long runs whose decks name or probe schematic devices (wake, returns, stress and the fine pump
   run) now run with ``--schematic``, which the record's heading already stated.

Re-enable at a lower code with a 5 uA bleed
   The model's re-enable case (code 63 settled, EN low for 5 us, enabled at code 0) read the output
   7.9% above code 0's settled value at READY at tt. The pump's switches conduct both ways, so the
   output's charge (about 0.44 nC over its 110 pF) comes back into VREG as about 14 times as much
   (6 nC), and the pass device cannot sink it. The bleed that design review C1 called for had been
   cut to about 5 uA for the loop's phase margin (R25), which removes 4.6 nC in the 924 clocks while
   BLEED is high. The bleed device xb1 is now twice as wide (about 10 uA). On the schematic the loop
   then gives at least 61.7 deg (ff_hot, code 0), the regulator start 89.3 us and the VREG peak
   1.62% at ss_cold (signoff sim loop regstart at the three corners).

Filter law refused for a leakage offset
   The model stopped on the first real parameter file because it asked every point of the
   pseudo-resistor's current to take the sign of VPUMP - VBIAS. Leakage into VBIAS puts about 1 fA
   through the pair at zero drop, so the current crosses zero near -3.6 mV at tt. Only the ends of
   the sweep are now held to the sign of the drop.

Pump runs at the table's VREG
   benches/pump.inc set vin from the tap table after the pump and settle benches had set it from
   the loaded VREG, and ngspice keeps the last definition, so the settle bench's pump search ran
   about 50 uV off the regulator's loaded level at tt (0.7 mV of VPUMP at code 0). The include no
   longer sets vin; each deck does.

Divider ratios from a deck of their own
   VREG at the inner codes is taken from the regulator's operating points at codes 0 and 63 and
   the divider's ratio at every code, read by a continuation sweep of the code through the switch
   tree (64 operating points of the whole regulator took about 100 s of CPU). With the divider
   alone in that deck every mismatch sample failed the check that the sweep and the operating
   points agree at the ends (0.67298 against 0.67350 at code 0), because ngspice draws a sample's
   mismatch instance by instance in netlist order, so the divider drew other values there. The
   sweep's deck now instantiates the bias and the regulator ahead of the divider as the regulator's
   deck does, with every pin grounded. Forcing VREG beside a live regulator, in the same deck or
   with EN low, stopped the sweep's first point at ss_cold in gmin stepping.
