PYTHON ?= python3
VENV := .venv
RUN := PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m alkmirrorkit
CELLS := $(sort $(wildcard cells/*.yaml))
RINGLESS := $(sort $(shell grep -lE '^kind: (cap|netlist)' $(CELLS)))
SWEEP := $(sort $(wildcard tests/cases/sweep/*.yaml))

# a venv made by another interpreter than $(PYTHON) is rebuilt
INTERPRETER := import sys; print(sys.base_prefix, *sys.version_info[:3])
VENV_STALE := $(shell [ "$$($(VENV)/bin/python -c '$(INTERPRETER)' 2>/dev/null)" = "$$($(PYTHON) -c '$(INTERPRETER)' 2>/dev/null)" ] || echo stale)

.PHONY: FORCE all venv gds spice views floorplan planned signoff cellsweep ringcheck size level level-drive booster booster-drawn memory-drawn stretch bench sweep optimise mc thd sndr crosscheck model model-check datasheet test pytest pending misses clean

all: views floorplan planned

venv: $(VENV)/installed

# venv without --clear keeps the old interpreter's links and site-packages when the version changes
$(VENV)/installed: pyproject.toml $(if $(VENV_STALE),FORCE)
	$(PYTHON) -m venv --clear $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check '.[test]'
	touch $@

views: venv
	$(RUN) build --views gds,spice,sym,lef $(CELLS)
	$(RUN) load

gds: venv
	$(RUN) build --views gds $(CELLS)

spice: venv
	$(RUN) build --views spice $(CELLS)
	$(RUN) load

# the memory cell's floorplan: regions, levers and a plot, build/floorplan/
floorplan: venv
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m alkmirrorkit.blocks.floorplan

# the schematics of si_memory and clock_booster with the floorplan's planned wiring; signoff run -D wiring=planned simulates them
planned: venv
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m alkmirrorkit.blocks.wiring

signoff: views
	signoff run signoff/si_memory.toml

# a MIM capacitor and a channel-routed netlist have no guard ring to check
ringcheck: gds
	$(RUN) ringcheck $(patsubst cells/%.yaml,build/gds/%.gds,$(filter-out $(RINGLESS),$(CELLS)))

# one build per description, so a refused one leaves the rest to be judged
cellsweep: venv
	rm -rf build/sweep
	@refused=""; \
	for description in $(SWEEP); do \
		$(RUN) build --views gds,spice,lef --out build/sweep $$description || refused="$$refused $$description"; \
	done; \
	signoff run signoff/sweep.toml; judged=$$?; \
	$(RUN) ringcheck --descriptions tests/cases/sweep build/sweep/gds/*.gds || judged=1; \
	if [ -n "$$refused" ]; then echo "refused:$$refused"; exit 1; fi; \
	exit $$judged

size: venv views
	$(RUN) size

level: venv
	$(RUN) level

level-drive: venv
	$(RUN) level --drive booster

booster: venv
	$(RUN) booster

# the drawn drive is extracted through the sweep's configuration, which lists its layout
booster-drawn: views
	signoff extract signoff/sweep.toml clock_booster
	$(RUN) booster --drawn build/extracted/clock_booster.spice

# transfer and settle on the drawn memory cell's extracted netlist beside its schematic
CORNERS ?= tt
memory-drawn: views
	signoff extract signoff/sweep.toml si_memory clock_booster
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m alkmirrorkit.characterisation.drawn --corners $(or $(CORNERS),tt) --drive build/extracted/clock_booster.spice

stretch: venv
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m alkmirrorkit.characterisation.stretch --workers 2
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m alkmirrorkit.sizing.noise --workers 2

bench: venv
	$(RUN) bench --runs 8 $(CELLS) $(SWEEP)

sweep: venv
	$(RUN) sweep --workers 4

optimise: venv
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m alkmirrorkit.sizing.optimise --workers 4

# 300 mismatch samples of the transfer bench at tt through signoff sim, and the offset's histogram
mc: views
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m alkmirrorkit.characterisation.mc --workers $(or $(WORKERS),4)

# the full FFT bench at every corner on the schematic, THD and SFDR as figures
thd: views
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m alkmirrorkit.characterisation.thd --workers $(or $(WORKERS),4)

# the short FFT bench with each corner's stored noise at the input, at tt and the two extreme corners
sndr: venv
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m alkmirrorkit.characterisation.sndr --workers $(or $(WORKERS),3)

# the transfer bench at tt through the project's runner and through signoff sim; fails if gain or supply differ
crosscheck: views
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m alkmirrorkit.characterisation.crosscheck

# the memory cell's Verilog-A model: fitted to the drawn cell's extracted netlist at tt, compiled by OpenVAF
model: views
	signoff extract signoff/sweep.toml si_memory
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m alkmirrorkit.characterisation.model

# the committed model card against the drawn cell's extracted netlist at tt, in the transfer and settle benches
model-check: views
	signoff extract signoff/sweep.toml si_memory
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m alkmirrorkit.characterisation.model --check --workers 2

# the memory cell's datasheet from the last `make signoff` (refused if the views changed since), with plots
datasheet: views
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m alkmirrorkit.datasheet --workers $(or $(WORKERS),4)

pytest: venv
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m pytest -q

pending:
	@echo "open rows (signoff/pending):"
	@sed 's/^/  /' signoff/pending

misses:
	@echo "known misses (tests/misses.txt):"
	@grep -v '^#' tests/misses.txt | sed 's/^/  /'

test: pytest views ringcheck signoff cellsweep model-check crosscheck pending misses

clean:
	rm -rf build
