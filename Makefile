CONFIG := signoff/vco.toml
CORE_CONFIG := signoff/vco_core.toml
PYTHON_EXE ?= /opt/eda/bin/python3
GDS := build/gds/vco_core.gds
VENV := build/venv
PYTHON := $(VENV)/bin/python3
RUN := PATH=$(abspath $(VENV))/bin:$$PATH
CORNERS := tt ss ss_hot ff ff_cold
BLOCKS := coil_tank_q coil_rfnr_q follower rfnr_admittance tank_low loopgain pushing

.PHONY: all gds drawn plot sim test unit signoff blocks crossings datasheet pending clean

all: test

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# drawn core, its rule and netlist checks, and its picture
gds: $(GDS)

$(GDS): layout/core.py spice/vco_core.spice
	$(PYTHON_EXE) layout/core.py

drawn: $(GDS)
	signoff run $(CORE_CONFIG) --only drc,lvs,pex

plot: $(GDS)
	$(PYTHON_EXE) scripts/plot_layout.py

# whole-macro function bench at the typical corner
sim: $(VENV)/installed $(GDS)
	$(RUN) signoff sim $(CONFIG) function --corner tt

unit: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

# sign-off of every configuration, then the open items
signoff: $(VENV)/installed $(GDS)
	@mkdir -p build
	$(RUN) signoff run $(CONFIG) | tee build/signoff.log
	$(RUN) signoff run $(CORE_CONFIG) | tee build/signoff_core.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'
	@tail -n 1 build/signoff_core.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

test: unit signoff

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# block benches of the design review, at each corner
blocks: $(VENV)/installed
	@mkdir -p build
	@for bench in $(BLOCKS); do for corner in $(CORNERS); do \
	  $(RUN) signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	done; done | tee build/blocks.log
	@for corner in $(CORNERS); do \
	  $(RUN) signoff sim $(CONFIG) oppoint --schematic --corner $$corner || exit 1; \
	done | tee -a build/blocks.log

# datasheet plots and corner table from the last sign-off run
datasheet: $(VENV)/installed
	$(PYTHON) scripts/datasheet.py --run build/signoff/vco --to doc

# shortest benches at the crossings of the ranges, outside ci
crossings: $(VENV)/installed
	$(RUN) python3 scripts/crossings.py --out build/crossings

clean:
	rm -rf build
