# reiterativesizer build
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
SPEC := spec/ota.toml
DESIGN := design/ota.toml
TEMPLATES := $(wildcard templates/*.j2)
SOURCES := $(wildcard src/reiterativesizer/*.py src/reiterativesizer/sizer/*.py src/reiterativesizer/layout/*.py)
export OMP_NUM_THREADS := 1

# Python with the klayout module, and the cells whose input pair must sit in its n-tap ring
PYTHON_EXE ?= /opt/eda/bin/python
RING_CELLS := ota_input ota_core

.PHONY: all venv tables size render rerender netlists layout signoff compare wiring residue margins plots test clean

all: compare wiring residue

# Create the virtual environment and install the package
$(BIN)/reiterativesizer: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

venv: $(BIN)/reiterativesizer

# Sweep the device tables when they are missing or their sweep has changed
tables: build/tables/index.json

build/tables/index.json: signoff/ota.limits.toml src/reiterativesizer/tables.py | venv
	$(BIN)/reiterativesizer tables

# Size the main amplifier, its boosters and its bias from the specification, which rewrites the design file when it changes
size: tables
	$(BIN)/reiterativesizer size $(SPEC)

# Update the committed netlists from the design file
render: size
	$(BIN)/reiterativesizer render --design $(DESIGN) --out netlist

# Render the netlists from the design file as it stands, without sizing, which a fault that damages the design
# file needs; the sources are taken from this tree, because the environment may have been installed from another
rerender: venv
	PYTHONPATH=src $(BIN)/python -m reiterativesizer.cli render --design $(DESIGN) --out netlist

# Render a fresh copy for the rebuilt check
netlists: render
	$(BIN)/reiterativesizer render --design $(DESIGN) --out build/netlist

# Draw the cells from this tree's sources, which a fault in a generator needs, and check the guard ring of the
# input pair in every cell that holds it
layout: size
	PYTHONPATH=src $(BIN)/python -m reiterativesizer.layout $(DESIGN) build/gds
	@command -v "$(PYTHON_EXE)" >/dev/null || { echo "ring check: no Python at PYTHON_EXE = '$(PYTHON_EXE)'"; exit 1; }
	for cell in $(RING_CELLS); do $(PYTHON_EXE) checks/ring_check.py build/gds/$$cell.gds $$cell || exit 1; done

signoff: netlists layout
	signoff run signoff/ota.toml

# Print the predicted figures beside the sign-off's
compare: signoff
	$(BIN)/reiterativesizer compare

# Print the behavioural loop's two errors over N at every corner, from the swing and settle benches of the sign-off
residue: signoff
	$(BIN)/reiterativesizer residue

# Print the wiring resistance of the extracted input stage
wiring: signoff
	$(BIN)/reiterativesizer wiring

# Print the operating-point margins at every corner; a flag does not stop make
margins: venv
	-$(BIN)/reiterativesizer op --corner tt
	-$(BIN)/reiterativesizer op --corner ss_hot
	-$(BIN)/reiterativesizer op --corner ff_cold

# Draw the table plots, and the loop gains, swing curves and settling steps of the last sign-off or bench run
plots: tables
	$(BIN)/reiterativesizer plots

test: tables
	$(BIN)/pytest

clean:
	rm -rf build
