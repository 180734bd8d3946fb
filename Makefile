# reiterativesizer build
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
DESIGN := design/ota_hand.toml
TEMPLATES := $(wildcard templates/*.j2)
SOURCES := $(wildcard src/reiterativesizer/*.py src/reiterativesizer/layout/*.py)
export OMP_NUM_THREADS := 1

.PHONY: all venv render netlists layout signoff margins plots test clean

all: signoff

# Create the virtual environment and install the package
$(BIN)/reiterativesizer: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

venv: $(BIN)/reiterativesizer

# Update the committed netlists after a design change
render: venv
	$(BIN)/reiterativesizer render --design $(DESIGN) --out netlist

# Render a fresh copy for the rebuilt check
netlists: build/netlist/ota.spice

build/netlist/ota.spice: $(DESIGN) $(TEMPLATES) $(SOURCES) | venv
	$(BIN)/reiterativesizer render --design $(DESIGN) --out build/netlist

layout: build/gds/ota_input.gds

build/gds/ota_input.gds: $(DESIGN) $(SOURCES) | venv
	$(BIN)/python -m reiterativesizer.layout $(DESIGN) build/gds

signoff: netlists layout
	signoff run signoff/ota.toml

# Print the operating-point margins at every corner; a flag does not stop make
margins: venv
	-$(BIN)/reiterativesizer op --corner tt
	-$(BIN)/reiterativesizer op --corner ss_hot
	-$(BIN)/reiterativesizer op --corner ff_cold

# Draw the loop gains and swing curves from the last sign-off or bench run
plots: venv
	$(BIN)/reiterativesizer plots

test: venv
	$(BIN)/pytest

clean:
	rm -rf build
