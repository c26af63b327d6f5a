MICA-LIFT datasheet
===================

MICA-LIFT is a programmable membrane-bias generator for a MEMS condenser-microphone readout on IHP
SG13G2. From a single 1.2 V supply it produces 6.0 V to 10.0 V at its VBIAS output under a 6-bit
code, on an exponential law of 0.0704 dB a code, so that a microphone's sensitivity trim is
uniform in dB. A code-set regulator feeds a 13-stage bootstrapped Dickson charge pump, and a sub-
hertz filter removes the pump ripple before the bias reaches the membrane. An off pump switch
holds two pump steps, about twice the regulated input, within the 1.65 V sg13_lv rating while
pumping; only the capacitors and the n-wells hold the high voltage. A SystemVerilog sequencer
starts the macro on EN and releases the filter's start-up bypass after 1024 clocks.

::

             VREF          CODE[5:0]
               |              |
    VDD --> [bias] --> [regulator, rhigh divider, switch tree] --VREG--+
                                                                      |
    CLK --> [phase generator]  A, B and bypass phases at VDD, PV and NV at VREG
    EN  --> [sequencer] --> RUN, BYPASS, BLEED, READY
                                                                      |
             [pumping core: 13 stages of 10 pF cap_cmim, bootstrapped sg13_lv switches] --> VPUMP
                                                                      |
             [filter: anti-parallel pseudo-resistor, 60 pF, lifted bypass] --> VBIAS --> MEMS

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - level
     - function
   * - VDD, VSS
     - supply
     - 1.08 V to 1.32 V
     - single supply and ground
   * - CLK
     - input
     - VDD logic
     - 1 MHz clock
   * - VREF
     - input
     - 0.300 V (0.285 V to 0.315 V)
     - regulator reference
   * - EN
     - input
     - VDD logic
     - high runs the macro, low powers it down and resets the sequencer; held low until VDD is valid
   * - CODE[5:0]
     - input
     - VDD logic
     - trim code, latched when EN rises
   * - VBIAS
     - output
     - 6.0 V to 10.0 V
     - filtered membrane bias
   * - READY
     - output
     - VDD logic
     - high once the filter bypass is released

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - item
     - range
   * - supply
     - 1.08 V to 1.32 V
   * - temperature
     - -20 C to 80 C
   * - clock
     - 1 MHz, 2 ns edges, from a 100 ohm source
   * - reference
     - 0.300 V through 10 kohm
   * - load
     - 1 kohm routing with 1 pF, then a 5 pF MEMS leaking 1 pA at 10 V (10 Tohm)

The corners of the results are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C, worst-case passives)
and ff_hot (1.32 V, 80 C).

Operation
---------

EN rising is synchronised to CLK. Two clocks later the sequencer latches CODE and raises RUN,
BYPASS and BLEED: the bias and the regulator start, the phase generator drives the pump, and the
bypass shorts the pseudo-resistor so that the pump charges the filter capacitor and the load
directly. BLEED sinks about 10 uA from VREG for the first 924 clocks. After 1024 clocks BYPASS
falls and READY rises, and the pseudo-resistor takes over. The settled output at code n is

    VBIAS(n) = 6.0 V x 10^(0.0704 n / 20)

before any external trim, set by the regulator taps, which were placed from the settled transfer
of the whole macro on the extracted pumping core at the three corners.

EN falling resets the sequencer at once. RUN drops and the phases stop in their safe state, then
the bias, the amplifier and the pass device turn off and VREG is pulled to VSS. The pump's switches
conduct both ways, so VPUMP and VBIAS decay together through leakage. CODE is taken only at the
next enable, which also lowers the output for a lower code. At a re-enable the output's charge
flows back through the pump into VREG, about 14 times the output charge, and the pass device cannot
sink it. BLEED drains it before the release, so the output is back near the new code's level at
READY.

Results
-------

