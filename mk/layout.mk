# drawn pumping core: gdstk in a venv that still sees KLayout's module, for the kit's PCells
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_VENV := build/layout/venv
LAYOUT_GDS := build/layout/mica_pump.gds
LAYOUT_PNG := doc/mica_pump_layout.png

.PHONY: layout
all: layout

layout: $(LAYOUT_GDS)

$(LAYOUT_VENV)/bin/python:
	$(KLAYOUT_PYTHON) -m venv --system-site-packages $(LAYOUT_VENV)
	$(LAYOUT_VENV)/bin/python -m pip install --quiet --disable-pip-version-check gdstk==1.0.2
	$(LAYOUT_VENV)/bin/python -c "import gdstk, klayout.db"

$(LAYOUT_GDS): layout/mica_pump.py layout/pcell.py layout/spacing.py | $(LAYOUT_VENV)/bin/python
	$(LAYOUT_VENV)/bin/python -m layout.mica_pump --out $@ --png $(LAYOUT_PNG)
