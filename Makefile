# knit-regs: `make` builds the library, `make test` runs the whole check.
PY      ?= python3
JOBS    ?= $(shell nproc)
SEEDS   ?= ../shared/seeds
export PDK_ROOT ?= /opt/pdk

.PHONY: all setup test references techfiles bench block platform orfs clean

# build + check every cell, characterize three corners, write the views and the ORFS platform
all:
	$(PY) -m knit_regs.cli build -j $(JOBS)
	$(PY) -m knit_regs.cli characterize -j $(JOBS)
	$(PY) -m knit_regs.cli views
	$(PY) -m knit_regs.cli platform
	$(PY) -m knit_regs.cli datasheets

setup:
	$(PY) -m pip install -e '.[test]'

test:
	$(PY) -m pytest -q

# Reference documents are copied, never retyped.
references:
	mkdir -p docs/references
	cp $(SEEDS)/INDEX.md $(SEEDS)/*.txt docs/references/

techfiles:
	$(PY) -m knit_regs.cli techfiles

bench:
	$(PY) -m knit_regs.cli bench -j $(JOBS)

block:
	$(PY) -m knit_regs.cli block

platform:
	$(PY) -m knit_regs.cli platform

# a design of designs/knit130/ through OpenROAD-flow-scripts on the platform, then sign-off
DESIGN ?= knit_lines
orfs: platform
	$(PY) -m knit_regs.cli orfs $(DESIGN)

clean:
	rm -rf build
