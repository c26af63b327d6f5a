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

Figures from `signoff run signoff/mica_lift.toml` on the schematics (no layout is drawn yet),
worst case over the corners tt, ss_cold (1.08 V, -20 C) and ff_hot (1.32 V, 80 C).

| figure | limit | value | corner | source | run |
|---|---|---|---|---|---|
| regulator phase margin | at least 55 deg | 67.4 deg | ff_hot, code 0 | schematic | bench loop |
| regulator start-up | at most 100 us | 34.6 us | ss_cold | schematic | bench regstart |
| filter corner | at most 0.1 Hz | 0.078 Hz | ff_hot | schematic | bench filter |
| output noise, 20 Hz to 20 kHz, estimate from .noise | at most 1 uVrms | 0.50 uVrms | ff_hot | schematic | bench noise |
| power-down current (stretch) | at most 100 nA | 268 nA, missed | ff_hot | schematic | bench powerdown |
| VREG against target, codes 0 and 63 | at most 0.5% (own row) | 0.19% | ff_hot | schematic | bench regdc |
| hold-off lift above VPUMP | 0.3 V to 0.5 V (own rows) | 0.31 V to 0.47 V | ss_cold, ff_hot | schematic | bench filter |
| enable to bypass release | 1024 us to 1030 us (own row) | 1026.2 us | tt | RTL in d_cosim with kit buffers | bench seqio |
| output at codes 0 and 63, supply current, wake | see the specification | not measured | | | pending, see below |
| step law, start-up, model agreement, logic and flow rows | see the specification | not measured | | | pending, parts not built |

The whole-circuit transients (benches settle, wake, stress, retn, run63 and pump) are written
but do not yet run reliably: runs of the pump with its phase generator stop with "timestep too
small" 10 ns to 14 ns after a clock edge, after 2 us to 91 us, unless the truncation tolerance
is tightened, and at tolerances that keep the regulator right a clock period of the whole macro
costs 7.5 s to 14 s of CPU. They are kept out of CI in
`benches/long.toml` and listed in `signoff/pending`; doc/design_notes.rst records what was tried.

## Getting started

```
make run     # settled code-63 simulation at tt, prints VBIAS (benches/run63.sp)
make test    # unit tests and the sequencer's Icarus bench
```

`make run` does not complete yet: the run stops with "timestep too small" after 20 us to 70 us
of the 320 us it needs. `.ci/run` installs what it needs, runs `make test`, then `signoff run` on every configuration in
`signoff/`, and prints the CPU time of every bench run and the pending list.

## Sign-off

The project needs the `signoff` tool on the PATH. Its last line decides: only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its
reason and best figure. The locked limits are `signoff/mica_lift.limits.toml`, copied unchanged
from the project's lock.

## Layout of the repository

| folder | contents |
|---|---|
| circuits | one SPICE subcircuit a block; `mica_core` is the analog top, `mica_lift` adds the sequencer |
| benches | ngspice decks; `benches/long.toml` holds the whole-circuit transients |
| rtl, tb | the sequencer and its Icarus bench |
| mica | Python: gm/ID tables, divider taps, stress probes, CPU-time report |
| signoff | sign-off configuration, locked limits and the pending list |
| doc | design review table and design notes |
| tests | unit tests, with their inputs in tests/cases |
