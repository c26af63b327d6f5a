PYTHON ?= python3
CONFIG := signoff/mica_lift.toml

.PHONY: all run test signoff generated taps long long-record crossed crossed-record clean
all: rtl generated

-include $(sort $(wildcard mk/*.mk))

# settled output at codes 0 and 63 at tt, printing vbias and the cpu time a clock period
run: rtl generated layout
	signoff sim $(CONFIG) settle --corner tt

test: rtl
	$(PYTHON) -m pytest -q tests
	$(MAKE) logic

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build

# divider taps from the settled transfer of the whole macro at every corner
TAPS_RUN := build/taps/settle
# the sim's status also counts rows that the taps do not need (the model rows, settle_drift), so
# it is printed, not obeyed; mica.taps stops on any figure that a run did not print
taps: rtl generated
	signoff sim $(CONFIG) settle --corner tt,ss_cold,ff_hot -j 6 --out $(TAPS_RUN) || echo "taps: signoff sim exited with $$?"
	$(PYTHON) -m mica.taps --settled $(TAPS_RUN)

# generated bench fragments
CIRCUITS := $(wildcard circuits/*.spice)
BENCH_FILES := $(wildcard benches/*.sp benches/*.inc)
NETLIST_TOOLS := mica/stress.py mica/gatecurrent.py
GATE_OFF := settle_gate regdc
GATE_ON := settle_gate regdc
GATE_TRAN := pump settle wake stress retn phasegen regstart
PRECHARGE := pump settle retn
GENERATED := build/taps/vreg.inc \
	$(GATE_OFF:%=build/gate/%_off.inc) $(GATE_ON:%=build/gate/%_on.inc) $(GATE_TRAN:%=build/gate/%_tran.inc) \
	$(PRECHARGE:%=build/precharge/%.inc) \
	build/probes/stress_probes.inc build/probes/retn_probes.inc build/probes/reenable_probes.inc

generated: $(GENERATED)

build/taps/vreg.inc: circuits/mica_divider.spice mica/taps.py
	$(PYTHON) -m mica.taps --vreg-params $@ --divider $<

build/gate/%_off.inc: benches/%.sp $(CIRCUITS) $(BENCH_FILES) $(NETLIST_TOOLS)
	$(PYTHON) -m mica.gatecurrent --bench $< --value 0 --out $@

build/gate/%_on.inc: benches/%.sp $(CIRCUITS) $(BENCH_FILES) $(NETLIST_TOOLS)
	$(PYTHON) -m mica.gatecurrent --bench $< --value 1 --out $@

build/gate/%_tran.inc: benches/%.sp $(CIRCUITS) $(BENCH_FILES) $(NETLIST_TOOLS)
	$(PYTHON) -m mica.gatecurrent --bench $< --value 0 --transient --out $@

build/gate/%_tran.inc: benches/%.inc $(CIRCUITS) $(BENCH_FILES) $(NETLIST_TOOLS)
	$(PYTHON) -m mica.gatecurrent --bench $< --value 0 --transient --out $@

build/gate/%_off.inc: benches/%.inc $(CIRCUITS) $(BENCH_FILES) $(NETLIST_TOOLS)
	$(PYTHON) -m mica.gatecurrent --bench $< --value 0 --out $@

build/gate/%_on.inc: benches/%.inc $(CIRCUITS) $(BENCH_FILES) $(NETLIST_TOOLS)
	$(PYTHON) -m mica.gatecurrent --bench $< --value 1 --out $@

build/precharge/%.inc: benches/%.sp $(CIRCUITS) $(BENCH_FILES) $(NETLIST_TOOLS) mica/precharge.py
	$(PYTHON) -m mica.precharge --bench $< --out $@

build/precharge/%.inc: benches/%.inc $(CIRCUITS) $(BENCH_FILES) $(NETLIST_TOOLS) mica/precharge.py
	$(PYTHON) -m mica.precharge --bench $< --out $@

build/probes/stress_probes.inc: benches/stress.sp $(CIRCUITS) mica/stress.py
	@mkdir -p $(@D)
	$(PYTHON) -m mica.stress --top mica_core --instance xdut --circuits circuits --bench $< --ground vss --out $@ --save-out build/probes/stress_saves.inc

build/probes/retn_probes.inc: benches/retn.inc $(CIRCUITS) mica/stress.py
	@mkdir -p $(@D)
	$(PYTHON) -m mica.stress --top mica_lift --instance xdut --circuits circuits --bench benches/retn.inc --ground vss --out $@ --save-out build/probes/retn_saves.inc

build/probes/reenable_probes.inc: benches/reenable.sp $(CIRCUITS) mica/stress.py
	@mkdir -p $(@D)
	$(PYTHON) -m mica.stress --top mica_filter --instance xdut --circuits circuits --bench $< --out $@ --save-out build/probes/reenable_saves.inc

# whole-circuit transients too long for CI, written to doc/long_runs.rst
long: rtl generated
	$(PYTHON) -m mica.longruns run --suite long

long-record:
	$(PYTHON) -m mica.longruns record --suite long

# each block's shortest bench at corners crossed inside the proof range, written to doc/crossed_corners.rst
crossed: rtl generated
	$(PYTHON) -m mica.longruns run --suite crossed

crossed-record:
	$(PYTHON) -m mica.longruns record --suite crossed
