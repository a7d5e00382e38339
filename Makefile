# Toubal build and checks

PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/toubal.toml

.PHONY: all venv gmid sim twotone test pytest signoff pending crossings clean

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

# Main job: conversion gain at tt
sim: venv
	signoff sim $(CONFIG) conv --corner tt

# Two-tone record, not part of CI
twotone: venv
	$(PY) -m toubal.twotone

pytest: venv
	$(PY) -m pytest tests -v

signoff: venv
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Crossing runs, outside CI
crossings: venv
	$(PY) -m toubal.crossings --out build/crossings --doc doc/crossings.rst

test: venv gmid pytest pending signoff

clean:
	rm -rf build $(VENV)
