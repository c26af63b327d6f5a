# MICA-LIFT

MICA-LIFT is a programmable membrane-bias generator for a MEMS condenser-microphone readout
on IHP SG13G2. From a 1.2 V supply it produces 6.0 V to 10.0 V under a 6-bit code, 0.0704 dB a
step, so a microphone's sensitivity trim is uniform in dB. A regulator sets the input of a
bootstrapped 13-stage Dickson charge pump from the code, and a sub-hertz filter removes the pump
ripple before the bias reaches the membrane. Every transistor of the pump sees at most the
supply; only the capacitors and the n-well junctions hold the high voltage.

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

Figures from `signoff run signoff/mica_lift.toml` (CI) on the schematics, no layout being drawn
yet, at the corners tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C) and ff_hot (1.32 V, 80 C). Each row
names the worst corner. The whole-circuit figures come from transients with the PSP gate-current,
gate-induced drain leakage and impact-ionisation branches off (see Verification).

RESULTS_TABLE

## Verification

Every block bench runs at the three corners in CI. The pump bench drives the pump and its phase
generator from a stiff VREG with 0.4 nF of decoupling at the VREG of codes 0 and 63 and prints
the parasitic ratio, the input resistance and capacitance (kept in `benches/pump_load.inc` for
the loop, regulator and settle benches) and the phase generator's supply current. The settle
bench runs the whole macro at codes 0 and 63 as two ngspice processes: the pump starts on the
no-load staircase of its corner, the regulator, bias and divider in their loaded operating
point, and the macro runs 130 clock periods with the bypass released. VBIAS is then the
operating point of the filter block at the settled VPUMP with the load, and the supply current
adds the gate current of the regulator, bias and divider measured at the same code.

PSP's gate-current branch returns NaN in ngspice's Newton iterations, and the kit's models have
no Newton limiting, so whole-circuit and pump transients switch gate current, gate-induced drain
leakage and impact ionisation off in every model card. `mica/gatecurrent.py` writes the list
into `build/gate/` from the netlist and the run reads every card back. Every DC, AC, noise and
leakage figure keeps the three branches on; `regdc` holds the shift of VREG with gate current off
under 0.1% at every corner. Every simulation runs with gear integration, trtol=1 and 1 fF from
every node to ground (cshunt), which is the schematics' wire-load floor
(`signoff/parts/mica_cells.toml`). Transients start under `uic` from the pre-charge that
`mica/precharge.py` writes for every pump node, switch-cell gate and clamp node, filter node and
cap_cmim internal node.

The wake, the cold-start stress, the returns from power-down, the 3% high and low settle
agreement and the pump with every PSP branch on are too long for CI. `make long` runs them and
writes `doc/long_runs.rst`, failures included; `make taps` places the divider taps from the
settled transfer of the whole macro at the three corners.

## Getting started

```
make all     # sequencer build and the generated bench fragments in build/
make test    # unit tests and the sequencer's Icarus bench
make run     # settled output at codes 0 and 63 at tt, VBIAS and the CPU time a clock period
```

`make run` takes RUN_TIME. `.ci/run` installs what it needs, runs `make all` and `make test`,
then `signoff run` on every configuration in `signoff/`, and prints the CPU time of every bench
run, their total and the pending list.

## Sign-off

The project needs the `signoff` tool on the PATH. Its last line decides: only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its
reason and best figure. The locked limits are `signoff/mica_lift.limits.toml`, copied unchanged
from the project's lock.

## Layout of the repository

| folder | contents |
|---|---|
| circuits | one SPICE subcircuit a block; `mica_core` is the analog top, `mica_lift` adds the sequencer |
| benches | ngspice decks; `benches/long.toml` holds the runs too long for CI |
| rtl, tb | the sequencer and its Icarus bench |
| mica | Python: gm/ID tables, divider taps, settle bench, gate-current lists, pre-charge, stress probes, long-run record, CPU-time report |
| signoff | sign-off configuration, locked limits, shared parts and the pending list |
| doc | design review table, design notes and the long-run record |
| tests | unit tests, with their inputs in tests/cases |
