# Gulf: make runs the macro at typical, make test runs every check
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all levels layout macro test pytest signoff pending plots clean model-sweep

all: macro

# Python packages of requirements.txt in a venv of the project's own
$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

levels:
	python3 cells/make_levels.py

layout: $(VENV)/done
	$(PYTHON) layout/column.py build/layout/gulf_column.gds
	python3 cells/make_levels.py --lvs build/layout/gulf_column.spice

# the benches' own lines (each step of a window sample, a heartbeat each minute of a macro or standby
# transient) are printed as they come by gulf/follow.py, beside signoff, which prints a group once all
# its runs are done
FOLLOW = $(PYTHON) -m gulf.follow

macro: levels layout $(VENV)/done
	@$(FOLLOW) build/signoff/gulf.sim.macro & follower=$$!; \
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/gulf.toml macro --corner tt --at vdd=0.8; status=$$?; \
	kill $$follower; exit $$status
	cat build/signoff/gulf.sim.macro/spec/table.md

test: pytest signoff pending

pytest: $(VENV)/done
	$(PYTHON) -m pytest -q tests

signoff: levels layout $(VENV)/done
	set -e; for config in $(CONFIGS); do \
		$(FOLLOW) build/signoff/$$(basename $$config .toml) & follower=$$!; \
		status=0; PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $$config || status=$$?; \
		kill $$follower; test $$status -eq 0; done

# the model bench at every corner and supply, one folder a corner; failed runs are listed, not dropped
SWEEP_CORNERS := tt ss_cold ff_hot sf_cold fs_hot
SWEEP_LABEL ?= the model bench runs of make model-sweep
model-sweep: levels layout $(VENV)/done
	-for corner in $(SWEEP_CORNERS); do PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/gulf.toml model \
		--corner $$corner --at vdd=0.8,1.0 --out build/signoff/model_sweep.$$corner; done
	$(PYTHON) -m gulf.model_sweep build/signoff doc/model_sweep.csv doc/model_sweep.md "$(SWEEP_LABEL)"

# datasheet plots of a sign-off run, RUN=folder LABEL="words naming the run"
RUN ?= build/signoff/gulf
plots: $(VENV)/done
	$(PYTHON) -m gulf.plots $(RUN) doc/model_sweep.csv doc --label "$(LABEL)"

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
