CARGO ?= cargo
BUILD := build
TOOL := target/release/wellmatch
ARRAYS := lna_mirror
CONFIGS := signoff/lna.toml

export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
# The OpenMP runtime's idle thread in ngspice spins otherwise, and parallel runs crawl.
export OMP_WAIT_POLICY := PASSIVE
WORKERS ?= $(shell nproc)

# Cargo is a rustup proxy that fails without HOME; fall back to the machine's toolchain.
ifeq ($(shell $(CARGO) --version >/dev/null 2>&1 && echo ok),)
export RUSTUP_HOME := /root/.rustup
export CARGO_HOME := $(CURDIR)/$(BUILD)/cargo-home
export PATH := /root/.cargo/bin:$(PATH)
endif

# The derivation test's own Python, outside the tree so that signoff's fault copies stay small,
# and named after the checkout so that no two checkouts share it.
CHECKOUT := $(shell printf '%s' '$(CURDIR)' | sha1sum | cut -c1-12)
VENV ?= /tmp/wellmatch-venv-lcapy-1.26-$(CHECKOUT)
PYTEST := $(VENV)/bin/python -m pytest
VENV_READY := $(VENV)/installed

TABLES := $(BUILD)/tables/least_noise.csv
SIZING := $(BUILD)/lna/sizing.toml
NETLISTS := $(ARRAYS:%=$(BUILD)/spice/%.spice)
LAYOUTS := $(ARRAYS:%=$(BUILD)/gds/%.gds)
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

.PHONY: all test unit derivation cases-unit check signoff klvs cases predict datasheet datasheet-test clean

# The LNA's schematic comes from the sizing, which passes the op bench at every point.
LNA_SIZING := $(SIZING)
LNA := $(BUILD)/spice/lna.spice

all: $(TABLES) $(SIZING) $(NETLISTS) $(LAYOUTS) $(LNA)

$(TOOL): $(SOURCES)
	$(CARGO) build --release --locked
	touch $@

$(TABLES): signoff/lna.limits.toml $(TOOL)
	$(TOOL) tables --workers $(WORKERS) --out $(BUILD)

$(SIZING): designs/lna.toml signoff/lna.limits.toml $(TABLES) $(TOOL)
	$(TOOL) size designs/lna.toml --tables $(BUILD)/tables --out $(BUILD) --workers $(WORKERS)

$(BUILD)/spice/%.spice: designs/%.toml $(TOOL)
	$(TOOL) netlist --array $< --out $(BUILD)

$(LNA): $(LNA_SIZING) $(TOOL)
	$(TOOL) netlist --sizing $< --out $(BUILD)

$(BUILD)/gds/%.gds: designs/%.toml $(TOOL)
	$(TOOL) layout --array $< --out $(BUILD)

test: unit derivation cases-unit check predict signoff klvs

unit: all
	$(CARGO) test --release --locked

# The venv is made beside its place and renamed into it whole, so a stopped run leaves no half-made one.
# Its console scripts keep the old path after the rename, so pytest runs through its python.
$(VENV_READY):
	part=$(VENV).part.$$$$ && rm -rf $$part && python3 -m venv $$part && \
	  $$part/bin/python -m pip install --quiet --no-cache-dir lcapy==1.26 pytest==9.2.0 && \
	  touch $$part/installed && rm -rf $(VENV) && mv -T $$part $(VENV)

derivation: $(TOOL) $(VENV_READY)
	WELLMATCH=$(CURDIR)/$(TOOL) $(PYTEST) -q tests/test_derivation.py

cases-unit:
	python3 -m unittest discover -s tests/cases/lna

# The schematic cases of doc/lna_cases.md, rerun on whatever netlist the sizing gives.
cases: $(LNA)
	python3 tests/cases/lna/cases.py --netlist $(LNA) --out $(BUILD)/cases --doc doc/lna_cases.md \
	  --workers $(WORKERS)

check: all
	@for array in $(ARRAYS); do \
	  $(TOOL) check-layout $(BUILD)/gds/$$array.gds $$array --array designs/$$array.toml || exit 1; \
	done

# SIGNOFF OPEN exits 0; any other failure stops the target.
signoff: all
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run -v $$config || exit 1; \
	done

# The kit's own LVS deck on each array, on a copy of the schematic in the deck's form.
klvs: $(NETLISTS) $(LAYOUTS)
	@for array in $(ARRAYS); do \
	  python3 klvs/klvs.py $(BUILD)/gds/$$array.gds $(BUILD)/spice/$$array.spice $$array \
	    $(BUILD)/klvs/$$array || exit 1; \
	done

# The sizing's predictions against ngspice on the schematic (doc/sizing.md); not in make test.
predict: $(TABLES) $(TOOL)
	$(TOOL) predict designs/lna.toml --tables $(BUILD)/tables --out $(BUILD) --workers $(WORKERS) --detail

# The LNA datasheet from the last signoff run, in the venv that doc/lna.md describes; CI does not run it.
DOC_VENV ?= $(BUILD)/venv-doc

datasheet:
	$(DOC_VENV)/bin/python doc/plot_lna.py

datasheet-test:
	$(DOC_VENV)/bin/python -m unittest discover -s doc -p 'test_plot_lna.py'

clean:
	rm -rf $(BUILD)/tables $(BUILD)/lna $(BUILD)/spice $(BUILD)/gds $(BUILD)/lef $(BUILD)/signoff $(BUILD)/klvs $(BUILD)/test $(BUILD)/cases $(BUILD)/predict
