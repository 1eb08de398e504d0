# wittaper

VENV := .venv
PYTHON := $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
RUN := PYTHONPATH=src $(PYTHON)
CONFIGS := signoff/dist_amp.toml signoff/ring_vco.toml
CELLS := designs/gain_cells.toml

.PHONY: amplifier check install views test signoff pending

amplifier: install views

install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

views:
	$(RUN) -m wittaper generate $(CELLS)

test: install views
	$(RUN) -m pytest -q
	$(RUN) -m wittaper headroom $(CELLS)

signoff: views
	@status=0; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config || status=1; \
	  echo "signoff $$config: $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

pending:
	@echo "signoff/pending: $$(grep -cvE '^\s*(#|$$)' signoff/pending) open rows"
	@cat signoff/pending

check: install test signoff pending
