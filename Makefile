# ------------------------------------------------------------------------------
# Makefile: build, sign off and test maple_ring
# ------------------------------------------------------------------------------
PYTHON   ?= python3
KLAYOUT  ?= klayout
DESIGN   ?= design/maple_ring.yaml
CONFIG   ?= signoff/maple_ring.toml

export PDK_ROOT     ?= /opt/pdk
export PDK          ?= ihp-sg13g2
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

DRAWN    := maple_delay maple_bias maple_interp
CELLS    := $(DRAWN) maple_ring
LAYOUTS  := $(DRAWN:%=build/gds/%.gds)
SOURCES  := $(wildcard src/maple/*.py) $(wildcard src/maple/layout/*.py)

.PHONY: ring install netlists layout signoff extract test clean

# main job: the last line is signoff's verdict
ring: install netlists layout signoff

install:
	$(PYTHON) -m pip install --quiet -e '.[test]'

# ------------------------------------------------------------------------------
# views from the design file
# ------------------------------------------------------------------------------
netlists: $(CELLS:%=cells/%.spice) benches/tune.sp

$(CELLS:%=cells/%.spice) benches/tune.sp &: $(DESIGN) $(SOURCES)
	PYTHONPATH=src $(PYTHON) -m maple.cli render --design $(DESIGN) --cells cells --benches benches

layout: $(LAYOUTS)

build/gds/%.gds: $(DESIGN) $(SOURCES)
	$(KLAYOUT) -zz -r src/maple/layout/draw.py -rd cell=$* -rd design=$(DESIGN) -rd out=$@

# ------------------------------------------------------------------------------
# sign-off and tests
# ------------------------------------------------------------------------------
signoff: netlists layout
	signoff run $(CONFIG)

extract: netlists layout
	signoff extract $(CONFIG) $(DRAWN)

test: netlists layout
	$(PYTHON) -m pytest -q
	signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
