# sickle-front

VENV := .venv/ready
export PATH := $(CURDIR)/.venv/bin:$(PATH)
PYTHON := $(CURDIR)/.venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_BENCHES := sparam noise tran ip3 supply loop servo

.PHONY: all typ sizing tables plots layout rules crossings test pytest signoff pending clean

# Main job: the whole amplifier at the typical corner
all: typ

typ: $(VENV) layout
	signoff sim signoff/sickle.toml $(MAIN_BENCHES) --corner typ --samples 0

$(VENV): requirements.txt scripts/setup.sh
	bash scripts/setup.sh
	touch $@

sizing: $(VENV)
	$(PYTHON) -m sickle.sizing

tables: $(VENV)
	$(PYTHON) -m sickle.gmid

plots: $(VENV) layout
	signoff sim signoff/sickle.toml sparam --corner typ --samples 0
	signoff sim signoff/sickle.toml noise --corner typ --samples 0
	$(PYTHON) -m sickle.plots

# Drawn core: GDS and its picture under build/ and doc/plots/
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout:
	$(KLAYOUT_ENV) klayout -zz -r layout/lna_core.py

# Own measurement of two of the kit's rules on the drawn core
rules: layout
	$(PYTHON_EXE) scripts/layout_rules.py build/layout/lna_core.gds

# One-off runs at the corner crossings, recorded in doc/crossings.md
crossings: $(VENV)
	$(PYTHON) scripts/crossings.py

test: pytest rules signoff pending

pytest: $(VENV)
	$(PYTHON) -m pytest -v tests

# Sign-off: only a last line of SIGNOFF PASS is signed off
signoff: $(VENV) layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
