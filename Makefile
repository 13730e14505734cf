# ============================================================================
# Makefile    dubtile layouts, views, tests and sign-off
# ============================================================================

SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON  ?= python3
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG  := signoff/dubtile.toml
LEAVES  := dt_mcml dt_pair dt_mirror_unit dt_restore dt_edge dt_edge_bar dt_cap dt_guard dt_pair_ring
STRIPS  := dt_pair dt_mirror_unit dt_restore dt_edge dt_edge_bar dt_cap dt_guard
PYTHON_EXE ?= /opt/eda/bin/python3

# Tiled sizes, and the cells that hold guard rings with their ring counts
MIRRORS := $(shell seq 1 16)
LINES   := $(shell seq 1 16)
COMBINERS := $(shell seq 1 16)
RINGS   := dt_pair_ring:1 $(MIRRORS:%=dt_mirror_%:1) $(join $(COMBINERS:%=dt_combiner_%:),$(COMBINERS)) dt_taps_7:14
JOBS    ?= 3

.PHONY: all layout strips ringcells mirrors lines combiners blocks ringcheck test pytest signoff pending gmid sizing taps restore combiner opamp reference budget clean

all: layout strips ringcells mirrors lines combiners blocks ringcheck

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

layout: $(LEAVES:%=mag/%.mag)

mag/%.mag: layout/%.tcl layout/lib.tcl
	cd mag && $(MAGIC) ../$< < /dev/null

# Abutment strips, read by sign-off from build/strips
strips: $(STRIPS:%=build/strips/%_strip.mag)

build/strips/%_strip.mag: layout/%_strip.tcl mag/%.mag layout/lib.tcl
	$(MAGIC) $< < /dev/null

build/strips/dt_edge_bar_strip.mag: layout/dt_edge_strip.tcl

build/strips/dt_guard_strip.mag: layout/ring.tcl
build/strips/dt_guard_corner_strip.mag: build/strips/dt_guard_strip.mag ;
strips: build/strips/dt_guard_corner_strip.mag

mag/dt_pair_ring.mag: layout/ring.tcl mag/dt_pair.mag mag/dt_guard.mag

# The restorer strip script runs from mag/
build/strips/dt_restore_strip.mag: layout/dt_restore_strip.tcl mag/dt_restore.mag layout/lib.tcl
	cd mag && $(MAGIC) ../$< < /dev/null

# Guard rings of the tiler, read by sign-off from build/rings
ringcells: build/rings/dt_guard_ring.mag

build/rings/dt_guard_ring.mag: layout/dt_guard_ring.tcl layout/ring.tcl layout/lib.tcl mag/dt_guard.mag
	RING="dt_guard_ring 2.88 1.92" $(MAGIC) $< < /dev/null

# Mirror arrays of the tiler and their strip, read by sign-off from
# build/mirrors and build/strips
mirrors: $(MIRRORS:%=build/mirrors/dt_mirror_%.mag) build/strips/dt_mirror_N_strip.mag

build/mirrors/dt_mirror_%.mag: layout/dt_mirror_N.tcl layout/mirror_tiler.tcl layout/ring.tcl layout/lib.tcl mag/dt_mirror_unit.mag mag/dt_guard.mag
	MIRROR=$* $(MAGIC) $< < /dev/null

build/strips/dt_mirror_N_strip.mag: layout/dt_mirror_N_strip.tcl $(MIRRORS:%=build/mirrors/dt_mirror_%.mag)
	$(MAGIC) $< < /dev/null

# Delay lines of the tiler and their strip, read by sign-off from
# build/lines and build/strips
lines: $(LINES:%=build/lines/dt_line_%.mag) build/strips/dt_line_N_strip.mag

build/lines/dt_line_%.mag: layout/dt_line_N.tcl layout/line_tiler.tcl layout/lib.tcl mag/dt_mcml.mag
	cd mag && LINE="$*" $(MAGIC) ../$< < /dev/null

