# ------------------------------------------------------------------------------
# Makefile  set-up, main run, tests and sign-off of swale-pump
# ------------------------------------------------------------------------------

CONFIG  := signoff/swale_pump.toml
PYTHON  ?= python3

export OMP_NUM_THREADS := 1

.PHONY: setup run test pytest signoff array plots clean

# ==============================================================================
# Set-up
# ==============================================================================

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# ==============================================================================
# Main run: whole circuit at typical
# ==============================================================================

run: array
	signoff sim $(CONFIG) loop_gain --corner tt

# ==============================================================================
# Tests
# ==============================================================================

test: pytest signoff

pytest: array
	$(PYTHON) -m pytest -q tests

signoff: array
	signoff run $(CONFIG)

# ==============================================================================
# Datasheet plots
# ==============================================================================

# dac_inl_tt.png reads the dac_inl runs of the last `make signoff`
plots: array
	signoff sim $(CONFIG) loop_gain --corner tt
	$(PYTHON) scripts/plot_loop_gain.py
	$(PYTHON) scripts/plot_inl.py

# ==============================================================================
# Generated sources
# ==============================================================================

array:
	$(PYTHON) scripts/gen_dac_array.py

clean:
	rm -rf build
