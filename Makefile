PYTHON ?= python3
CONFIG := signoff/mica_lift.toml

.PHONY: all run test signoff probes long clean
all: rtl

-include mk/gmid.mk
-include mk/logic.mk

# settled code-63 simulation at tt, printing vbias
run: rtl
	signoff sim benches/long.toml run63 --corner tt

test: rtl
	$(PYTHON) -m pytest -q tests
	$(MAKE) logic

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build

# stress probes for the stress and return benches, generated from the circuits
probes:
	$(PYTHON) -m mica.stress --top mica_core --instance xdut --circuits circuits --bench benches/stress.sp --ground vss --out benches/stress_probes.inc --save-out benches/stress_saves.inc
	$(PYTHON) -m mica.stress --top mica_lift --instance xdut --circuits circuits --bench benches/retn.sp --ground vss --out benches/retn_probes.inc --save-out benches/retn_saves.inc

# whole-circuit transients at one corner each, too long for CI
CORNER ?= tt
long: rtl
	for bench in pump stress settle retn wake; do signoff sim benches/long.toml $$bench --corner $(CORNER); done
