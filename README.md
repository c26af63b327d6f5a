# MICA-LIFT

MICA-LIFT is a programmable membrane-bias generator for a MEMS condenser-microphone readout
on IHP SG13G2. From a 1.2 V supply it produces 6.0 V to 10.0 V under a 6-bit code, 0.0704 dB a
step, so a microphone's sensitivity trim is uniform in dB. A regulator sets the input of a
bootstrapped 13-stage Dickson charge pump from the code, and a sub-hertz filter removes the pump
ripple before the bias reaches the membrane. An off pump switch holds two pump steps, about
twice the regulated input, within the 1.65 V sg13_lv rating while pumping; only the capacitors
and the n-well junctions hold the high voltage.

```
          VREF          CODE[5:0]
            |              |
 VDD --> [bias] --> [regulator + rhigh divider + switch tree] --VREG--+
                                                                     |
 CLK --> [phase generator]  A, B, bypass phases at VDD    PV, NV at VREG
 EN  --> [sequencer (SystemVerilog)] -> RUN, BYPASS, BLEED, READY
                 |                                            |
                 v                                            v
          [pumping core: 13 stages x 10 pF cap_cmim, bootstrapped sg13_lv switches] -> VPUMP
                                                                                        |
          [output filter: anti-parallel pseudo-resistor, 60 pF, lifted bypass] -> VBIAS -> MEMS
```

## Ports

| port | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V | single supply and ground |
| CLK | input | VDD logic | 1 MHz clock |
| VREF | input | 0.300 V (0.285 V to 0.315 V) | regulator reference |
| EN | input | VDD logic | high runs the macro, low powers it down and resets it; low until VDD is valid |
| CODE[5:0] | input | VDD logic | trim code, taken when EN rises |
| VBIAS | output | 6.0 V to 10.0 V | filtered membrane bias |
| READY | output | VDD logic | high once the filter bypass is released, 1024 clocks after enable |

## Results

doc/datasheet.rst is the reference manual, with every figure, its source and the run that made
it. The table below is the summary from CI and from the runs it names.

Figures from `signoff run` in CI on a fresh clone, at the corners tt (1.2 V, 27 C), ss_cold
(1.08 V, -20 C) and ff_hot (1.32 V, 80 C); a row with one value names the worst corner. The
settle and pump rows stand on the drawn pumping core as extracted (`signoff/mica_pump.toml`
draws, checks and extracts it; the settle runs' netlist holds its `pre_layout=0` devices and
extraction capacitors), with every other block as its schematic; the other rows are schematic.
The whole-circuit figures come from transients with the PSP gate-current, gate-induced drain
leakage and impact-ionisation branches off (see Verification). A row that names no other run is from the
CI run of commit a242923 (30 minutes on an otherwise idle 8-core machine); the circuits have since
changed only by the regulator's bleed device, which is off in the settled benches, and by the
pump bench's method.

