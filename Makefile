PYTHON ?= python3
CONFIG := signoff/mica_lift.toml

.PHONY: all run test unit signoff taps clean
all: rtl

-include mk/gmid.mk
-include mk/logic.mk

# settled code-63 simulation at tt, printing vbias
run: rtl
	signoff sim $(CONFIG) settle --corner tt

test: rtl
	$(PYTHON) -m pytest -q tests
	$(MAKE) logic

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
