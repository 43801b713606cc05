PYTHON ?= python3
CONFIGS := primitives

.PHONY: all layouts check test layout-check signoff pending studies clean

all: layouts

layouts:
	$(PYTHON) -m rove_sense.build --gds build/gds --spice build/spice

check: layouts test layout-check signoff pending

test:
	$(PYTHON) -m pytest -q tests/cases

layout-check: layouts
	$(PYTHON) -m rove_sense.layout_check build/gds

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
studies:
	$(PYTHON) -m rove_sense.studies
