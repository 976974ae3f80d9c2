# Otdrift build and test entry points
PYTHON ?= python3
JOBS ?= $(shell nproc)

.PHONY: all install library samples test paths mapping signoff

all: library

install:
	$(PYTHON) -m pip install --quiet -e ".[test]"

library: install
	$(PYTHON) -m otdrift build --jobs $(JOBS)

# rebuild every cell and copy the libraries over the committed samples
samples: library
	mkdir -p lib
	cp build/lib/otdrift_fresh_tt_025C_1v80.lib build/lib/otdrift_aged10y_tt_025C_1v80.lib lib/

test: install
	$(PYTHON) -m pytest -q

paths: library
	$(PYTHON) -m otdrift paths --corner tt_025C_1v80
	$(PYTHON) -m otdrift paths --corner aged10y_tt_025C_1v80

mapping: library
	$(PYTHON) -m otdrift map --corner tt_025C_1v80 --corner aged10y_tt_025C_1v80

signoff: library
	signoff run signoff/otdrift.toml
