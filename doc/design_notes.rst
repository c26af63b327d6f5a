Design notes
============

Each entry is a failure met while designing MICA-LIFT, with its cause and the fix taken.
Figures are from schematic simulations with ``signoff sim`` unless an entry says otherwise.

Output filter
-------------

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
