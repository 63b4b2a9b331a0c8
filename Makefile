# ==============================================================================
# Makefile    Build, test and sign-off of jolt-bias
# ==============================================================================

PYTHON  ?= python3
VENV     = .venv
BIN      = $(VENV)/bin

BLOCK    = dvbe_bias
SPEC     = designs/$(BLOCK)/spec.toml
CIRCUIT  = build/$(BLOCK)/circuit.json
GDS      = build/gds/$(BLOCK).gds
SIGNOFF  = signoff/$(BLOCK).toml
TABLES   = tables/
WORKERS  = 3
REBUILT  = build/rebuilt
DATASHEET = build/datasheet
JOBS     = 4

.PHONY: all install rebuild redraw rings test signoff datasheet characterise bench clean lock

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------

all: install
	$(BIN)/jolt-bias size $(SPEC)
	$(BIN)/jolt-bias views $(CIRCUIT)
	$(BIN)/jolt-bias layout $(CIRCUIT) --gds $(GDS)

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

$(BIN)/python:
	$(PYTHON) -m venv $(VENV)

$(VENV)/installed.stamp: pyproject.toml | $(BIN)/python
	$(BIN)/python -m pip install --quiet -e '.[test,datasheet]'
	touch $@

install: $(VENV)/installed.stamp

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# The committed views stay as they are, and signoff's rebuilt check compares
# them with the copies written here.
rebuild: install
	$(BIN)/jolt-bias size $(SPEC) --out $(REBUILT)/sized.toml --circuit $(CIRCUIT) \
		--report $(REBUILT)/sizing_report.md
	$(BIN)/jolt-bias views $(CIRCUIT) --spice $(REBUILT)/$(BLOCK).spice \
		--xschem $(REBUILT)/xschem --cace $(REBUILT)/cace
	$(BIN)/jolt-bias layout $(CIRCUIT) --gds $(GDS)

# The circuit, its netlist and its layout remade in place from the committed
# sizing without simulating, with the system Python, for the copies in which
# signoff plants a fault; such a copy may have no virtual environment, and a
# planted fault may leave the block with no operating point to size.
redraw:
	PYTHONPATH=src $(PYTHON) -m jolt_bias circuit designs/$(BLOCK)/sized.toml --circuit $(CIRCUIT)
	PYTHONPATH=src $(PYTHON) -m jolt_bias views $(CIRCUIT)
	PYTHONPATH=src $(PYTHON) -m jolt_bias layout $(CIRCUIT) --gds $(GDS)

# Each region of the layout inside closed guard rings tied to its supplies, and
# every part of N+ Activ outside NWell within the kit's LU.b distance of a p+ tie
rings:
	PYTHONPATH=src $(PYTHON) -m jolt_bias.rings $(GDS) $(CIRCUIT)

test: install
	$(BIN)/python -m pytest -q tests
	$(MAKE) rebuild
	$(MAKE) rings
	$(MAKE) signoff

signoff:
	signoff run $(SIGNOFF)

# The datasheet's testbenches with CACE and with plain ngspice, and the plots of
# the last sign-off run; both engines run every row, which takes about an hour.
datasheet: install
	$(BIN)/jolt-bias datasheet --engine cace --jobs $(JOBS) --out $(DATASHEET)
	$(BIN)/jolt-bias datasheet --engine ngspice --jobs $(JOBS) --out $(DATASHEET)
	$(BIN)/python -m jolt_bias.plots build/signoff/$(BLOCK) --out $(DATASHEET)/plots

characterise: install
	$(BIN)/jolt-bias characterise --out $(TABLES) --workers $(WORKERS)

bench: install
	$(BIN)/python tools/benchmark.py

clean:
	rm -rf build .pytest_cache src/*.egg-info

# ------------------------------------------------------------------------------
# Maintainers only
# ------------------------------------------------------------------------------

# Copies the locked specification from the shared folder beside the repository.
# It is meant for maintainers and is never called by CI.
lock:
	rsync -rl --exclude pending ../shared/lock/ .
