# =============================================================================
# Makefile  NONDA set-up, bring-up and sign-off
# =============================================================================

PYTHON_BASE ?= python3
VENV        := .venv
PYTHON      := $(VENV)/bin/python
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: typical test venv clean

# -----------------------------------------------------------------------------
# Python environment
# -----------------------------------------------------------------------------

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# -----------------------------------------------------------------------------
# Bring-up at typical
# -----------------------------------------------------------------------------

typical: venv
	$(PYTHON) -m pytest -q tests
	signoff sim signoff/nonda.toml function --corner tt

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test: venv
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit $$?; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