Each figure names its source (model, schematic, or extracted, where the pumping core is the
extracted layout and every other block its schematic) and the run that made it (table of runs
below). A row with one value gives the worst corner.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - value
     - corner
     - source
     - run
   * - output at code 0, settled
     - 5.70 V to 6.30 V
     - 5.992 V, 5.820 V, 6.171 V
     - tt, ss_cold, ff_hot
     - extracted
     - S1
   * - output at code 63, settled
     - 9.50 V to 10.50 V
     - 9.986 V, 9.807 V, 10.183 V
     - tt, ss_cold, ff_hot
     - extracted
     - S1
   * - model against transistors, settled output, codes 0 and 63
     - at most 2%
     - 0.026% and 0.035%, 0.066% and 0.041%, 0.137% and 0.122%
     - tt, ss_cold, ff_hot
     - model and extracted
     - S1
   * - output step over all 64 codes, least and largest
     - 0.0504 dB to 0.0904 dB
     - 0.0703 and 0.0705 dB, 0.0713 and 0.0726 dB, 0.0685 and 0.0696 dB
     - tt, ss_cold, ff_hot
     - model
     - M1
   * - the same on six fixed-seed mismatch samples a corner
     - 0.0504 dB to 0.0904 dB
     - 0.0659 dB (ff_hot) and 0.0761 dB (ss_cold)
     - worst of 18
     - model
     - M1
   * - start-up, enable to 90% of the code-63 output, bypass on
     - at most 500 us (300 us stretch)
     - 361 us, 349 us, 369 us (stretch missed)
     - tt, ss_cold, ff_hot
     - model
     - M1
   * - output at READY, code 0 enabled 5 us after code 63
     - within 5%
     - 3.94%, 7.20% (missed, pending), 0.53%
     - tt, ss_cold, ff_hot
     - model
     - M1
   * - output 1 s after READY against its settled value, code 63
     - none (release_error, 0.81%, is judged on the schematic)
     - 1.96%, 3.79%, 0.04% low
     - tt, ss_cold, ff_hot
     - model
     - M1
   * - VBIAS ripple at code 63 after the release
     - none
     - 25 pV, 1.4 pV, 2.9 nV peak to peak (VPUMP 43, 43 and 46 mV)
     - tt, ss_cold, ff_hot
     - model
     - M1
   * - supply current, code 63
     - at most 12 uA
     - 5.11 uA (4.09 uA, 7.22 uA)
     - tt (ss_cold, ff_hot)
     - extracted
     - S1
   * - pump parasitic ratio alpha, codes 0 and 63
     - at most 0.03
     - 0.0076 and 0.0077, 0.0064 and 0.0069, 0.0085 and 0.0084
     - tt, ss_cold, ff_hot
     - extracted
     - P1
   * - pump output resistance, codes 0 and 63
     - none
     - 1.39 and 1.39 Mohm, 1.30 and 1.25 Mohm, 1.49 and 1.44 Mohm
     - tt, ss_cold, ff_hot
     - extracted
     - P1
   * - pump input resistance, codes 0 and 63
     - within 20% of the loop bench's load
     - 507 and 511 kohm, 521 and 506 kohm, 497 and 511 kohm
     - tt, ss_cold, ff_hot
     - extracted
     - P1
   * - pumping core area, DRC, LVS
     - none
     - 138,267 um2 (981 um x 141 um), no DRC error, LVS match
     -
     - layout
     - C1
   * - regulator phase margin, least of bleed high and low, settled and cold pump, and bg held
       through the bleed fade
     - at least 55 deg
     - 60.3 deg (59.4 deg at ff_hot_lv, the least of the crossed corners)
     - ff_hot, code 0, where the boost ends
     - schematic
     - R1, X1
   * - regulator start-up, and VREG peak at enable and bleed fall
     - at most 100 us, at most 2%
     - 88.2 us, 1.60%
     - ss_cold
     - schematic
     - R1
   * - VREG against its target on 20 fixed-seed mismatch samples a corner
     - at most 1.3%
     - 1.09% (worst of 60)
     - ff_hot
     - schematic
     - R1
   * - filter corner
     - at most 0.1 Hz
     - 0.080 Hz
     - ff_hot
     - schematic
     - C1
   * - output noise, 20 Hz to 20 kHz, estimate from .noise
     - at most 1 uVrms
     - 0.50 uVrms from the filter and the pump's output resistance; the regulator's noise
       through the pump's gain is not included
     - ff_hot
     - schematic
     - C1
   * - enable to bypass release through the cell bridges
     - 1024 us to 1030 us
     - 1026.2 us
     - tt
     - schematic and RTL
     - C1
   * - power-down current (stretch)
     - at most 100 nA
     - 204 nA, missed
     - ff_hot
     - schematic
     - C1
   * - sequencer bench around the model, failed checks, and unknown outputs after reset
     - 0 and 0
     - 0 and 0
     - tt
     - model and RTL
     - L1
   * - sequencer flow: setup and hold slack at the slow and fast corners, 5% derate
     - at least 0 ns
     - 799.0 and 0.297 ns (slow), 799.6 and 0.125 ns (fast)
     -
     - routed netlist
     - F1
   * - sequencer flow: routing violations, standard cells
     - no violation
     - 0, 123 cells
     -
     - routed netlist
     - F1

