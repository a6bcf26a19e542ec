# Block benches at the crossed corners

CROSSED_OUT ?= build/crossed
CROSSED_SUMMARY ?= build/crossed/summary.md
CROSSED_ARGS ?=

.PHONY: crossed

# Run each block's shortest bench once at each crossing and hold every figure to its row
crossed: setup all
	PYTHONPATH=. $(PYTHON) runs/crossed.py --out $(CROSSED_OUT) --summary $(CROSSED_SUMMARY) -j 2 $(CROSSED_ARGS)
