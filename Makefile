CONFIGS := primitives dac sensor

# PYTHON
# When python3 lacks the packages, the recipes run in a local .venv instead.
# The marker is written only after the install finished, so a half-made .venv is made again.
ifndef PYTHON
ifeq ($(shell python3 -c 'import gdstk, klayout.db, numpy, pytest' 2>/dev/null && echo found),found)
PYTHON := python3
else
PYTHON := .venv/bin/python
VENV := .venv/installed
endif
endif

.PHONY: all layouts check test layout-check signoff pending studies clean

all: layouts

layouts: $(VENV)
	$(PYTHON) -m rove_sense.build --gds build/gds --spice build/spice

check: layouts test layout-check signoff pending

test: $(VENV)
	$(PYTHON) -m pytest -q tests/cases

layout-check: layouts
	$(PYTHON) -m rove_sense.figures.layout_check build/gds

# every configuration runs even when one fails, so the log shows them all
signoff: layouts
	@status=0; for config in $(CONFIGS); do \
	  signoff run signoff/$$config.toml || status=1; \
	done; exit $$status

pending:
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build spec

# study decks at the four locked corners, outside make check
studies: $(VENV)
	$(PYTHON) -m rove_sense.sizing.studies

# VIRTUAL ENVIRONMENT
.venv/installed: pyproject.toml
	rm -rf .venv
	python3 -m venv --system-site-packages .venv
	.venv/bin/python -m pip install --quiet --no-cache-dir --disable-pip-version-check -e ".[test]"
	touch $@
