# Otdrift build and test entry points
PYTHON ?= python3
JOBS ?= $(shell nproc)

.PHONY: all install library test paths mapping signoff

all: library

install:
	$(PYTHON) -m pip install --quiet -e ".[test]"

library: install
	$(PYTHON) -m otdrift build --jobs $(JOBS)

test: install
	$(PYTHON) -m pytest -q

paths: library
	$(PYTHON) -m otdrift paths

mapping: library
	$(PYTHON) -m otdrift map

signoff: library
	signoff run signoff/otdrift.toml
