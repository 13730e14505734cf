# ============================================================================
# Makefile    dubtile layouts, views, tests and sign-off
# ============================================================================

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
export PDK_ROOT
PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG     := signoff/dubtile.toml
CELLS      ?= signoff/cells.toml
JOBS       ?= 3

# ----------------------------------------------------------------------------
# Cells and tiler sizes
# ----------------------------------------------------------------------------

# Leaves in mag/ from layout/leaves, the ring tiler's pair cell beside them
LEAVES  := dt_mcml dt_pair dt_mirror_unit dt_restore dt_edge dt_edge_bar dt_cap dt_guard
RINGED  := dt_pair_ring
STRIPS  := dt_pair_strip dt_mirror_unit_strip dt_restore_strip dt_edge_strip dt_edge_bar_strip \
           dt_cap_strip dt_guard_strip dt_guard_corner_strip
GUARDS  := dt_guard_ring
TILERS  := mirror line combiner
BLOCKS  := dt_taps_7

# Every tiler offers these sizes, and its scripts read them from DT_SIZES
SIZES   := $(shell seq 1 16)
export DT_SIZES := $(SIZES)

empty   :=
space   := $(empty) $(empty)

# Cells that hold guard rings, with their ring counts
RINGS   := dt_pair_ring:1 $(SIZES:%=dt_mirror_%:1) $(join $(SIZES:%=dt_combiner_%:),$(SIZES)) dt_taps_7:14

.PHONY: all layout strips ringcells mirrors lines combiners blocks cells sizes ringcheck test pytest signoff pending gmid sizing taps restore combiner opamp reference budget clean

all: layout strips ringcells mirrors lines combiners blocks cells benchinputs ringcheck

sizes:
	@echo $(SIZES)

# ----------------------------------------------------------------------------
# Leaves
# ----------------------------------------------------------------------------

layout: $(LEAVES:%=mag/%.mag) $(RINGED:%=mag/%.mag)

mag/%.mag: layout/leaves/%.tcl layout/lib.tcl
	cd mag && $(MAGIC) ../$< < /dev/null

mag/dt_pair_ring.mag: layout/tilers/dt_pair_ring.tcl layout/tilers/ring_tiler.tcl layout/lib.tcl mag/dt_pair.mag mag/dt_guard.mag
	cd mag && $(MAGIC) ../$< < /dev/null

# Abutment strips, read by sign-off from build/strips
strips: $(STRIPS:%=build/strips/%.mag)

build/strips/%_strip.mag: layout/leaves/%_strip.tcl mag/%.mag layout/lib.tcl
	$(MAGIC) $< < /dev/null

build/strips/dt_edge_bar_strip.mag: layout/leaves/dt_edge_strip.tcl
build/strips/dt_guard_strip.mag: layout/tilers/ring_tiler.tcl
build/strips/dt_guard_corner_strip.mag: build/strips/dt_guard_strip.mag ;

# The restorer strip script runs from mag/
build/strips/dt_restore_strip.mag: layout/leaves/dt_restore_strip.tcl mag/dt_restore.mag layout/lib.tcl
	cd mag && $(MAGIC) ../$< < /dev/null

# ----------------------------------------------------------------------------
# Tilers
# ----------------------------------------------------------------------------

# Guard rings of the tiler, read by sign-off from build/rings
ringcells: $(GUARDS:%=build/rings/%.mag)

build/rings/dt_guard_ring.mag: layout/tilers/dt_guard_ring.tcl layout/tilers/ring_tiler.tcl layout/lib.tcl mag/dt_guard.mag
	RING="dt_guard_ring 2.88 1.92" $(MAGIC) $< < /dev/null

# Each tiler builds its sizes into build/<tiler>s and its strip of them
# into build/strips
mirrors: $(SIZES:%=build/mirrors/dt_mirror_%.mag) build/strips/dt_mirror_N_strip.mag

build/mirrors/dt_mirror_%.mag: layout/tilers/dt_mirror_N.tcl layout/tilers/mirror_tiler.tcl layout/tilers/ring_tiler.tcl layout/lib.tcl mag/dt_mirror_unit.mag mag/dt_guard.mag
	MIRROR=$* $(MAGIC) $< < /dev/null

lines: $(SIZES:%=build/lines/dt_line_%.mag) build/strips/dt_line_N_strip.mag

build/lines/dt_line_%.mag: layout/tilers/dt_line_N.tcl layout/tilers/line_tiler.tcl layout/lib.tcl mag/dt_mcml.mag
	cd mag && LINE="$*" $(MAGIC) ../$< < /dev/null

combiners: $(SIZES:%=build/combiners/dt_combiner_%.mag) build/strips/dt_combiner_N_strip.mag

build/combiners/dt_combiner_%.mag: layout/tilers/dt_combiner_N.tcl layout/tilers/combiner_tiler.tcl layout/lib.tcl mag/dt_pair_ring.mag
	COMBINER=$* $(MAGIC) $< < /dev/null

build/strips/dt_%_N_strip.mag: layout/tilers/dt_%_N_strip.tcl layout/tilers/%_tiler.tcl layout/lib.tcl
	$(MAGIC) $< < /dev/null

build/strips/dt_mirror_N_strip.mag: $(SIZES:%=build/mirrors/dt_mirror_%.mag)
build/strips/dt_line_N_strip.mag: $(SIZES:%=build/lines/dt_line_%.mag)
build/strips/dt_combiner_N_strip.mag: $(SIZES:%=build/combiners/dt_combiner_%.mag)

# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

# Blocks assembled from the tiled cells, read by sign-off from build/blocks
blocks: $(BLOCKS:%=build/blocks/%.mag)

build/blocks/dt_taps_7.mag: layout/blocks/dt_taps_7.tcl layout/tilers/combiner_tiler.tcl layout/lib.tcl build/combiners/dt_combiner_7.mag $(SIZES:%=build/mirrors/dt_mirror_%.mag)
	$(MAGIC) $< < /dev/null

# ----------------------------------------------------------------------------
# Sign-off cell stanzas
# ----------------------------------------------------------------------------

# The configuration includes this generated file, so the lists above are
# the only ones; CELLS names another output for a test's fresh copy
cells: $(CELLS)

$(CELLS): signoff/cells.tcl Makefile $(LEAVES:%=netlist/%.spice) $(RINGED:%=netlist/%.spice) $(BLOCKS:%=netlist/%.spice) \
          $(STRIPS:%=build/strips/%.mag) $(GUARDS:%=build/rings/%.mag) $(BLOCKS:%=build/blocks/%.mag) \
          $(foreach tiler,$(TILERS),$(SIZES:%=build/$(tiler)s/dt_$(tiler)_%.mag) build/strips/dt_$(tiler)_N_strip.mag)
	tclsh signoff/cells.tcl $@ "$(LEAVES) $(RINGED)" "$(STRIPS)" "$(GUARDS)" "$(TILERS)" "$(SIZES)" "$(BLOCKS)"

# ----------------------------------------------------------------------------
# Guard-ring closure
# ----------------------------------------------------------------------------

# Ring closure on the GDS that Magic writes
ringcheck: export DT_MAG_PATH := $(subst $(space),:,$(TILERS:%=build/%s) build/blocks)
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

test: all pytest signoff rampcheck pending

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