| figure | limit | value | corner | run |
|---|---|---|---|---|
| output at code 0, settled | 5.70 V to 6.30 V | 5.991 V, 5.818 V, 6.176 V | tt, ss_cold, ff_hot | settle, extracted core |
| output at code 63, settled | 9.50 V to 10.50 V | 9.982 V, 9.811 V, 10.177 V | tt, ss_cold, ff_hot | settle, extracted core |
| supply current, code 63 | at most 12 uA | 5.13 uA (gate current below 0.1 nA) | tt | settle, extracted core |
| supply current, code 63, other corners | none | 4.06 uA, 7.27 uA | ss_cold, ff_hot | settle, extracted core |
| VREG in the last 20 periods, code 63 (min, mean, max) | none | 0.7340 V, 0.7349 V, 0.7359 V | tt | settle, extracted core |
| settled VPUMP from starts below and above (own row) | at most 0.1% apart | 0.057% | every corner | settle, extracted core |
| VPUMP drift in the last 20 of 40 periods (own row) | at most 0.02% | 0.028%, 0.027%, 0.030%, missed | tt, ss_cold, ff_hot | settle, extracted core |
| pump parasitic ratio alpha, codes 0 and 63 | at most 0.03 | 0.0076 and 0.0077, 0.0064 and 0.0069, 0.0085 and 0.0084 | tt, ss_cold, ff_hot | pump, extracted core (signoff sim on the circuits of commit d40f666) |
| the same on the schematic pump | none | 0.0054 and 0.0056, 0.0049 and 0.0052, 0.0067 and 0.0071 | tt, ss_cold, ff_hot | pump, schematic (signoff sim --schematic on the circuits of commit bcd24f5) |
| pump output resistance from 0 and 100 nA, codes 0 and 63 | none | 1.39 and 1.39 Mohm, 1.30 and 1.25 Mohm, 1.49 and 1.44 Mohm | tt, ss_cold, ff_hot | pump, extracted core (same run) |
| pump input resistance, codes 0 and 63 | within 20% of the loop bench's load (own row) | 507 and 511 kohm, 521 and 506 kohm, 497 and 511 kohm | tt, ss_cold, ff_hot | pump, extracted core (same run) |
| settled VPUMP from two starts on the slow mode, no load and 100 nA (own rows) | at most 0.1% apart | 0.0091% at most | every corner and code | pump, extracted core (same run) |
| phase generator supply with the pump, code 63 | none | 2.65 uA, 2.02 uA, 3.88 uA | tt, ss_cold, ff_hot | pump, extracted core (same run) |
| drawn pumping core: area, DRC, LVS | none | 138,267 um2 (981 um x 141 um), no DRC error, LVS match | | mica_pump drc, lvs |
| regulator phase margin, least of bleed high and low, settled and cold pump, and bg held through the bleed fade | at least 55 deg | 60.3 deg (59.4 deg at ff_hot_lv, the least of the crossed corners) | ff_hot, code 0, where the boost ends | loop (signoff sim at commit 889a9ca; its crossed-corner run in doc/crossed_corners.rst) |
| regulator start-up | at most 100 us | 88.2 us | ss_cold | regstart (same run) |
| VREG peak at enable and bleed fall (own row) | at most 2% | 1.60% | ss_cold, code 0 | regstart (same run) |
| VREG shift with gate current off (own row) | at most 0.1% | 0.018% | ff_hot | regdc (same commit) |
| VREG against target (own row) | at most 0.5% | 0.16% | ff_hot | regdc (same commit) |
| VREG against target, 20 fixed-seed mismatch samples a corner (own row) | at most 1.3% | 1.09% (worst of 60) | ff_hot | regdc (same commit) |
| filter corner | at most 0.1 Hz | 0.080 Hz | ff_hot | filter |
| hold-off lift above VPUMP (own rows) | 0.3 V to 0.5 V | 0.306 V to 0.440 V | ss_cold, ff_hot | filter |
| output noise, 20 Hz to 20 kHz, estimate from .noise | at most 1 uVrms | 0.50 uVrms from the filter and the pump's output resistance; the regulator's noise through the pump's gain is not included | ff_hot | noise |
| VBIAS at READY, code 0 after code 63 (own row) | at most 5% | 3.29% | ss_cold | reenable |
| largest sg13_lv voltage in the filter block (own row) | at most 1.65 V | 1.46 V | ff_hot | reenable |
| output 1 s after READY against its DC value (own row) | at most 0.81% | 6.52%, missed | ss_cold, code 0 | release |
| phase dead times (own rows) | line to A 0.3 ns, line to line 0.2 ns, A to B 5 ns, B to A 5 ns | 2.00, 0.35, 9.58, 15.6 ns | ff_hot | phasegen |
| enable to bypass release (own row) | 1024 us to 1030 us | 1026.2 us | tt | seqio |
| power-down current (stretch) | at most 100 nA | 204 nA, missed | ff_hot | powerdown |
| model against extracted transistors, settled output, codes 0 and 63 | at most 2% | 0.026% and 0.035%, 0.066% and 0.041%, 0.137% and 0.122% | tt, ss_cold, ff_hot | settle, model and extracted core (signoff sim, runs S1 of doc/datasheet.rst) |
| output step over all 64 codes, least and largest | 0.0504 dB to 0.0904 dB | 0.0685 dB, 0.0726 dB | ff_hot, ss_cold | model (signoff sim at commit 5e3f4cc) |
| the same on six fixed-seed mismatch samples a corner | 0.0504 dB to 0.0904 dB | 0.0659 dB, 0.0761 dB | ff_hot, ss_cold | model (signoff sim at commit aa0d2f2) |
| start-up, enable to 90% of the code-63 output, bypass on | at most 500 us (300 us stretch) | 368.8 us, stretch missed | ff_hot | model (signoff sim at commit 5e3f4cc) |
| output at READY, code 0 enabled 5 us after code 63 (own row) | within 5% | 3.94%, 7.20% missed, 0.53% | tt, ss_cold, ff_hot | model (signoff sim at commit 5e3f4cc) |
| sequencer bench around the model, unknown outputs after reset | 0 and 0 | 0 and 0 | tt | logic (signoff sim at commit 087dcd7) |
| sequencer flow: worst setup and hold slack, slow and fast, 5% derate; route violations | at least 0 ns; none | 799.0 and 0.297 ns, 799.6 and 0.125 ns; 0 | | flow (signoff sim on the files of commit 6cc63dd) |

