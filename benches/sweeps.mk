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

# RETENTION CASES
# Four stored patterns, each reset in the high phase of a read after SAE and before it,
# in the high phase of a write and in the low phase, at ff_1v32_85; results go to
# build/leakage_cases/summary.txt and are recorded in doc/sweeps.rst.
LEAKAGE_FLAGS ?=

.PHONY: leakage-cases

leakage-cases: netlists rtl layout
	$(PYTHON) benches/leakage_cases.py $(LEAKAGE_FLAGS)
