# =============================================================================
# Makefile  NONDA set-up, bring-up and sign-off
# =============================================================================

PYTHON_BASE ?= python3
VENV        := .venv
PYTHON      := $(VENV)/bin/python
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: typical test corners model datasheet venv layout picture clean

# -----------------------------------------------------------------------------
# Python environment
# -----------------------------------------------------------------------------

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------

# Magic carries on after an error in a script, so the cell that the script
# writes last is removed first and must be there at the end.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	mkdir -p build
	rm -f build/gilbert.mag
	$(MAGIC) layout/gilbert.tcl < /dev/null > build/layout.log 2>&1 || { cat build/layout.log; exit 1; }
	@test -f build/gilbert.mag || { cat build/layout.log; echo "layout/gilbert.tcl wrote no build/gilbert.mag" >&2; exit 1; }
	@grep "^gilbert:" build/layout.log

picture: layout
	signoff extract signoff/gilbert.toml gilbert
	klayout -zz -r layout/picture.py -rd gds=build/extracted/gilbert.gds -rd png=doc/gilbert_layout.png

# -----------------------------------------------------------------------------
# Bring-up at typical
# -----------------------------------------------------------------------------

typical: venv layout
	$(PYTHON) -m pytest -q tests
	signoff sim signoff/nonda.toml function --corner tt

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test: venv layout
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit $$?; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

# -----------------------------------------------------------------------------
# Corner grid record
# -----------------------------------------------------------------------------

# A subset for trying the machinery, for example
#   make corners CORNERS_BENCHES="band trim" CORNERS_AT=tt,ss_1v7_105_rchigh CORNERS_SAMPLES=3
CORNERS_CONFIG  := corners/grid.toml
CORNERS_BUILD   := build/corners
CORNERS_JOBS    ?= 3
CORNERS_BENCHES ?=
CORNERS_AT      ?=
CORNERS_SAMPLES ?=

GRID_BENCHES    = $(shell $(PYTHON) -c 'import tomllib; print(*(bench["name"] for bench in tomllib.load(open("$(CORNERS_CONFIG)", "rb"))["bench"]))')
CORNERS_SIM     = signoff sim $(CORNERS_CONFIG) $(or $(CORNERS_BENCHES),$(GRID_BENCHES)) \
                  -j $(CORNERS_JOBS) --out $(CORNERS_BUILD)/grid \
                  $(if $(CORNERS_AT),--corner $(CORNERS_AT)) \
                  $(if $(CORNERS_SAMPLES),--samples $(CORNERS_SAMPLES))
CORNERS_SUBSET  = $(if $(CORNERS_BENCHES)$(CORNERS_AT)$(CORNERS_SAMPLES),--subset)

# signoff sim exits 1 when a row misses or a run fails, and the record lists
# both, so the record is written first and that status is returned after it.
corners: venv layout
	$(PYTHON) -m pytest -q tests
	rm -rf $(CORNERS_BUILD)
	mkdir -p $(CORNERS_BUILD)
	@{ echo "command = $(strip $(CORNERS_SIM))"; \
	   echo "commit = $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes')"; \
	   echo "started = $$(date -u '+%Y-%m-%d %H:%M UTC')"; } > $(CORNERS_BUILD)/run.info
	@{ $(CORNERS_SIM); echo $$? > $(CORNERS_BUILD)/status; } 2>&1 | tee $(CORNERS_BUILD)/signoff.log
	@status=$$(cat $(CORNERS_BUILD)/status); \
	if [ "$$status" -gt 1 ]; then echo "signoff sim stopped with status $$status" >&2; exit $$status; fi; \
	$(PYTHON) corners/report.py $(CORNERS_SUBSET) || exit $$?; \
	exit $$status

# -----------------------------------------------------------------------------
# Model records
# -----------------------------------------------------------------------------

# The model bench runs at every locked corner for the parameters and at 20
# seeds at typical for the mismatch sigmas; the long records then run on the
# model alone.
MODEL_BUILD := build/model
MODEL_JOBS  ?= 4

model: venv layout
	$(PYTHON) -m pytest -q tests
	rm -rf $(MODEL_BUILD)
	mkdir -p $(MODEL_BUILD)
	@{ echo "commit = $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes')"; \
	   echo "started = $$(date -u '+%Y-%m-%d %H:%M UTC')"; } > $(MODEL_BUILD)/run.info
	signoff sim signoff/nonda.toml model -j $(MODEL_JOBS) --samples 0 --out $(MODEL_BUILD)/nominal
	signoff sim signoff/nonda.toml model -j $(MODEL_JOBS) --corner tt --samples 20 --out $(MODEL_BUILD)/seeds
	$(PYTHON) model/records.py $(MODEL_BUILD) --jobs $(MODEL_JOBS)
	$(PYTHON) model/report.py $(MODEL_BUILD)

# -----------------------------------------------------------------------------
# Datasheet
# -----------------------------------------------------------------------------

# The runs are read from build/ unless options name other folders, for example
#   make datasheet DATASHEET_ARGS="--corners other/build/corners --model other/build/model"
DATASHEET_ARGS ?=

datasheet: venv
	$(PYTHON) doc/datasheet.py build $(DATASHEET_ARGS)

clean:
	rm -rf build