The extracted core has a higher parasitic ratio than its schematic (0.0065 to 0.0091 against
0.0049 to 0.0071), about 0.002 or 20 fF more on each 10 pF node, from the plate and wiring
capacitance that the schematic leaves out (the extraction holds 1.6 pF of wiring in all, lines
included); the budget of design review R27 allows 0.03. The cold-start stress long run (commit
9875bb9) met both of its rows at ss_cold and ff_hot before the switch cell's clamp pair became
thick-oxide and the pump was drawn (1.54 V largest sg13_lv voltage, 0.26 V largest VPUMP to
VBIAS gap); it has not been rerun since. The wake and the returns from power-down have no figure
yet; a return after a high code fails the sg13_lv rating at the pump's input stages (datasheet,
Power-down and return). The rerun of the settle agreement stopped in the pump's search from 3%
below. doc/long_runs.rst records each long run with its commit, failures included,
doc/crossed_corners.rst the crossed-corner runs, and signoff/pending lists every open row.

## Verification

Every block bench runs at the three corners in CI. The pumping core is drawn (`make layout`,
`layout/mica_pump.py`, below) and has its own configuration, `signoff/mica_pump.toml`, of kind
analog: zero DRC errors, an LVS match, extraction with capacitance only, and the pump bench on
the extracted core at every corner and both codes. The pump bench drives the extracted pump and
the schematic phase generator from a stiff VREG with 0.4 nF of decoupling and takes its periodic
steady state from four 3-period runs (`mica/pumpbench.py`, `mica/blocks.py`): two start 0.3% apart
along the pump's slow mode, from the table's staircase with every clamp node at its pumping level,
and two more do the same at 100 nA. The difference of a pair decays as the slow mode alone, which
gives its factor a period; each run's cycle averages are fitted as a settled level plus that mode,
and the pair's two levels, each fitted on its own, must agree within 0.1% (rows pump_start_spread
and pump_loaded_start_spread) to show that the result does not depend on its start. At tt a
10-period run started at the fitted level moved less than 20 uV. The loaded pair gives the output
resistance, the slow mode's time constant the equivalent output capacitance, and the bench prints
the parasitic ratio, the input resistance and the charge of one pumping edge
(kept in `benches/pump_load.inc` for the loop, regulator and settle benches) and the phase
generator's supply current. The settle bench lists the leaf blocks only, so that it holds the
extracted pump (a listed parent would hide its child's layout), and runs the whole macro at codes
0 and 63 as two ngspice processes: the pump's steady state is searched at the regulator's loaded
VREG, and a 40-period whole-macro run starts from it, with the regulator, bias and divider in
their loaded operating point and the bypass released. VBIAS is then
the operating point of the filter block at the settled VPUMP with the load, and the supply current
adds the gate current of the regulator, bias and divider measured at the same code.

The real-number model (`model/mica_lift_model.sv`, around the sequencer RTL, in Icarus) takes
every figure from block simulations made in the same run at the same corner and mismatch draw
(`mica/blocks.py`, about 130 s of CPU): VREG at all 64 codes from operating points of the bias,
regulator and divider at codes 0 and 63 and a continuation sweep of the divider through its
switch tree at every code, the bleed sink and the decoupling, the pump's parasitic ratio, output
resistance, equivalent output capacitance, input resistance, edge charge and ripple at codes 0
and 63 from the short-run steady state above, and the filter block's pseudo-resistor current
against VPUMP - VBIAS from a DC sweep with gate current on. The model bench (`mica/model.py`,
`tb/mica_model_tb.sv`) prints the step over all codes, the start-up with the bypass on, the ripple,
the tail after the release and the re-enable at code 0 after code 63; it runs at the three
corners and on six fixed-seed mismatch samples at each. The settle bench runs the same block
simulations and the model at its corner and prints the model's settled output against the
extracted transistors. The sequencer bench (`tb/mica_lift_tb.sv`) checks the sequence around the
model on the typical corner's block simulations and counts unknown outputs after a procedural
reset. `flow/run.sh` takes the sequencer through the kit's stock OpenROAD flow into build/flow
and times the routed design at the slow and fast Liberty corners with a 5% derate.

PSP's gate-current branch returns NaN in ngspice's Newton iterations, and the kit's models have
no Newton limiting, so whole-circuit and pump transients switch gate current, gate-induced drain
leakage and impact ionisation off in every model card. `mica/gatecurrent.py` writes the list
into `build/gate/` from the netlist and the run reads every card back. Every DC, AC, noise and
leakage figure keeps the three branches on; `regdc` holds the shift of VREG with gate current off
under 0.1% at every corner. Every simulation runs with gear integration, trtol=1 and 1 fF from
every node to ground (cshunt), which is the schematics' wire-load floor
(`signoff/parts/mica_cells.toml`). `mica/precharge.py` writes the pre-charge of every pump
node, switch-cell gate and clamp node, filter node and cap_cmim internal node; the pump and
settle benches write their own from the states that their runs end in. Their runs start from an
operating point that holds those nodes, because under `uic` the kit's OSDI models start from zero
charge whatever the .ic and VREG was emptied at the first step. The long runs start under `uic`
from a zero supply.

The wake, the cold-start stress, the returns from power-down, the 3% high and low settle
agreement and the pump with every PSP branch on are too long for CI. `make long` runs them and
writes `doc/long_runs.rst`, failures included; `make taps` places the divider taps from the
settled transfer of the whole macro at the three corners. `make crossed` runs each block's shortest
bench, and the whole macro at two of them, at eight corners that cross process, supply, temperature
and the passives inside the proof range (`benches/crossed.toml`), and writes
`doc/crossed_corners.rst`.

## Getting started

```
make all     # sequencer build, the drawn pumping core and the generated bench fragments in build/
make test    # unit tests and the sequencer's Icarus bench
make run     # settled output at codes 0 and 63 at tt on the extracted core, and the CPU time a clock period
make flow    # the sequencer through the stock OpenROAD flow, with its slack and route figures
make plots   # the datasheet's curves from a sign-off run (PLOT_RUN, default build/signoff/mica_lift)
```

`make run` draws the pump if needed and runs the settle bench at tt, which takes about 20 minutes:
the pump's steady-state search at each code (six 8-period runs, one at a time), then the two
40-period whole-macro runs side by side, each 12 s to 18 s of CPU a clock period. `make layout`
draws the pumping core alone (gdstk, installed from PyPI into build/layout/venv, with the kit's
PCells through KLayout's Python) and writes doc/mica_pump_layout.png. The CI run of commit 303bcda
took 28 minutes on an otherwise idle 8-core machine and 13,824 s of CPU in 140 runs, above the
project's 12,000 s goal for a 2-core machine (signoff/pending, ci_cpu_total): settle 5,781 s,
model 4,226 s with its fault reruns, the loop bench with its fault reruns 639 s, regdc 634 s,
reenable 551 s, pump 503 s (short-run pairs), regstart 438 s, the rest under 350 s each. `.ci/run`
installs what it needs, runs `make all` and `make test`, then `signoff run` on every configuration
in `signoff/`, and prints the CPU time of every bench run, their total and the pending list.

## Sign-off

The project needs the `signoff` tool on the PATH. Its last line decides: only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its
reason and best figure. There are two configurations: `signoff/mica_lift.toml` (kind models:
the macro's rows, every block as transistors, the pump as extracted) and `signoff/mica_pump.toml`
(kind analog: the drawn pumping core's DRC, LVS, extraction and its pump_alpha row). Their locked
limits are `signoff/mica_lift.limits.toml` and `signoff/mica_pump.limits.toml`, copied unchanged
from the project's lock. In the CI run of commit a242923 the first ended SIGNOFF OPEN and the
second SIGNOFF PASS.

## Layout of the repository

| folder | contents |
|---|---|
| circuits | one SPICE subcircuit a block; `mica_core` is the analog top, `mica_lift` adds the sequencer |
| benches | ngspice decks; `benches/long.toml` holds the runs too long for CI |
| rtl, tb | the sequencer, its unit bench, the model bench and the sequencer bench around the model |
| model | real-number SystemVerilog model of the macro |
| flow | the sequencer's OpenROAD flow configuration, constraints and script |
| layout | gdstk script of the drawn pumping core, the kit's PCells through KLayout, the high-voltage well spacing check |
| mica | Python: gm/ID tables, divider taps, steady-state search, pump and settle benches, block parameters and the model's driver, gate-current lists, pre-charge, stress probes, long-run record, CPU-time report, datasheet curves |
| signoff | sign-off configuration, locked limits, shared parts and the pending list |
| doc | datasheet and its curves, design review table, design notes, the long-run and crossed-corner records |
| tests | unit tests, with their inputs in tests/cases |
