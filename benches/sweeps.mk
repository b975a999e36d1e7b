# SWEEPS OF THE READ BENCH
# One ngspice process a point, two at once. SWEEP_FLAGS="--first 1" runs a single point,
# SWEEP_FLAGS="--workers 6" runs six at once.
PYTHON ?= python3
SWEEP_FLAGS ?=

.PHONY: split-sweep crossings split-mismatch

split-sweep crossings split-mismatch: netlists rtl
	$(PYTHON) benches/sweep.py $@ $(SWEEP_FLAGS)
