# Jontra: make build, then the targets below; every run but contrib goes through signoff
SIGNOFF ?= signoff
CONFIG  := signoff/jontra.toml
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
SYSTEM_PYTHON := $(shell command -v python3)

# the command benches run python3 from PATH, so every target finds the venv first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

include syn/Makefile

# numpy, scipy and pytest in a venv of the project's own
$(VENV)/installed: pyproject.toml
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

.PHONY: build typ corners mc wake logic flow test core model clean contrib

build: $(VENV)/installed ctrl

# the cell-level netlist is written by the venv's python
build/syn/jontra_ctrl.spice: $(VENV)/installed

typ: build
	$(SIGNOFF) sim $(CONFIG) conv --corner tt

corners: build
	$(SIGNOFF) sim $(CONFIG) conv

mc: build
	$(SIGNOFF) sim $(CONFIG) sarsteps --corner tt --samples 20
	$(SIGNOFF) sim $(CONFIG) coarsesteps --corner tt --samples 20
	$(SIGNOFF) sim $(CONFIG) tcomp_timing --corner tt --samples 20

# each device's share of the step sigmas, tt, nominal; outside CI
contrib: $(VENV)/installed
	$(PYTHON) benches/contrib.py --detail

wake: build
	$(SIGNOFF) sim $(CONFIG) wake

logic:
	$(SIGNOFF) sim $(CONFIG) logic

flow:
	$(SIGNOFF) sim $(CONFIG) flow

test: build
	$(PYTHON) -m pytest -q
	$(MAKE) --no-print-directory ctrl-logic

core model:
	@echo "make $@: not built yet; it stands in signoff/pending" >&2; exit 1

clean:
	rm -rf build
