# =============================================================================
# Makefile  NONDA set-up, bring-up and sign-off
# =============================================================================

PYTHON_BASE ?= python3
VENV        := .venv
PYTHON      := $(VENV)/bin/python
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: typical test venv layout picture clean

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

typical: venv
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

clean:
	rm -rf build
