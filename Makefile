# ============================================================================
# Makefile    dubtile layouts, views, tests and sign-off
# ============================================================================

SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON  ?= python3
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG  := signoff/dubtile.toml
LEAVES  := dt_mcml dt_pair dt_mirror_unit dt_restore dt_edge dt_edge_bar dt_cap
STRIPS  := dt_pair dt_mirror_unit dt_restore dt_edge dt_edge_bar dt_cap
JOBS    ?= 3

.PHONY: all layout strips test pytest signoff pending gmid sizing taps restore combiner opamp reference budget clean

all: layout strips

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

# The restorer strip script runs from mag/
build/strips/dt_restore_strip.mag: layout/dt_restore_strip.tcl mag/dt_restore.mag layout/lib.tcl
	cd mag && $(MAGIC) ../$< < /dev/null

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
# Tests and sign-off
# ----------------------------------------------------------------------------

test: strips pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	mkdir -p build
	signoff run $(CONFIG) 2>&1 | tee build/signoff.txt; \
	status=$${PIPESTATUS[0]}; \
	tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