.. list-table:: Runs
   :header-rows: 1

   * - run
     - what was run
   * - S1
     - ``signoff sim signoff/mica_lift.toml settle`` at tt and ff_hot at commit 087dcd7, and at
       ss_cold at commit 5e3f4cc (the first ss_cold run stopped in its model step on the filter
       law's leakage noise, design notes)
   * - M1
     - ``signoff sim signoff/mica_lift.toml model --corner tt,ss_cold,ff_hot`` at commit aa0d2f2,
       with its six fixed-seed mismatch samples a corner
   * - P1
     - ``signoff sim signoff/mica_pump.toml pump --corner tt,ss_cold,ff_hot`` on the circuits of
       commit d40f666
   * - R1
     - ``signoff sim signoff/mica_lift.toml loop regstart --corner tt,ss_cold,ff_hot`` and
       ``signoff sim signoff/mica_lift.toml regdc --corner tt,ss_cold,ff_hot`` at commit 889a9ca
   * - X1
     - ``python3 -m mica.longruns run --suite crossed --only loop --only regstart`` (two cases of
       ``make crossed``) at commit 889a9ca, recorded in doc/crossed_corners.rst
   * - L1
     - ``signoff sim signoff/mica_lift.toml logic`` at commit 087dcd7
   * - F1
     - ``signoff sim signoff/mica_lift.toml flow`` on the files of commit 6cc63dd
   * - C1
     - the CI run of commit a242923 (``signoff run`` on both configurations); the filter, noise
       and bridge benches have not changed since, and the power-down bench gives the same 204 nA
       at ff_hot at commit 889a9ca (``signoff sim``)

Design on SG13G2
----------------

**Top voltage.** The highest node is the filter's hold-off rail, lifted at most 0.44 V above VPUMP
(filter bench, ff_hot). With VPUMP at 10.21 V at code 63, ff_hot (S1), the largest n-well and
cap_cmim voltage is about 10.65 V. The cap_cmim breakdown is at least 15 V. The n-well to substrate
junction breaks down at 12 V, a typical figure only, so the drawn core keeps every high-voltage
n-well at least 3 um from p+ ties and from other wells, which the layout script asserts.

**Switches.** The pump's switches and clamps are sg13_lv devices in their own n-wells, which hold
at most two pump steps when off while pumping. This departs from the specification's "No
transistor sees more than the regulated input across its terminals", because the off switch of any
two-phase Dickson stage holds two pump steps and no choice of two phases avoids it. A return after
a high code exceeds the rating (Power-down and return). The cold-start stress long run (schematic,
commit 9875bb9) read at most 1.54 V across any two terminals of an sg13_lv device (ff_hot) against
the 1.65 V rating, and the filter block's re-enable bench at most 1.46 V (C1). The stress run has
not been repeated since the switch cell's clamp pair became thick-oxide.

**Stage count.** The off-state switch of a Dickson stage holds 2 (VPUMP - VREG) / N. With the
measured parasitic ratio (at most 0.0085, P1) the gain is 1 + N / (1 + alpha), and at a 5% high
output (10.5 V) the switch voltage is 1.75 V with eleven stages, 1.61 V with twelve and 1.50 V with thirteen. Twelve stages would therefore just meet the
1.65 V rating and eleven would not; thirteen keep 0.15 V of margin and set VREG to 0.45 V at code 0
and 0.74 V at code 63, inside the regulator's range.

Power-down and return
---------------------

With EN low the supply current is 204 nA at ff_hot (C1), above the 100 nA stretch row, most of it
in the phase generator's VDD drivers. Every return is a cold start: the bypass closes on every
enable, so the pump charges the filter directly and the output reaches 90% of its code-63 level in
at most 369 us (M1). A return after a high code fails the 1.65 V sg13_lv rating at the pump's
input stages: once EN falls, VREG and the first stage node are pulled to VSS while the second
stage node keeps its charge, so the second switch holds more than the rating from drain to source
through the power-down, and a few microseconds after the enable the second and third switches hold
more than it from gate to source. The project's runs have no figure for it yet (signoff/pending,
return_devices). A re-enable at a lower code with the output still charged leaves the output 0.5%
(ff_hot) to 3.9% (tt) above the new level at READY (M1), because the bleed drains the charge that
the pump returns to VREG while BLEED is high. With the earlier 5 uA bleed the model gave 7.9% at
tt, so the bleed was doubled. At ss_cold the output is still 7.2% high at READY, above the 5% of
the project's own row, and a 15 uA bleed would raise the VREG peak at the bleed fall above its 2%
row, so this case stays open (signoff/pending).

Curves
------

The curves are written by ``make plots`` (``mica/plots.py``) from the tt folders of runs M1 and S1.

.. image:: datasheet_output.png

Settled output and step error against code (model), with the extracted transistors at codes 0
and 63.

.. image:: datasheet_startup.png

Start-up at code 63 with the bypass on (model).

.. image:: datasheet_tail.png

Output after the release at code 63 (model).

.. image:: datasheet_ripple.png

Ripple at VPUMP and VBIAS at code 63 after the release (model).

.. image:: mica_pump_layout.png

The drawn pumping core (``make layout``).

Open items
----------

signoff/pending lists every open row with its best figure. The rows still open are the settled
VPUMP drift (about 0.03% against the project's 0.02%), the output 1 s after READY on the
schematic (release_error, up to 6.5% cold), the power-down current (stretch), and the long runs
outside CI: the wake on transistors, the settle agreement from 3% high and low starts, the
cold-start stress and the returns from power-down.
