# wittaper

VENV := .venv
VENV_PYTHON := $(VENV)/bin/python
CONFIGS := signoff/dist_amp.toml signoff/ring_vco.toml
CELLS := designs/gain_cells.toml
SPIRALS := designs/spirals.toml
AMPLIFIER := designs/dist_amp.toml
OSCILLATOR := designs/ring_vco.toml

# Views build with plain python3 where there is no venv, as in signoff's fault copies
ANY_PYTHON = $$(test -x $(VENV_PYTHON) && echo $(VENV_PYTHON) || echo python3)

.PHONY: amplifier check install size views pex test signoff pending

amplifier: install size views pex

install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv --system-site-packages $(VENV)
	$(VENV_PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

size: install
	PYTHONPATH=src $(VENV_PYTHON) -m wittaper size designs/spec.toml

views:
	PYTHONPATH=src $(ANY_PYTHON) -m wittaper generate $(CELLS) $(SPIRALS) $(AMPLIFIER)
	PYTHONPATH=src $(ANY_PYTHON) -m wittaper.oscillator generate $(OSCILLATOR)

pex: views
	PYTHONPATH=src $(ANY_PYTHON) -m wittaper pex $(SPIRALS) $(AMPLIFIER)

test: install views pex
	PYTHONPATH=src $(VENV_PYTHON) -m pytest -v -s -r xX
	PYTHONPATH=src $(VENV_PYTHON) -m wittaper headroom $(CELLS)
	PYTHONPATH=src $(VENV_PYTHON) -m wittaper continuity build/gds/spiral_*.gds build/gds/dist_amp.gds

# signoff runs each bench's post script as python3, which must be the venv's to import scikit-rf
signoff: views pex
	@status=0; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $$config || status=1; \
	  echo "signoff $$config: $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

pending:
	@echo "signoff/pending: $$(grep -cvE '^\s*(#|$$)' signoff/pending) open rows"
	@cat signoff/pending

check: install test signoff pending
