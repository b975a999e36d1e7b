# MODEL CHECKS
# The model's cell-current and split spreads against seeded runs, outside CI;
# results go to build/model_mismatch/summary.txt and are recorded in doc/model.rst.
PYTHON ?= python3

.PHONY: model-mismatch

model-mismatch: netlists
	$(PYTHON) model/mismatch_check.py
