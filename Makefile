PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BLEMRA := PYTHONPATH=$(CURDIR) $(PYTHON) -m blemra
SIZES := tests/cases/sizes_cell11t.json
PERIPHERY := tests/cases/sizes_periphery.json
SOURCES := $(shell find blemra -name '*.py') schematic/cell11t.spice

.PHONY: all layouts test unit signoff size yield clean

all: $(VENV)/installed layouts

layouts: build/cell11t.gds build/core8x8.gds build/colper.gds build/pswitch.gds build/arr8x8.gds

# ENVIRONMENT
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# LAYOUTS AND NETLISTS
build/cell11t.gds build/spice/cell11t.spice &: $(SOURCES) $(SIZES)
	$(BLEMRA) cell cell11t --sizes $(SIZES) -o build/cell11t.gds

build/colper.gds build/spice/colper.spice &: $(SOURCES) $(SIZES) $(PERIPHERY) schematic/colper.spice
	$(BLEMRA) cell colper --sizes $(SIZES) --periphery $(PERIPHERY) -o build/colper.gds

build/core8x8.gds build/spice/core8x8.spice &: $(SOURCES) $(SIZES)
	$(BLEMRA) array cell11t --rows 8 --cols 8 --sizes $(SIZES) -o build/core8x8.gds

build/pswitch.gds build/spice/pswitch.spice &: $(SOURCES) schematic/pswitch.spice $(PERIPHERY)
	$(BLEMRA) cell pswitch --periphery $(PERIPHERY) -o build/pswitch.gds

build/arr8x8.gds build/spice/arr8x8.spice &: $(SOURCES) $(SIZES) $(PERIPHERY) schematic/colper.spice schematic/pswitch.spice
	$(BLEMRA) array cell11t --rows 8 --cols 8 --header --sizes $(SIZES) --periphery $(PERIPHERY) -o build/arr8x8.gds

# SIZING
# the full study, outside CI; it rewrites the committed sizes file
size: $(VENV)/installed
	PYTHONPATH=$(CURDIR) $(PY) -m blemra size cell11t --corners tt,ss,ff,sf,fs --temps -40,27,125 --trials 60 --seed 7

# READ YIELD
# the read 0 after a rewrite under threshold mismatch at ss_m40 and sf_m40, outside CI; at most four ngspice runs at once
yield: $(VENV)/installed
	$(PY) benches/studies/read_yield.py

# TESTS AND SIGN-OFF
test: unit signoff

unit: all
	$(PY) -m pytest -q

signoff: $(VENV)/installed layouts
	signoff run signoff/sram11t.toml

clean:
	rm -rf build
