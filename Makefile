# gisel library build

SHELL := /bin/bash

PYTHON ?= python3.11
VENV := .venv
GISEL := $(VENV)/bin/gisel
CONFIG := signoff/gisel.toml
SIGNOFF_LOG := build/signoff.log
CORNERS := ff_000C_3v30 tt_027C_3v00 ss_085C_2v70
TYPICAL_LIB := build/lib/gisel__tt_027C_3v00.lib
SOURCES := $(shell find gisel -name '*.py') pyproject.toml
STAMPS := build/stamps

.PHONY: all build extract lib views datasheets signoff crosscheck unit test clean

all: lib

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

# draw every cell and write its layout, LEF and schematic
build: $(STAMPS)/build
$(STAMPS)/build: $(VENV)/installed $(SOURCES)
	$(GISEL) build --out build
	mkdir -p $(STAMPS) && touch $@

# netlists with parasitics, the ones that are characterised
extract: $(STAMPS)/extract
$(STAMPS)/extract: $(STAMPS)/build
	signoff extract $(CONFIG)
	touch $@

# Liberty at every corner of the specification, then Verilog with delays from the typical one
lib: $(STAMPS)/lib
$(STAMPS)/lib: $(STAMPS)/extract
	$(GISEL) characterise $(addprefix --corner ,$(CORNERS)) --out build/lib --work build/characterise \
	    --models build/models
	$(GISEL) verilog --liberty $(TYPICAL_LIB) --out build/verilog
	touch $@

# rewrite the committed views from the build
views: lib
	$(GISEL) build --out . --no-gds
	mkdir -p lib verilog
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

datasheets: lib
	$(GISEL) datasheet --out build/datasheets

# whole sign-off, failing exactly when signoff run fails; only SIGNOFF PASS is signed off
signoff: lib
	mkdir -p build
	set -o pipefail; signoff run $(CONFIG) 2>&1 | tee $(SIGNOFF_LOG)

# the figures of the last sign-off run against second estimates
crosscheck: $(VENV)/installed
	$(VENV)/bin/python -m pytest -q --signoff-figures

unit: $(VENV)/installed
	$(VENV)/bin/python -m pytest -q

# unit tests, then the whole chain, the sign-off run and the check of its figures, each timed
test:
	@for target in unit build extract lib datasheets signoff crosscheck; do \
	    start=$$SECONDS; \
	    $(MAKE) --no-print-directory $$target || exit 1; \
	    echo "make $$target took $$((SECONDS - start)) s"; \
	done

clean:
	rm -rf build