build/strips/dt_line_N_strip.mag: layout/dt_line_N_strip.tcl layout/line_tiler.tcl $(LINES:%=build/lines/dt_line_%.mag)
	$(MAGIC) $< < /dev/null

# Combiners of the tiler and their strip, read by sign-off from
# build/combiners and build/strips
combiners: $(COMBINERS:%=build/combiners/dt_combiner_%.mag) build/strips/dt_combiner_N_strip.mag

build/combiners/dt_combiner_%.mag: layout/dt_combiner_N.tcl layout/combiner_tiler.tcl layout/lib.tcl mag/dt_pair_ring.mag
	COMBINER=$* $(MAGIC) $< < /dev/null

build/strips/dt_combiner_N_strip.mag: layout/dt_combiner_N_strip.tcl layout/combiner_tiler.tcl $(COMBINERS:%=build/combiners/dt_combiner_%.mag)
	$(MAGIC) $< < /dev/null

# Blocks assembled from the tiled cells, read by sign-off from build/blocks
blocks: build/blocks/dt_taps_7.mag

build/blocks/dt_taps_7.mag: layout/dt_taps_7.tcl layout/combiner_tiler.tcl layout/lib.tcl build/combiners/dt_combiner_7.mag $(MIRRORS:%=build/mirrors/dt_mirror_%.mag)
	$(MAGIC) $< < /dev/null

# Ring closure on the GDS that Magic writes
ringcheck: export DT_MAG_PATH := build/mirrors:build/combiners:build/blocks
ringcheck: layout mirrors combiners blocks
	@mkdir -p build/gds
	@for entry in $(RINGS); do \
	    cell=$${entry%%:*}; count=$${entry##*:}; \
	    DT_CELL=$$cell DT_GDS=build/gds/$$cell.gds $(MAGIC) checks/write_gds.tcl \
	        < /dev/null > build/gds/$$cell.log 2>&1 || { tail -n 3 build/gds/$$cell.log; exit 1; }; \
	    $(PYTHON_EXE) checks/ring_check.py build/gds/$$cell.gds $$cell --rings $$count || exit 1; \
	done

# ----------------------------------------------------------------------------
# Sizing, outside CI
# ----------------------------------------------------------------------------

gmid:
	tclsh sizing/gmid_sweep.tcl --jobs $(JOBS)

sizing:
	tclsh sizing/mcml.tcl --jobs $(JOBS)

taps:
	tclsh sizing/taps.tcl

restore:
	tclsh sizing/restore.tcl --jobs $(JOBS)

combiner:
	tclsh sizing/combiner.tcl --jobs $(JOBS)

opamp:
	tclsh sizing/opamp.tcl --jobs $(JOBS)

reference:
	tclsh sizing/reference.tcl --jobs $(JOBS)

budget:
	tclsh sizing/budget.tcl

# ----------------------------------------------------------------------------
# Combiner bench inputs
# ----------------------------------------------------------------------------

.PHONY: benchinputs ramps rampcheck

all: benchinputs

benchinputs: benches/combiner_taps.inc

benches/combiner_taps.inc: benches/combiner_inputs.tcl sizing/kit.tcl sizing/taps/weights.tsv sizing/budget/tap_max.tsv
	tclsh benches/combiner_inputs.tcl taps

# The gate ramps come from a simulation of the edge bench, so they are
# rewritten only on request.
EDGE_RUN := build/signoff/$(basename $(notdir $(CONFIG))).sim.edge/spec/edge/tt/run.log

ramps:
	signoff sim $(CONFIG) edge --corner tt
	tclsh benches/combiner_inputs.tcl ramps --log $(EDGE_RUN)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: strips ringcells mirrors lines combiners blocks ringcheck pytest signoff rampcheck pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	mkdir -p build
	signoff run $(CONFIG) 2>&1 | tee build/signoff.txt; \
	status=$${PIPESTATUS[0]}; \
	tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	exit $$status

# Gate ramps of the combiner bench against the edge figures of the last run
rampcheck:
	$(PYTHON) checks/ramps.py --config $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
