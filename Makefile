# Jontra: make build, then the targets below; every run but contrib goes through signoff
SIGNOFF ?= signoff
CONFIG  := signoff/jontra.toml
PYTHON  ?= python3

include syn/Makefile

.PHONY: build typ corners mc wake logic flow test core model clean contrib

build: ctrl

typ: build
	$(SIGNOFF) sim $(CONFIG) conv --corner tt

corners: build
	$(SIGNOFF) sim $(CONFIG) conv

mc: build
	$(SIGNOFF) sim $(CONFIG) sarsteps --corner tt --samples 20
	$(SIGNOFF) sim $(CONFIG) coarsesteps --corner tt --samples 20
	$(SIGNOFF) sim $(CONFIG) tcomp_timing --corner tt --samples 20

# each device's share of the step sigmas, tt, nominal; outside CI
contrib:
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
