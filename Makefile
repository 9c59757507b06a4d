# ------------------------------------------------------------------------------
# Makefile  set-up, main run, tests and sign-off of swale-pump
# ------------------------------------------------------------------------------

CONFIG  := signoff/swale_pump.toml
ARRAY   := signoff/swale_dac_array.toml
PYTHON  ?= python3
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

export KLAYOUT_PATH

export OMP_NUM_THREADS := 1

.PHONY: setup run test pytest signoff array layout plots crossings inl-sweep clean

# ==============================================================================
# Set-up
# ==============================================================================

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# ==============================================================================
# Main run: whole circuit at typical
# ==============================================================================

run: array layout
	signoff sim $(CONFIG) loop_gain --corner tt

# ==============================================================================
# Tests
# ==============================================================================

test: pytest signoff

pytest: array
	$(PYTHON) -m pytest -q tests

signoff: array layout
	signoff run $(ARRAY)
	signoff run $(CONFIG)

# ==============================================================================
# Crossing corners, outside CI
# ==============================================================================
# Each block's shortest bench once at the crossings of process, supply,
# temperature and passives that no sign-off corner reaches, with two samples
# where a row has mismatch. The rows are judged in
# build/crossings/spec/table.md.

CROSSING_CONFIG  := crossings/swale_pump_crossings.toml
CROSSING_BENCHES := trim pulse8 rep_train replica_loop ota_loop cmfb_loop servo_loop noise startup
CROSSING_CORNERS := ff_hot_lowv,ss_hot_lowv,sf_cold_lowv,fs_cold_lowv,sf_hot_highv,fs_hot_highv,ss_cold_passive_bcs,ff_hot_passive_wcs
# OMP_NUM_THREADS=1 reaches $(shell) too, and GNU nproc honours it
JOBS             ?= $(shell env -u OMP_NUM_THREADS nproc)

crossings: array layout
	signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
		--samples 2 -j $(JOBS) --out build/crossings

# ==============================================================================
# Full code sweep of the DAC, outside CI
# ==============================================================================
# CI reads the INL from the model of the bit currents and the steer's gain.
# This sweep runs every code on the same ten samples and prints how far the
# two differ (rows inl_sweep and inl_superposition in
# build/inl_sweep/spec/table.md). signoff exits non-zero on a missed row, so
# the table and the plot are still made from what the runs left, and the
# target fails after them.

SWEEP_CONFIG := sweeps/swale_pump_sweeps.toml
SWEEP_RUNS   := build/inl_sweep/spec/dac_inl_sweep

inl-sweep: array layout
	status=0; \
	signoff sim $(SWEEP_CONFIG) dac_inl_sweep --corner tt --samples 10 -j $(JOBS) \
		--out build/inl_sweep || status=1; \
	$(PYTHON) scripts/collect_inl_sweep.py $(SWEEP_RUNS) || status=1; \
	$(PYTHON) scripts/plot_inl.py $(SWEEP_RUNS) || status=1; \
	exit $$status

# ==============================================================================
# Datasheet plots
# ==============================================================================

MODEL_CORNER ?= ff_hot
plots: array layout
	signoff sim $(CONFIG) loop_gain --corner tt
	$(PYTHON) scripts/plot_loop_gain.py
	klayout -zz -r scripts/plot_layout.py -rd gds=build/layout/swale_dac_array.gds -rd out=doc/swale_dac_array.png
	signoff sim $(CONFIG) model --corner $(MODEL_CORNER) --samples 5 -j $(JOBS) --out build/model_runs
	$(PYTHON) scripts/collect_model_runs.py build/model_runs $(MODEL_CORNER) build/model_runs/model.json \
		--run "model bench, $(MODEL_CORNER), 5 samples"
	$(PYTHON) scripts/plot_model.py build/model_runs/model.json doc

# ==============================================================================
# Generated sources
# ==============================================================================

array:
	$(PYTHON) scripts/gen_dac_array.py

layout: build/layout/swale_dac_array.gds

build/layout/swale_dac_array.gds: layout/swale_dac_array.py
	mkdir -p build/layout
	klayout -zz -r layout/swale_dac_array.py -rd out=$@

clean:
	rm -rf build
