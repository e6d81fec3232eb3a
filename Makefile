# sickle-front

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
MAIN_BENCHES := sparam noise tran supply loop ip3

.PHONY: all typ sizing tables test pytest signoff pending crossings clean

# Main job: the whole amplifier at the typical corner
all: typ

typ:
	@for bench in $(MAIN_BENCHES); do \
	  signoff sim signoff/sickle.toml $$bench --corner typ --samples 0 || exit 1; \
	done

sizing:
	$(PYTHON) -m sickle.sizing

tables:
	$(PYTHON) -m sickle.gmid

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -v tests

# Sign-off: the verdict is the last line of each run
signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
