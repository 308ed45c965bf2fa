# knit-regs: `make` builds the library, `make test` runs the whole check.
PY      ?= python3
JOBS    ?= $(shell nproc)
SEEDS   ?= ../shared/seeds
export PDK_ROOT ?= /opt/pdk

.PHONY: all setup test references techfiles bench clean

all:
	$(PY) -m knit_regs.cli build -j $(JOBS)

setup:
	$(PY) -m pip install -e '.[test]'

test:
	$(PY) -m pytest -x -q

# Reference documents are copied, never retyped.
references:
	mkdir -p docs/references
	cp $(SEEDS)/INDEX.md $(SEEDS)/*.txt docs/references/

techfiles:
	$(PY) -m knit_regs.cli techfiles

bench:
	$(PY) -m knit_regs.cli bench -j $(JOBS)

clean:
	rm -rf build
