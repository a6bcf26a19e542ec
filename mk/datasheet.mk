# Datasheet plots

SIGNOFF_RUN ?= build/signoff/ledtrim

.PHONY: datasheet

# Draw the datasheet's curves from a sign-off run of signoff/ledtrim.toml, and the layout
datasheet: layout-picture
	$(PYTHON) -m ledtrim.plots $(SIGNOFF_RUN) doc/img
