# MICA-LIFT real-number model

`mica_lift_model` wraps the sequencer RTL (`rtl/mica_seq.sv`) and represents the analog macro by
four real nodes: VREG, VPUMP, VBIAS and the pad behind the routing. Every figure of the circuit is
read from a block parameter file at time 0. The nodes are advanced by backward Euler, so a step of
any length is stable, from the nanosecond routing pole to the filter tail of seconds.

## Ports

| port | direction | type | function |
|---|---|---|---|
| clk | input | logic | clock, at `clock_hz` of the parameter file |
| en | input | logic | enable, low resets the sequencer and turns the regulator off |
| code[5:0] | input | logic | trim code, latched by the sequencer at the start |
| vreg | output | real | regulator output (V) |
| vpump | output | real | pump output including its ripple (V) |
| vbias | output | real | filter output (V) |
| pad | output | real | load node behind the routing resistor (V) |
| run, bypass, bleed, ready | output | logic | sequencer outputs |

The parameter file is named by the string parameter `PARAMS` or by `+params=FILE`, and the plusarg
takes precedence.

## Equations

The regulator holds VREG at 0 while RUN is low. Once RUN rises, VREG is a node with the decoupling
capacitance `vreg_cap_c`, fed by a pass device that can only source. The pass device delivers the
current that keeps VREG on a first-order approach to `vreg_<code>` of the latched code, with a time
constant of `vreg_rise_s / ln 10` (90% at `vreg_rise_s`), but never less than zero. A loaded VREG
therefore settles exactly at its target, and a VREG that the load pushes above its target is
discharged only by the load.

VREG is loaded by the pump's input current and, while BLEED is high, by the bleed sink
`bleed_c`. The pump's input current is VREG / `rin_c` plus (stages + 1) times its output current.
The output current turns negative when VPUMP is above the pump's source, which happens after a
re-enable at a lower code with the output still charged, and then the pump drives VREG up. The
figures `vreg_cap_c` and `bleed_c` are interpolated linearly in VREG between `vreg_0` and
`vreg_63`, and held at the end values outside that range.

The pump is a Thevenin source of (1 + stages / (1 + alpha)) VREG behind `req`, loaded by its own
`cout` plus `filter_hold_f`. Its switches conduct both ways, so the source sinks as readily as it
sources. The figures alpha, req, rin, cout and the ripple are interpolated linearly in VREG between
`vin_0` and `vin_63` and held at the end values outside that range. The source and its input
current flow only while RUN is high and a rising clock edge came within the last 1.5 periods.
Otherwise the pump node keeps its charge, which leaves only through the filter and the load.

While BYPASS is high, VPUMP and VBIAS are one node. When the bypass closes, the two capacitances
share their charge. With the bypass open, the pseudo-resistor carries the tabulated current
I(VPUMP - VBIAS). The table of each code is interpolated linearly in asinh(I / I_min), where I_min is
its smallest non-zero current, because that form follows the exponential branches of a weak-inversion
law exactly. The two tables are blended linearly by VPUMP between their own settled pump voltages,
(1 + stages / (1 + alpha_c)) vin_c. VBIAS drives the pad through `load_route_ohm`, and the pad holds
`load_route_f + load_mems_f` and leaks through `load_mems_ohm`.

VREG, VPUMP, VBIAS and the pad form a chain that is solved as one tridiagonal system a step, with
VBIAS merged into VPUMP while the bypass is closed. Each step is solved twice, once with VREG on
its first-order rise and once with the pass device off, and the higher VREG of the two is kept.
That is the backward Euler solution of a pass current clipped at zero, so the regulator cannot
chatter between the two states. The figures that depend on VREG are held over a step at the
higher of VREG at the step start and its rise.

The pump ripple is a sawtooth of `ripple_c` peak to peak about the mean, which jumps at each rising
clock edge and falls across the period. It is applied only at steps of at most a fiftieth of a
period. Coarser steps fall on the clock grid and would turn the sawtooth into an offset.

## Time step

| state | step |
|---|---|
| bypass closed | `STEP_S` (0.25 us) |
| bypass open | 1% of the time since RUN or BYPASS last changed, from `STEP_S` to `TAIL_STEP_S` (1 ms) |
| `ripple_steps` set by a bench | `RIPPLE_STEP_S` (1 ns) |

A change of EN, RUN, BYPASS, BLEED or the latched code ends the current step at once, so a long tail
step never reaches across a start.

## Settled output

The settled output is solved from the model's own DC equations, not by stepping through the tail.
The functions `settled_vbias(code)` and `settled_pad(code)` bisect on VBIAS with the pump driving,
the bypass open and the load current flowing through the pseudo-resistor and the pump resistance.
The ripple is left out. The test case `params_fast_tail.txt` has the same drop across the filter
with a tail of milliseconds, and its transient ends within 0.001% of the DC solution.

## Parameter file

Every line holds one name and one value in SI units, separated by exactly one space. The model stops
with `$fatal` on a missing, repeated, unknown or non-numeric entry, on a line of any other form,
on a non-positive resistance, capacitance, clock or rise time, on a negative bleed current, and on
a filter table that is not ascending in dv, falls in current, has a current of the wrong sign or
does not span -0.3 V to 0.6 V.
The entries `vdd`, `temp` and `edge_charge_c` are read and kept but do not enter the equations.

