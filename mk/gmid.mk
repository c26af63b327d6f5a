PYTHON ?= python3

.PHONY: gmid

gmid:
	$(PYTHON) -m mica.gmid --out build/gmid
