BUILD ?= build
PYTHON ?= .venv/bin/python
KPEX ?= .venv-kpex/bin/kpex
export KPEX
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SPIRALS := spiral_5t spiral_min

.PHONY: all venvs views models pex test pytest layoutcheck signoff clean

all: views models pex

# VENVS
venvs: .venv/installed .venv-kpex/installed

.venv/installed: requirements.txt
	"$$(tools/find-python 3.11)" -m venv .venv
	.venv/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# klayout-pex needs Python 3.12, so it has a venv of its own.
.venv-kpex/installed: requirements-kpex.txt
	"$$(tools/find-python 3.12)" -m venv .venv-kpex
	.venv-kpex/bin/python -m pip install -q --disable-pip-version-check -r requirements-kpex.txt
	touch $@

# VIEWS
views: .venv/installed
	$(PYTHON) -m caplib.build designs/primitives.toml $(BUILD)

models: views
	$(PYTHON) -m caplib.spiral_model $(BUILD)/models/inductor3.spice

pex: views .venv-kpex/installed
	@for cell in $(SPIRALS); do \
		$(PYTHON) -m caplib.pex $(BUILD)/gds/$$cell.gds $$cell $(BUILD)/pex/$$cell.spice || exit 1; \
	done

# TESTS
test: all
	$(MAKE) pytest
	$(MAKE) layoutcheck
	$(MAKE) signoff

pytest: venvs
	$(PYTHON) -m pytest -q tests

# The kit's deck reads a spiral from its marker, so its winding and every required ring are traced here.
layoutcheck: views
	$(PYTHON) -m caplib.layoutcheck designs/primitives.toml $(BUILD)

signoff:
	@for config in $(CONFIGS); do \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)
