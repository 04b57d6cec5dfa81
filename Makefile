# ----------------------------------------------------------------------------
# Makefile    Build, check and sign off the hoptrim blocks
# ----------------------------------------------------------------------------

BASE_PYTHON  ?= $(shell command -v python3.11 || echo $${PYTHON_EXE:-python3})
VENV         := build/venv
PYTHON       := $(VENV)/bin/python
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CELLS        := npn_array rstring
NETLIST_CELLS := $(CELLS) bandgap
CONFIGS      := signoff/bandgap.toml signoff/bias.toml
DESIGN       := designs/bandgap.toml
SOURCES      := $(wildcard hoptrim/*.py hoptrim/*/*.py hoptrim/templates/*.j2)

JOBS         ?= $(shell nproc)

GDS          := $(CELLS:%=build/gds/%.gds)
NETLISTS     := $(NETLIST_CELLS:%=build/netlist/%.spice)
INSTALLED    := build/.installed

.PHONY: all cells install fit derive report size model-check layout netlist checks test signoff pending clean

# The main job remakes the fits and the sizes, then the cells from them
all: | $(INSTALLED)
	$(MAKE) --no-print-directory fit
	$(MAKE) --no-print-directory size
	$(MAKE) --no-print-directory cells

cells: layout netlist

# ============================================================================
# Install
# ============================================================================

install: $(INSTALLED)

$(INSTALLED): pyproject.toml
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e .
	touch $@

# ============================================================================
# Model
# ============================================================================

fit: | $(INSTALLED)
	$(PYTHON) -m hoptrim fit -j $(JOBS)

size: | $(INSTALLED)
	$(PYTHON) -m hoptrim size bandgap -j $(JOBS)

# Solve from the committed fits and from the fits moved in their sixth digit,
# up and down, and hold each to the committed whole units; not in `make test`
.PHONY: size-check
size-check: | $(INSTALLED)
	SIZE_JOBS=$(JOBS) $(PYTHON) -m pytest -q tests/size_check.py

derive: | $(INSTALLED)
	$(PYTHON) -m hoptrim derive

report: | $(INSTALLED)
	$(PYTHON) -m hoptrim report -j $(JOBS)

# Convergence count of the bandgap's .op, run by hand and not in CI
.PHONY: study-op
study-op: $(NETLISTS) | $(INSTALLED)
	$(PYTHON) -m hoptrim study-op -j $(JOBS)

# Start-up bench at four ramps and every corner, run by hand and not in CI
.PHONY: startup-study
startup-study: $(NETLISTS) | $(INSTALLED)
	$(PYTHON) -m hoptrim startup-study -j $(JOBS)

# Start-up bench over mismatch samples at ss_cold and sf_hot_low, not in CI
.PHONY: startup-mismatch
startup-mismatch: $(NETLISTS) | $(INSTALLED)
	STARTUP_JOBS=$(JOBS) $(PYTHON) -m pytest -q tests/startup_mismatch.py

# Trim picks against a brute-force search in ngspice, run by hand and not in CI
.PHONY: trim-check
trim-check: $(NETLISTS) | $(INSTALLED)
	$(PYTHON) -m hoptrim trim-check -j $(JOBS)

# Remake every fit and the derivation from the kit and hold them to the committed files
model-check: | $(INSTALLED)
	$(PYTHON) -m hoptrim fit --check -j $(JOBS)
	$(PYTHON) -m hoptrim derive --out build/derivation.md
	diff -u reports/derivation.md build/derivation.md

# ============================================================================
# Cells
# ============================================================================

layout: $(GDS)

netlist: $(NETLISTS)

build/gds/%.gds: $(DESIGN) $(SOURCES) | $(INSTALLED)
	$(PYTHON) -m hoptrim layout $*

build/netlist/%.spice: $(DESIGN) $(SOURCES) | $(INSTALLED)
	$(PYTHON) -m hoptrim netlist $*

# ============================================================================
# Own checks and sign-off
# ============================================================================

checks: $(GDS) | $(INSTALLED)
	$(PYTHON) -m hoptrim.rules.guard_ring $(GDS)

# Operating points of the bandgap, counted with its loop opened at the follower
.PHONY: crossings
crossings: $(NETLISTS) | $(INSTALLED)
	$(PYTHON) -m hoptrim crossings -j $(JOBS)

signoff: $(GDS) $(NETLISTS)
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@grep -v '^\s*$$' signoff/pending | sed 's/^/    /'

test: $(INSTALLED)
	$(PYTHON) -m pytest -q
	$(MAKE) --no-print-directory model-check
	rm -rf build/gds build/netlist
	$(MAKE) --no-print-directory cells
	$(MAKE) --no-print-directory checks
	$(MAKE) --no-print-directory crossings
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
