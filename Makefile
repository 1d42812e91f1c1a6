PYTHON ?= .venv/bin/python
BUILD ?= build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SPIRALS := spiral_5t spiral_min

.PHONY: all views models pex test pytest signoff clean

all: views models pex

views:
	$(PYTHON) -m caplib.build designs/primitives.toml $(BUILD)

models: views
	$(PYTHON) -m caplib.spiral_model $(BUILD)/models/inductor3.spice

pex: views
	@for cell in $(SPIRALS); do \
		$(PYTHON) -m caplib.pex $(BUILD)/gds/$$cell.gds $$cell $(BUILD)/pex/$$cell.spice || exit 1; \
	done

test: all
	$(MAKE) pytest
	$(MAKE) signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)
