# dapper-shunt
PYTHON ?= python3
CORNER ?= tt
CELLS := $(wildcard cells/*.spice)
PDK_ROOT ?= /opt/pdk
RUNS ?= build/signoff/csa
SIM_JOBS ?= 3

.PHONY: all netlist layout rules test signoff check transfer range plots records ripple84 clean

all: netlist layout rules

# Check the gate-voltage rating over the whole netlist
netlist: $(CELLS)
	$(PYTHON) tools/gate_rating.py $(CELLS)

# Draw the input stage, extract it, merge its parallel fingers and print the phase-line coupling
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py
	for cell in chop_in chop_fb dda_in; do \
	  signoff extract signoff/core.toml $$cell && \
	  $(PYTHON) layout/merge.py build/extracted/$$cell.spice build/extracted/$$cell.merged.spice || exit 1; \
	done
	$(PYTHON) layout/coupling.py build/extracted/dda_in.spice

# Measure latch-up tie distance and wide-metal spacing on the drawn cells
rules: layout
	$(PYTHON) tools/rules.py build/gds/chop_in.gds build/gds/chop_fb.gds build/gds/dda_in.gds

test:
	$(PYTHON) -m pytest -v tests

# Sign off every configuration in signoff/
signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: all test signoff

# Run the main job: the shunt transfer bench at one corner, on the drawn input stage
transfer: layout
	signoff sim signoff/csa.toml transfer --corner $(CORNER)

# Run the 84 V/V range deck at one corner
range: layout
	signoff sim signoff/csa.toml range --corner $(CORNER)

# Draw the datasheet plots from the run folders of a sign-off run and from build/gds
plots:
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) tools/plots.py $(RUNS) doc/plots

# Write the model records (INL curve, noise spectrum, ripple over the mismatch samples) of a sign-off run
records:
	$(PYTHON) -m model.records $(RUNS) doc/records --run-name "$(RUN_NAME)"

# Record the 84 V/V zero-input ripple over 20 mismatch samples at each sign-off corner, outside CI
# MODEL_RUNS names a run folder of signoff/csa.toml whose model bench fills the model columns.
ripple84: layout
	signoff sim doc/records/ripple84.toml offset84 --samples 20 --corner tt,slow,fast -j $(SIM_JOBS) --out build/ripple84
	$(PYTHON) -m model.records --ripple84 build/ripple84 doc/records \
	  --run-name "$(or $(RUN_NAME),make ripple84 at commit $(shell git describe --always --dirty))" \
	  $(if $(MODEL_RUNS),--model-runs $(MODEL_RUNS))

clean:
	rm -rf build
