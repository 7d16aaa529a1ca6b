# Gulf: make runs the macro at typical, make test runs every check
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all levels macro test pytest signoff pending clean

all: macro

levels:
	$(PYTHON) cells/make_levels.py

macro: levels
	signoff sim signoff/gulf.toml macro --corner tt --at vdd=0.8
	cat build/signoff/gulf.sim.macro/spec/table.md

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: levels
	set -e; for config in $(CONFIGS); do signoff run $$config; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
