# Datasheet plots and results table

SIGNOFF_RUN ?= build/signoff/ledtrim
SIGNOFF_CORE_RUN ?= build/signoff/ledtrim_core

.PHONY: datasheet

# Draw the datasheet's curves and write its results table from a sign-off run, and picture the layout
datasheet: layout-picture
	$(PYTHON) -m ledtrim.plots $(SIGNOFF_RUN) doc/img
	$(PYTHON) -m ledtrim.results doc/results.rst $(SIGNOFF_RUN)/report.json $(SIGNOFF_CORE_RUN)/report.json
