# Toubal build and checks

PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
PYTHON_EXE ?= python3
CONFIG := signoff/toubal.toml
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

# One simulation a core
# With eight at once the model bench took 462 s of CPU at tt against 363 s beside a few others, so
# the CPU time that CI prints runs higher than at four, but the receiver IP's benches need the cores.
SIGNOFF_CORES ?= $(shell nproc)

.PHONY: all venv gmid layout model modelcheck sim twotone modes iip2 plots datasheet test pytest signoff pending crossings clean

all: test

# Python environment
$(VENV)/done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

venv: $(VENV)/done

# gm/ID tables
gmid: venv
	$(PY) toubal/gmid.py --out build/gmid

# Drawn cells' GDS and their pictures
layout: venv
	PYTHON_EXE=$(PYTHON_EXE) $(PY) layout/mixer_core.py --gds build/gds/mixer_core.gds --png doc/mixer_core_layout.png
	PYTHON_EXE=$(PYTHON_EXE) $(PY) layout/lna_core.py --gds build/gds/lna_core.gds --png doc/lna_core_layout.png

# Verilog-A model
model:
	@command -v openvaf >/dev/null || { echo "make model: openvaf is not on PATH" >&2; exit 1; }
	mkdir -p build/model
	openvaf model/toubal_fe.va -o build/model/toubal_fe.osdi

# Model decks against their formulas, not part of CI
modelcheck: venv model
	$(PY) -m toubal.modelcheck --out build/modelcheck

# Main job: conversion gain at tt
sim: venv
	signoff sim $(CONFIG) conv --corner tt

# Two-tone record, not part of CI
twotone: venv
	$(PY) -m toubal.twotone

# IF gain through the range changes at tt and ss_cold, not part of CI
modes: venv
	$(PY) -m toubal.modes run

# Second-order intercept over 10 mismatch samples at tt, not part of CI
iip2: venv
	$(PY) -m toubal.iip2 run

# Datasheet plots at tt, not part of CI
plots: venv model
	$(PY) -m toubal.plots

# Datasheet rows over the four corners, not part of CI
datasheet: venv model
	$(PY) -m toubal.datasheet

pytest: venv
	$(PY) -m pytest tests -v

# Run every configuration, and fail at the end if any failed
signoff: venv layout
	@status=0; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  echo "signoff run -j $(SIGNOFF_CORES) $$config"; signoff run -j $(SIGNOFF_CORES) $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Crossing runs, outside CI
crossings: venv
	$(PY) -m toubal.crossings --out build/crossings --doc doc/crossings.rst

test: venv gmid layout model pytest pending signoff

clean:
	rm -rf build $(VENV)
