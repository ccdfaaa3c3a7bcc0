# gadres build and check targets

# Python packages live in a virtual environment under build/, first on PATH for every recipe, so
# that signoff's post commands and command benches find them as python3 too.
VENV := build/venv
export VIRTUAL_ENV := $(CURDIR)/$(VENV)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RESIDUE_RUN := build/signoff/gadres.sim.residue/spec/residue/tt

.PHONY: all venv tables size sim plots test pytest signoff clean layout extract layout-rules layout-png crossings \
	comparator-schematic settling-sweep

all: tables size

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir -r requirements.txt
	touch $@

tables: venv
	$(PYTHON) -m sizing.tables --out build/tables
	$(PYTHON) -m sizing.delay_table --out build/tables

# 20 MS/s and 30 MS/s, read at 0.8 of the half period after P2. The loop takes over once the
# output reset lets go, two gates after PH2 closes Cf.
LOOP_DELAY := 0.61e-9 "P2 to the output reset's release at ss_hot, clock deck of the model bench"
size: venv
	$(PYTHON) -m sizing.sizer --ts 20e-9 --delay $(LOOP_DELAY) --error 7.3e-4 --beta 0.43 --cl 2.5e-12 --vswing 0.44 --gm-id 15
	$(PYTHON) -m sizing.sizer --ts 13.33e-9 --delay $(LOOP_DELAY) --error 7.3e-4 --beta 0.43 --cl 2.5e-12 --vswing 0.44 --gm-id 15

sim: extract
	signoff sim signoff/gadres.toml residue --corner tt --samples 0
	$(PYTHON) -m measure.residue $(RESIDUE_RUN)

plots: sim
	$(PYTHON) doc/plots.py $(RESIDUE_RUN) --label "make sim: signoff sim signoff/gadres.toml residue --corner tt --samples 0"

# the drawn blocks, each by its own script; the GDS is never committed
DRAWN := ota_core sampler subadc
layout: venv
	@for cell in $(DRAWN); do $(PYTHON) layout/$$cell.py --out build/layout/$$cell.gds || exit 1; done

# Magic's extraction has one device a finger; the configurations simulate each device's fingers
# merged into the one instance that the schematic has (layout/merge_fingers.py).
extract: layout
	signoff extract layout/magic.toml $(DRAWN)
	@for cell in $(DRAWN); do \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice --out build/pex/$$cell.spice || exit 1; \
	done

layout-rules: layout
	@for cell in $(DRAWN); do $(PYTHON) layout/rules.py build/layout/$$cell.gds || exit 1; done

layout-png: layout
	@for cell in $(DRAWN); do \
	  $(PYTHON) layout/plot_layout.py build/layout/$$cell.gds --out doc/img/$${cell}_layout.png || exit 1; \
	done

# the specification's range crossings, outside CI (doc/notes/crossings.md)
CROSSINGS := ss_cold_high ff_hot_low ss_hot_passives_fast ff_cold_passives_slow
crossings: extract
	@for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml ota_ac loop tracking comparator threshold residue \
	    --corner $$corner --samples 0 --out build/crossings/$$corner || exit 1; \
	done

# comparator_high and comparator_low as the specification states them, on the schematic sub-ADC,
# once and outside CI; CI judges them on the extracted sub-ADC (the datasheet)
comparator-schematic: venv
	signoff sim signoff/gadres.toml comparator --corner tt --samples 30 --schematic \
	  --out build/comparator-schematic

# settling time against the bias current, on transistors, outside CI (doc/settling-sweep.md)
SWEEP_BIAS := 12e-6,14e-6,16e-6,18e-6,20e-6,22e-6,24e-6,26e-6,28e-6,30e-6
SWEEP_RUN := build/sweep/run
# the tree as the sweep starts, since the run takes a while
SWEEP_STATE := commit $(shell git describe --always --dirty 2>/dev/null || echo unknown)
settling-sweep: extract
	-signoff sim benches/sweep.toml settling --corner tt,ss_hot --samples 0 --at ibias=$(SWEEP_BIAS) \
	  -j 4 --out $(SWEEP_RUN)
	$(PYTHON) doc/settling_sweep.py $(SWEEP_RUN) --corners tt,ss_hot --bias $(SWEEP_BIAS) \
	  --command "make settling-sweep" --state "$(SWEEP_STATE)" \
	  --out doc/settling-sweep.md --plot doc/img/settling_sweep.png

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv extract
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: all extract layout-rules pytest signoff

clean:
	rm -rf build
