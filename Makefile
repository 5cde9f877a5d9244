# ------------------------------------------------------------------------------
# Makefile: build, sign off and test maple_ring
# ------------------------------------------------------------------------------
PYTHON   ?= python3
KLAYOUT  ?= klayout
DESIGN   ?= design/maple_ring.yaml
CONFIG   ?= signoff/maple_ring.toml
JOBS     ?= 2
WIRING   ?= estimate
CORNER   ?= ss_1v08
SAMPLES  ?= 40
MISMATCH ?= all
SEED     ?= 1

export PDK_ROOT     ?= /opt/pdk
export PDK          ?= ihp-sg13g2
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

DRAWN    := maple_delay maple_bias maple_interp maple_cntbuf maple_ring
CELLS    := $(DRAWN)
LAYOUTS  := $(DRAWN:%=build/gds/%.gds)
SOURCES  := $(wildcard src/maple/*.py) $(wildcard src/maple/layout/*.py)

MAPLE    := PYTHONPATH=src $(PYTHON) -m maple.cli

.PHONY: ring install netlists layout signoff extract check-guard extracted-tune extracted-supply op probe test clean

# main job: the last line is signoff's verdict
ring: install netlists layout extract signoff

install:
	$(PYTHON) -m pip install --quiet -e '.[test]'

# ------------------------------------------------------------------------------
# views from the design file
# ------------------------------------------------------------------------------
BENCHES  := benches/tune.sp benches/probe.sp benches/supply.sp benches/density.sp

netlists: $(CELLS:%=cells/%.spice) $(BENCHES)

# The chosen design file's name and content. The stamp is rewritten only when either differs from
# the last run's, so that the views follow DESIGN=other.yaml even when that file is older.
build/design.stamp: FORCE
	@mkdir -p build && { echo '$(DESIGN)'; cat '$(DESIGN)'; } > $@.new && \
	    if cmp -s $@.new $@; then rm -f $@.new; else mv -f $@.new $@; fi
FORCE:

$(CELLS:%=cells/%.spice) $(BENCHES) &: build/design.stamp $(SOURCES)
	$(MAPLE) render --design $(DESIGN) --cells cells --benches benches

layout: $(LAYOUTS)

# The kit's PCell library preprocesses its modules into fixed file names in the temporary folder
# and deletes them, so two KLayout runs at once (make -j, signoff's fault builds) break each
# other. Each run gets a temporary folder of its own.
build/gds/%.gds: build/design.stamp $(SOURCES)
	@scratch=$$(mktemp -d) && echo "klayout -zz -r src/maple/layout/draw.py -rd cell=$* -rd design=$(DESIGN) -rd out=$@" && \
	    TMPDIR=$$scratch $(KLAYOUT) -zz -r src/maple/layout/draw.py -rd cell=$* -rd design=$(DESIGN) -rd out=$@; \
	    status=$$?; rm -rf $$scratch; exit $$status

# ------------------------------------------------------------------------------
# sign-off and tests
# ------------------------------------------------------------------------------
signoff: netlists layout
	signoff run $(CONFIG)

extract: netlists layout
	signoff extract $(CONFIG) $(DRAWN)

# ptap guard ring round each interpolator string, in the cell and in the ring
check-guard: build/gds/maple_interp.gds build/gds/maple_ring.gds
	PYTHONPATH=src $(PYTHON) -m maple.checks.guard_ring --design $(DESIGN) --cell maple_interp build/gds/maple_interp.gds
	PYTHONPATH=src $(PYTHON) -m maple.checks.guard_ring --design $(DESIGN) --cell maple_ring build/gds/maple_ring.gds

# ------------------------------------------------------------------------------
# studies on the extracted cells, outside CI
# ------------------------------------------------------------------------------
# The wiring estimate is on by default on the extracted cells (WIRING=estimate, as maple's own
# default with --extracted) and never on the schematic; WIRING=none leaves it out.
EXTRACTED = $(if $(filter extracted,$(NETLIST)),--extracted build/extracted --wiring $(WIRING))
NETNAME   = $(if $(filter extracted,$(NETLIST)),extracted-$(WIRING),schematic)

# tune testbench at the 7 corners on the extracted cells
extracted-tune: extract
	$(MAPLE) tune --extracted build/extracted --wiring $(WIRING) --jobs $(JOBS) --out build/tune/extracted-$(WIRING)

# supply current at the 1.98 ns point at the 7 corners, with the counter-clock buffer's share
extracted-supply: extract
	$(MAPLE) supply --extracted build/extracted --wiring $(WIRING) --jobs $(JOBS) --out build/supply/extracted-$(WIRING)

# operating point by secant search: make op [CORNERS=tt,ss_1v08] [NETLIST=extracted]
CORNERS  ?= all
op: netlists $(if $(filter extracted,$(NETLIST)),extract)
	$(MAPLE) op --corners $(CORNERS) --jobs $(JOBS) $(EXTRACTED) --out build/op/$(NETNAME)

# mismatch probe: make probe [NETLIST=extracted] [VCTRL=0.6672] [SEED=1] [MISMATCH=inverter] [CORNER=ss_1v08]
# Without VCTRL the probe first finds the operating point of the chosen netlist at CORNER.
probe: netlists $(if $(filter extracted,$(NETLIST)),extract)
	$(MAPLE) probe --corner $(CORNER) $(if $(VCTRL),--vctrl $(VCTRL)) --seed $(SEED) --samples $(SAMPLES) \
	    --mismatch $(MISMATCH) --jobs $(JOBS) $(EXTRACTED) --out build/probe/$(CORNER)-$(NETNAME)-$(MISMATCH)

# pytest runs beside signoff run, so that its one core is not idle while signoff's DRC and
# testbenches take both; its log is printed after signoff's verdict
test: netlists layout check-guard extract
	@rm -f build/pytest.log build/pytest.status; \
	    { $(PYTHON) -m pytest -q > build/pytest.log 2>&1; echo $$? > build/pytest.status; } & \
	    signoff run $(CONFIG); verdict=$$?; wait; \
	    echo "---- pytest"; cat build/pytest.log; \
	    echo "signoff/pending:"; cat signoff/pending; \
	    test "$$(cat build/pytest.status 2>/dev/null)" = 0 && test $$verdict = 0

clean:
	rm -rf build
