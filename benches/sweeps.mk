# SWEEPS OF THE READ BENCH
# One ngspice process a point, two at once. SWEEP_FLAGS="--first 1" runs a single point,
# SWEEP_FLAGS="--workers 6" runs six at once.
PYTHON ?= python3
SWEEP_FLAGS ?=

.PHONY: split-sweep crossings split-mismatch

split-sweep crossings split-mismatch: netlists rtl
	$(PYTHON) benches/sweep.py $@ $(SWEEP_FLAGS)

# TRIM PROCEDURE
# The pattern from code 0 upward at the five sign-off corners, then the model's code of
# each process and the pattern at the trimmed code; writes doc/trim_table.rst.
TRIM_FLAGS ?=

.PHONY: trim-sweep

trim-sweep: netlists rtl
	$(PYTHON) benches/trim_sweep.py lowest $(TRIM_FLAGS)
	$(PYTHON) benches/trim_sweep.py table $(TRIM_FLAGS)
