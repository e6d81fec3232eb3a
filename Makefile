# sickle-front

VENV := .venv/ready
export PATH := $(CURDIR)/.venv/bin:$(PATH)
PYTHON := $(CURDIR)/.venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_BENCHES := sparam noise tran ip3 supply headroom loop servo model logic flow lo mixer mixer_gain mixer_tran front

.PHONY: all typ sizing tables plots views layout model model-curves logic flow trim-netlist rules crossings blockers mixer-check mixer-summary test pytest signoff pending clean

# Main job: the whole front end at the typical corner
all: typ

typ: $(VENV) layout model
	signoff sim signoff/sickle.toml $(MAIN_BENCHES) --corner typ --samples 0

$(VENV): requirements.txt scripts/setup.sh
	bash scripts/setup.sh
	touch $@

sizing: $(VENV)
	$(PYTHON) -m sickle.sizing

tables: $(VENV)
	$(PYTHON) -m sickle.gmid

# Datasheet plots: S11 per code at typical, gain and NF at every corner, on the extracted core
PLOT_RUNS := build/plots
plots: $(VENV) layout model
	signoff sim signoff/sickle.toml sparam --corner typ,slow,cold,fast,hot --samples 0 --out $(PLOT_RUNS)/sparam
	signoff sim signoff/sickle.toml noise --corner typ,slow,cold,fast,hot --samples 0 --out $(PLOT_RUNS)/noise
	$(PYTHON) -m sickle.plots $(PLOT_RUNS)

# Touchstone files of the extracted amplifier per corner and trim code, in build/views/
views: $(VENV) layout model
	$(PYTHON) scripts/views.py

# Drawn core: GDS and its picture under build/ and doc/plots/
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout:
	$(KLAYOUT_ENV) klayout -zz -r layout/lna_core.py

# Verilog-A model of the amplifier
model: build/model/sickle_lna.osdi

build/model/sickle_lna.osdi: model/sickle_lna.va
	mkdir -p build/model
	openvaf $< -o $@

# Compression curve and trim map of the model at every corner, recorded in doc/model_curves.md
model-curves: $(VENV) layout model
	$(PYTHON) scripts/model_curves.py

# Trim register: RTL bench with the model, and the stock OpenROAD flow
logic: $(VENV) model
	signoff sim signoff/sickle.toml logic --corner typ --samples 0

flow: $(VENV)
	signoff sim signoff/sickle.toml flow --corner typ --samples 0

# Trim register's gate-level netlist, committed as ip/lna_trim_reg.sp
trim-netlist: $(VENV)
	$(PYTHON) scripts/synth_trim_reg.py

# Own measurement of two of the kit's rules on the drawn core
rules: layout
	$(PYTHON_EXE) scripts/layout_rules.py build/layout/lna_core.gds

# One-off runs at the corner crossings, recorded in doc/crossings.md
crossings: $(VENV)
	$(PYTHON) scripts/crossings.py

# One-off blocker bursts at fast and cold, recorded in doc/blockers.md
blockers: $(VENV)
	$(PYTHON) scripts/blockers.py

# Mixer transient at three mismatch samples beside the model, recorded in doc/mixer_check.md
mixer-check: $(VENV) model
	$(PYTHON) scripts/mixer_summary.py --check build/mixer-check --doc doc/mixer_check.md

test: pytest rules signoff mixer-summary pending

pytest: $(VENV)
	$(PYTHON) -m pytest -v tests

# Sign-off: only a last line of SIGNOFF PASS is signed off.
# The configurations run side by side, since each leaves cores idle while its longest benches finish;
# each log is printed whole once both have ended, and any failure fails the target.
SIGNOFF_LOGS := build/signoff-logs
signoff: $(VENV) layout model
	@rm -rf $(SIGNOFF_LOGS) && mkdir -p $(SIGNOFF_LOGS)
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config (log $(SIGNOFF_LOGS)/$$name.log)"; \
	  ( signoff run $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1; echo $$? > $(SIGNOFF_LOGS)/$$name.rc ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat $(SIGNOFF_LOGS)/$$name.log; \
	  rc=$$(cat $(SIGNOFF_LOGS)/$$name.rc 2>/dev/null || echo missing); \
	  echo "== exit status $$rc"; \
	  [ "$$rc" = 0 ] || status=1; \
	done; exit $$status

# Equation 3.50 over the mixer's samples and its noise estimate, from the sign-off run
mixer-summary: $(VENV)
	$(PYTHON) scripts/mixer_summary.py build/signoff/sickle

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
