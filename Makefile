# wittaper

VENV := .venv
VENV_PYTHON := $(VENV)/bin/python
CONFIGS := signoff/dist_amp.toml signoff/ring_vco.toml signoff/edge_cases.toml
CELLS := designs/gain_cells.toml
SPIRALS := designs/spirals.toml
AMPLIFIER := designs/dist_amp.toml
OSCILLATOR := designs/ring_vco.toml
EDGE_CELLS := tests/cases/edge/edge_gain_cells.toml
EDGE_AMPLIFIERS := tests/cases/edge/edge_one.toml tests/cases/edge/edge_many.toml tests/cases/edge/edge_large.toml \
                   tests/cases/edge/edge_parts.toml

# Views build with plain python3 where there is no venv, as in signoff's fault copies
ANY_PYTHON = $$(test -x $(VENV_PYTHON) && echo $(VENV_PYTHON) || echo python3)

.PHONY: amplifier check install size views pex edge test signoff pending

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

# Each edge amplifier writes a bias_cell of its own, so each is generated alone, into build/edge
edge:
	PYTHONPATH=src $(ANY_PYTHON) -m wittaper generate $(EDGE_CELLS) --out build/edge
	@for design in $(EDGE_AMPLIFIERS); do \
	  echo "PYTHONPATH=src $(ANY_PYTHON) -m wittaper generate $$design --out build/edge"; \
	  PYTHONPATH=src $(ANY_PYTHON) -m wittaper generate $$design --out build/edge || exit 1; \
	done
	PYTHONPATH=src $(ANY_PYTHON) -m wittaper pex $(EDGE_AMPLIFIERS) --out build/edge
	PYTHONPATH=src $(ANY_PYTHON) -m wittaper continuity $(patsubst tests/cases/edge/%.toml,build/edge/gds/%.gds,$(EDGE_AMPLIFIERS))
	PYTHONPATH=src $(ANY_PYTHON) -m wittaper widespace build/edge/gds/*.gds

test: install views pex
	PYTHONPATH=src $(VENV_PYTHON) -m pytest -v -s -r xX
	PYTHONPATH=src $(VENV_PYTHON) -m wittaper headroom $(CELLS)
	PYTHONPATH=src $(VENV_PYTHON) -m wittaper continuity build/gds/spiral_*.gds build/gds/dist_amp.gds
	PYTHONPATH=src $(VENV_PYTHON) -m wittaper widespace build/gds/*.gds

# signoff runs each bench's post script as python3, which must be the venv's to import scikit-rf
signoff: views pex edge
	@status=0; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $$config || status=1; \
	  echo "signoff $$config: $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

pending:
	@echo "signoff/pending: $$(grep -cvE '^\s*(#|$$)' signoff/pending) open rows"
	@cat signoff/pending

check: install test signoff pending
