# Phaser: set-up, state table, benches, tests and sign-off
CONFIG := signoff/phaser.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
SHELL := bash
.SHELLFLAGS := -o pipefail -c
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup check test signoff sweep table paths saves seeds crossings layout extract plots records clean

$(VENV)/.installed: requirements.txt tools/setup.sh
	tools/setup.sh

setup: $(VENV)/.installed

# Unit tests, then the whole sign-off; fails on SIGNOFF FAIL or ERROR
check: test signoff

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup saves layout build/seed.osdi
	status=0; for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config 2>&1 | tee build/$$(basename $$config .toml).log || status=1; done; exit $$status

# Typical sweep of all 64 x 8 states and the phase bench, then their table
sweep: setup layout build/seed.osdi
	signoff sim $(CONFIG) sweep --corner tt
	signoff sim $(CONFIG) phase --corner tt
	$(PYTHON) tools/results_table.py build/signoff/phaser.sim.sweep/spec/values.csv \
	  build/signoff/phaser.sim.phase/spec/values.csv --label "signoff sim of the sweep and phase benches at tt"

# Datasheet plots of a finished run, e.g. make plots PLOT_RUN=DIR PLOT_LABEL="CI run of commit ..."
PLOT_RUN ?= build/signoff/phaser/spec
PLOT_LABEL ?= signoff run in $(PLOT_RUN)
plots: setup
	$(PYTHON) tools/plots.py $(PLOT_RUN) --label "$(PLOT_LABEL)"

# All 64 x 8 states over the band at every corner from the fitted model, outside CI;
# the summary, the plot and the datasheet's error budget are committed
records: setup layout build/seed.osdi
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j 3
	$(PYTHON) tools/model_records.py build/signoff/phaser.sim.model/spec/model \
	  --label "signoff sim of the model bench on commit $$(git rev-parse --short HEAD)" --datasheet doc/datasheet.md

# Design-time generators; their outputs are committed
paths: setup extract
	$(PYTHON) tools/measure_paths.py tables/path_responses.csv

table: setup
	$(PYTHON) tools/make_state_table.py --paths tables/path_responses.csv

saves: setup
	$(PYTHON) tools/make_saves.py

# Seed targets of every corner from reference operating points, about 3 minutes on 2 cores
seeds: setup layout build/seed.osdi
	$(PYTHON) tools/make_seeds.py --jobs 2

# Seed element of the seeded operating points, loaded through [spice] osdi
build/seed.osdi: benches/seeds/seed.va
	mkdir -p build
	openvaf $< -o $@

# Block benches at the crossings of the supply, temperature and process ranges, outside CI
crossings: setup build/seed.osdi
	$(PYTHON) tools/crossings.py
	signoff run build/crossings.toml 2>&1 | tee build/crossings.log

# Drawn vector-modulator core, written to build/gds, and its extracted netlist in build/extracted
layout:
	KLAYOUT_PATH=$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/vm_core.py

extract: layout build/seed.osdi
	signoff extract signoff/vm_core.toml vm_core

clean:
	rm -rf build
