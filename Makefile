PYTHON ?= python3
VENV := .venv
RUN := PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m alkmirrorkit
CELLS := $(sort $(wildcard cells/*.yaml))

.PHONY: all venv gds spice views signoff test pytest pending misses clean

all: views

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check '.[test]'
	touch $@

views: venv
	$(RUN) build --views gds,spice $(CELLS)

gds: venv
	$(RUN) build --views gds $(CELLS)

spice: venv
	$(RUN) build --views spice $(CELLS)

signoff: views
	signoff run signoff/si_memory.toml

pytest: venv
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m pytest -q

pending:
	@echo "open rows (signoff/pending):"
	@sed 's/^/  /' signoff/pending

misses:
	@echo "known misses (tests/misses.txt):"
	@grep -v '^#' tests/misses.txt | sed 's/^/  /'

test: pytest views signoff pending misses

clean:
	rm -rf build
