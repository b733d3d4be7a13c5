PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BLEMRA := PYTHONPATH=$(CURDIR) $(PYTHON) -m blemra
SIZES := tests/cases/sizes_cell11t.json
PERIPHERY := tests/cases/sizes_periphery.json
KPEX_PYTHON ?= python3.12
KPEX_VENV := .venv-kpex
KPEX_VERSION := 0.6.12
SOURCES := $(shell find blemra -name '*.py') schematic/cell11t.spice

.PHONY: all layouts test unit signoff signoff-figures size pex2 yield wake clean

all: $(VENV)/installed layouts

layouts: build/cell11t.gds build/core8x8.gds build/colper.gds build/pswitch.gds build/arr8x8.gds

# ENVIRONMENT
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# klayout-pex installs on Python 3.12 only, so it has a venv of its own
$(KPEX_VENV)/installed:
	@$(KPEX_PYTHON) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 12))' 2>/dev/null || \
		{ echo "error: make pex2 needs Python 3.12 for klayout-pex; put python3.12 on PATH or set KPEX_PYTHON=/path/to/python3.12" >&2; exit 1; }
	$(KPEX_PYTHON) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/python -m pip install --quiet --disable-pip-version-check klayout-pex==$(KPEX_VERSION)
	touch $@

# LAYOUTS AND NETLISTS
# Every layout passes the coverage check as it is built, or it is removed so that the next make draws it again.
covered = $(BLEMRA) coverage $(1) || { rm -f $(1); exit 1; }

build/cell11t.gds build/spice/cell11t.spice &: $(SOURCES) $(SIZES)
	$(BLEMRA) cell cell11t --sizes $(SIZES) -o build/cell11t.gds
	$(call covered,build/cell11t.gds)

build/colper.gds build/spice/colper.spice &: $(SOURCES) $(SIZES) $(PERIPHERY) schematic/colper.spice
	$(BLEMRA) cell colper --sizes $(SIZES) --periphery $(PERIPHERY) -o build/colper.gds
	$(call covered,build/colper.gds)

build/core8x8.gds build/spice/core8x8.spice &: $(SOURCES) $(SIZES)
	$(BLEMRA) array cell11t --rows 8 --cols 8 --sizes $(SIZES) -o build/core8x8.gds
	$(call covered,build/core8x8.gds)

build/pswitch.gds build/spice/pswitch.spice &: $(SOURCES) schematic/pswitch.spice $(PERIPHERY)
	$(BLEMRA) cell pswitch --periphery $(PERIPHERY) -o build/pswitch.gds
	$(call covered,build/pswitch.gds)

build/arr8x8.gds build/spice/arr8x8.spice &: $(SOURCES) $(SIZES) $(PERIPHERY) schematic/colper.spice schematic/pswitch.spice
	$(BLEMRA) array cell11t --rows 8 --cols 8 --header --sizes $(SIZES) --periphery $(PERIPHERY) -o build/arr8x8.gds
	$(call covered,build/arr8x8.gds)

# SIZING
# the full study, outside CI; it rewrites the committed sizes file
size: $(VENV)/installed
	PYTHONPATH=$(CURDIR) $(PY) -m blemra size cell11t --corners tt,ss,ff,sf,fs --temps -40,27,125 --trials 60 --seed 7

# SECOND EXTRACTION
# kpex's 2.5D engine on the tile, compared with Magic's extraction; outside CI
KPEX_OUT := build/kpex

build/extracted/arr8x8.spice: build/arr8x8.gds
	signoff extract signoff/sram11t.toml arr8x8

pex2: $(VENV)/installed $(KPEX_VENV)/installed build/extracted/arr8x8.spice
	mkdir -p $(KPEX_OUT)
	$(PY) -m blemra.checks.pex_labels build/arr8x8.gds $(KPEX_OUT)/arr8x8_labelled.gds
	export TMPDIR=$$(mktemp -d) && trap 'rm -rf "$$TMPDIR"' EXIT && \
	$(KPEX_VENV)/bin/kpex extract --pdk ihp-sg13g2 --2.5D --mode CC --threads 3 --cell arr8x8 \
		--gds $(KPEX_OUT)/arr8x8_labelled.gds --out-dir $(KPEX_OUT) --out-netlist $(KPEX_OUT)/arr8x8.spice \
		> $(KPEX_OUT)/extract.out 2>&1 || { tail -20 $(KPEX_OUT)/extract.out; exit 1; }
	PYTHONPATH=$(CURDIR) $(PY) -m blemra pex build/extracted/arr8x8.spice $(KPEX_OUT)/arr8x8.spice

# READ YIELD
# the read 0 after a rewrite under threshold mismatch at ss_m40 and sf_m40, outside CI; at most four ngspice runs at once
yield: $(VENV)/installed
	$(PY) benches/studies/read_yield.py

# WAKE TIME
# the wake bench's first read bisected to 0.1 ns at every corner, outside CI; it rewrites the wake table of
# doc/arr8x8.md, against which tests/test_wake.py holds the datasheet's wake time
wake: $(VENV)/installed layouts
	$(PY) benches/studies/wake_bisect.py --jobs $(JOBS)

# TESTS AND SIGN-OFF
# The unit tests run nproc at a time, a test file to a worker. Tests marked signoff_figures compare with what
# signoff run just simulated, so they follow it instead of simulating the tile again.
JOBS ?= $(shell nproc)

test: unit signoff signoff-figures

unit: all
	$(PY) -m pytest -q -n $(JOBS) --dist loadfile -m "not signoff_figures"

signoff: $(VENV)/installed layouts
	signoff run signoff/sram11t.toml

signoff-figures: $(VENV)/installed
	$(PY) -m pytest -q -m signoff_figures

clean:
	rm -rf build
