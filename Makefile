PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: typical test deps pytest signoff cases

# The whole oscillator at typical: frequency, tank and buffer amplitude, supply current
typical: deps
	$(SIGNOFF) sim signoff/vco.toml osc --corner tt --samples 0

test: deps pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run signoff/vco.toml

# Python packages that the measurement code imports; ngspice and signoff come with the machine
deps:
	@$(PYTHON) -c "import numpy, scipy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy scipy pytest

cases:
	$(PYTHON) tests/cases/make_cases.py