The regulator entries are listed below. The suffix c is 0 or 63.

| entry | unit | meaning |
|---|---|---|
| `vreg_<code>` | V | settled VREG of each of the 64 codes |
| `vreg_rise_s` | s | time from RUN to 90% of the VREG step |
| `vreg_cap_c` | F | VREG decoupling at that code's VREG |
| `bleed_c` | A | bleed sink at that code's VREG with BLEED high |
| `rin_c` | ohm | pump input resistance at no load, VREG over the input current |

## Benches

| bench | command | prints |
|---|---|---|
| `tb/mica_model_tb.sv` | `make model-tb` | step law, settled outputs, start-up, ripple, tail and re-enable, with csv files in `build/model` |
| `tb/mica_lift_tb.sv` | `make logic-tb` | `FAIL` lines, `unknown_after_reset` and `failures` |

`make logic-slips` builds two altered copies of the sequencer in `build/slips` (the release one clock
early, and `code_q` following CODE while counting) and fails unless the sequencer bench reports
failures on each. `MODEL_PARAMS` selects the parameter file and defaults to `tests/cases/model/params_tt.txt`,
a hand-made test input whose bleed (5 uA) is the regulator's before it was doubled, so `make logic-tb`
on it lists the re-enable's two checks at READY as failures. A sign-off run's own file
(`build/signoff/mica_lift/spec/model/tt/params.txt`) holds the design's simulated figures.

The model bench measures the start-up from EN to 90% of the settled code-63 VBIAS with the bypass
closed. The ripple is taken over 10 periods at 1 ns steps, starting 1 ms after READY, as the
peak-to-peak about the slope between the first and last periods. The tail error is VBIAS 1 s after
READY against the settled value at code 63.

After the tail the model bench drops EN for 5 us, which leaves VPUMP and VBIAS charged, and enables
at code 0. It prints `reenable_error_pct`, VBIAS at READY against the settled code-0 value (positive
when high), and `reenable_vreg_peak_pct`, the largest VREG from the enable to READY above
`vreg_0`. The run is written to `reenable.csv` once a period.

The sequencer bench holds EN unknown for three clocks, at power-up and again in mid-count, before
driving it low, and then counts the sequencer bits that are unknown and the model voltages that are
NaN. It runs the enable, the CODE latch, BLEED at 924 and the release at 1024 clocks, EN low in
mid-count and for less than a clock, CODE changed while enabled, and the clock stopped for 50
periods in mid-count. Its last start settles at code 63 to READY, powers down for 3.4 us and
enables at code 0, and it prints the largest VREG while BLEED is high as an information line. Each
failed check prints one line starting with `FAIL`, and the bench ends normally, so the count is
always reported.

The sequencer bench compares the output at READY with the settled output of the latched code within
5%. At READY the filter has not yet built its DC drop, so the output is above the settled
value with `params_tt.txt` (2.1% to 3.5%). VREG at READY must match the latched code within 0.1%.

## Results with params_tt.txt

The file `tests/cases/model/params_tt.txt` is a hand-made test input, not a result of the block
benches.

| figure | value |
|---|---|
| step_min_db, step_max_db | 0.0717 dB, 0.0724 dB |
| vbias_code0_v, vbias_code63_v | 5.767 V, 9.723 V |
| startup_us | 368.6 us |
| ripple_vpump_mv | 30.0 mV |
| ripple_vbias_uv | 8.8e-6 uV |
| tail_error_1s_pct | 1.83% |
| reenable_error_pct | 9.19% |
| reenable_vreg_peak_pct | 52.4% |

The steps exceed 0.0704 dB because the filter's DC drop of about 0.2 V is a larger share of the
output at low codes.

With the 5 uA bleed the re-enable leaves VREG 4.1% above target at READY, and VBIAS reaches
READY at 6.297 V against the settled 5.767 V, so the sequencer bench fails both of its checks at
READY for that start. The output has to give up about 0.44 nC, which takes about 6 nC at VREG
because of the pump's ratio. By the time BLEED falls the bleed has removed 4.6 nC and the pump's
own input current about 1 nC. The model bench gives these figures against the bleed:

| bleed_0, bleed_63 | VBIAS at READY | VREG at READY | reenable_error_pct | reenable_vreg_peak_pct |
|---|---|---|---|---|
| 0 | 8.968 V | 0.6356 V | 55.5% | 61.7% |
| 5 uA | 6.297 V | 0.4467 V | 9.19% | 52.4% |
| 7 uA | 6.024 V | 0.4290 V | 4.44% | 48.8% |
| 10 uA | 5.986 V | 0.4290 V | 3.80% | 43.5% |

## Limits

The divider string's sub-microampere current and the regulator's own loop dynamics are left out,
so VREG above its target falls a little slower than in the circuit. The pump's reverse current
follows the same Thevenin resistance as its forward current. The asinh interpolation overstates
the pseudo-resistor's conductance near zero drop, by about 20% for a weak-inversion law on a 50 mV
grid, which enters the VBIAS ripple and the first part of the tail.
