# Otdrift build and test entry points
PYTHON ?= python3
JOBS ?= $(shell nproc)

.PHONY: all install library test signoff

all: library

install:
	$(PYTHON) -m pip install --quiet -e ".[test]"

library: install
	$(PYTHON) -m otdrift build --jobs $(JOBS)

test: install
	$(PYTHON) -m pytest -q

signoff: library
	signoff run signoff/otdrift.toml
