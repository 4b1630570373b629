# jabtile: `make` installs and draws every layout and netlist, `make test` runs pytest and signoff.
SHELL := /bin/bash
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS := pr9t pr9t_wide pr9t2 rowdrv sense_amp column8 column8_pair replica decoder array8x8
LAYOUTS := build/devices.gds $(CELLS:%=build/%.gds)
NETLISTS := $(CELLS:%=build/netlists/%.spice)
SOURCES := $(wildcard jabtile/*.py jabtile/cells/*.py) jabtile/sizes.toml

# one line per stage with its wall-clock seconds
stage = start=$$(date +%s); $(2); status=$$?; echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all install layouts netlists extracted test pytest signoff clean

all: install layouts netlists extracted

install: build/installed
build/installed: pyproject.toml
	@mkdir -p build
	@$(call stage,install,$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]')
	@touch $@

layouts: $(LAYOUTS)
netlists: $(NETLISTS)

# Layouts and netlists do not depend on the install, so that a fault's rebuild in a copy of the
# tree never repoints the installed package at that copy.
build/devices.gds: $(SOURCES) jabtile/klayout_pcells.py
	$(PYTHON) -m jabtile.devices

build/pr9t.gds build/pr9t_wide.gds: build/%.gds: build/devices.gds $(SOURCES)
	$(PYTHON) -m jabtile.cells.pr9t $*

build/pr9t2.gds: build/devices.gds $(SOURCES)
	$(PYTHON) -m jabtile.cells.pr9t2

build/rowdrv.gds: build/devices.gds $(SOURCES)
	$(PYTHON) -m jabtile.cells.rowdrv

build/sense_amp.gds: build/devices.gds $(SOURCES)
	$(PYTHON) -m jabtile.cells.sense_amp

build/column8.gds: build/devices.gds $(SOURCES)
	$(PYTHON) -m jabtile.cells.column8

build/column8_pair.gds: build/devices.gds $(SOURCES)
	$(PYTHON) -m jabtile.cells.column8 pair

build/replica.gds: build/devices.gds $(SOURCES)
	$(PYTHON) -m jabtile.cells.replica

build/decoder.gds: build/devices.gds $(SOURCES)
	$(PYTHON) -m jabtile.cells.decoder

build/array8x8.gds: build/devices.gds $(SOURCES)
	$(PYTHON) -m jabtile.tiler

# one run renders every schematic; pr9t_wide shares the pr9t template
$(NETLISTS) &: $(wildcard jabtile/templates/*.spice.j2) $(SOURCES)
	$(PYTHON) -m jabtile.netlists

# Magic's extraction through signoff, for the benches that run outside it
extracted: $(CELLS:%=build/extracted/%.spice)
build/extracted/%.spice: build/%.gds build/netlists/%.spice signoff/array8x8.toml
	signoff extract signoff/array8x8.toml $*

test: all
	@$(MAKE) --no-print-directory pytest signoff

pytest:
	@$(call stage,pytest,$(PYTHON) -m pytest -q)

# The verdict is repeated after the stage time so that signoff's own line stays the last one.
signoff:
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending
	@start=$$(date +%s); signoff run signoff/array8x8.toml | tee build/signoff.out; status=$${PIPESTATUS[0]}; \
	 echo "stage signoff: $$(( $$(date +%s) - start )) s"; tail -n 1 build/signoff.out; exit $$status

clean:
	rm -rf build
