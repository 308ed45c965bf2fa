# knit-regs: `make` builds the library, `make test` runs the whole check.
PY      ?= python3
JOBS    ?= $(shell nproc)
SEEDS   ?= ../shared/seeds
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
INSTALLED := build/.installed

.PHONY: all test references techfiles bench block platform orfs unmet release clean

# build + check every cell, characterize three corners, write the views and the ORFS platform
all: $(INSTALLED)
	$(PY) -m knit_regs.cli build -j $(JOBS)
	$(PY) -m knit_regs.cli characterize -j $(JOBS)
	$(PY) -m knit_regs.cli views
	$(PY) -m knit_regs.cli platform
	$(PY) -m knit_regs.cli datasheets

# the Python package and its dependencies (pyproject.toml), again whenever pyproject.toml changes
$(INSTALLED): pyproject.toml
	$(PY) -m pip install -q -e '.[test]'
	@mkdir -p $(@D) && touch $@

test: $(INSTALLED)
	$(PY) -m pytest -q

# Reference documents are copied, never retyped.
references:
	mkdir -p docs/references
	cp $(SEEDS)/INDEX.md $(SEEDS)/*.txt docs/references/

techfiles: $(INSTALLED)
	$(PY) -m knit_regs.cli techfiles

bench: $(INSTALLED)
	$(PY) -m knit_regs.cli bench -j $(JOBS)

block: $(INSTALLED)
	$(PY) -m knit_regs.cli block

platform: $(INSTALLED)
	$(PY) -m knit_regs.cli platform

# a design of designs/knit130/ through OpenROAD-flow-scripts on the platform, then sign-off
DESIGN ?= knit_lines
orfs: $(INSTALLED) platform
	$(PY) -m knit_regs.cli orfs $(DESIGN)

unmet: $(INSTALLED)
	$(PY) -m knit_regs.cli unmet --measure

# A release (version bump and tag) is cut only while docs/unmet.md lists no figure.
# VERSION=x.y.z make release
release:
	$(PY) -m knit_regs.cli unmet --check-empty
	@test -n "$(VERSION)" || { echo "set VERSION=x.y.z"; exit 1; }
	sed -i 's/^version = ".*"/version = "$(VERSION)"/' pyproject.toml
	git commit -am "Release $(VERSION)" && git tag -a "v$(VERSION)" -m "knit-regs $(VERSION)"

clean:
	rm -rf build
