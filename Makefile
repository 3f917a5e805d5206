# ----------------------------------------------------------------------------
# Makefile     build, test and sign off the COBRIL library
# ----------------------------------------------------------------------------

export PDK       := ihp-sg13g2
export PDK_ROOT  ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python3
TCLSH            ?= tclsh
MAGIC            ?= magic
MAGICRC          := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

BUILD            := build
CELLS            := guard_ring npn_array rppd_array
CONFIGS          := $(wildcard signoff/*.toml)
CONFIGS          := $(filter-out %.limits.toml,$(CONFIGS))

GDS              := $(CELLS:%=$(BUILD)/gds/%.gds)
LAYOUT_SOURCES   := layout/lib.tcl layout/run.tcl layout/guard_ring.tcl

# npn_array variants, each built from the generator's own parameters
VARIANTS         := q16 q36
PARAMS_q16       := core 12 q1 16
PARAMS_q36       := core 18 q1 36
VARIANT_GDS      := $(VARIANTS:%=$(BUILD)/gds/%/npn_array.gds)

# ---- build -----------------------------------------------------------------

.PHONY: all test check-rings check-models signoff sizing sizing-values clean

all: $(GDS) $(VARIANT_GDS) netlists

$(BUILD)/gds/%.gds: layout/%.tcl $(LAYOUT_SOURCES) layout/extblock.py
	@mkdir -p $(BUILD)/magic/$* $(BUILD)/gds
	cd $(BUILD)/magic/$* && COBRIL_CELL=$* COBRIL_OUT=$(CURDIR)/$(BUILD)/gds \
	    $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/run.tcl \
	    > $(CURDIR)/$(BUILD)/magic/$*.log 2>&1 \
	    || { grep -A6 '^error' $(CURDIR)/$(BUILD)/magic/$*.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

$(BUILD)/gds/%/npn_array.gds: layout/npn_array.tcl $(LAYOUT_SOURCES)
	@mkdir -p $(BUILD)/magic/$*/npn_array $(BUILD)/gds/$*
	cd $(BUILD)/magic/$*/npn_array && COBRIL_CELL=npn_array \
	    COBRIL_OUT=$(CURDIR)/$(BUILD)/gds/$* COBRIL_PARAMS="$(PARAMS_$*)" \
	    $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/run.tcl \
	    > $(CURDIR)/$(BUILD)/magic/$*/npn_array.log 2>&1 \
	    || { grep -A6 '^error' $(CURDIR)/$(BUILD)/magic/$*/npn_array.log; exit 1; }
	@test -s $@

# ---- netlists --------------------------------------------------------------

.PHONY: netlists $(VARIANTS:%=netlist-%)
netlists: cells/npn_array.spice cells/rppd_array.spice $(VARIANTS:%=netlist-%)
	@mkdir -p $(BUILD)
	$(TCLSH) cells/npn_array.tcl > $(BUILD)/npn_array.spice
	cmp -s $(BUILD)/npn_array.spice cells/npn_array.spice \
	    || { echo "cells/npn_array.spice differs from its generator"; exit 1; }
	$(TCLSH) cells/rppd_array.tcl > $(BUILD)/rppd_array.spice
	cmp -s $(BUILD)/rppd_array.spice cells/rppd_array.spice \
	    || { echo "cells/rppd_array.spice differs from its generator"; exit 1; }

$(VARIANTS:%=netlist-%): netlist-%: cells/%/npn_array.spice
	@mkdir -p $(BUILD)/$*
	$(TCLSH) cells/npn_array.tcl $(PARAMS_$*) > $(BUILD)/$*/npn_array.spice
	cmp -s $(BUILD)/$*/npn_array.spice cells/$*/npn_array.spice \
	    || { echo "cells/$*/npn_array.spice differs from its generator"; exit 1; }

# ---- sizing study ----------------------------------------------------------

# design/bandgap_values.tcl is written by the study and committed, so the
# study fails when the committed copy no longer matches it.
sizing:
	$(TCLSH) design/sizing.tcl
	cmp -s $(BUILD)/sizing/bandgap_values.tcl design/bandgap_values.tcl \
	    || { echo "design/bandgap_values.tcl differs from design/sizing.tcl, run make sizing-values"; exit 1; }

sizing-values:
	$(TCLSH) design/sizing.tcl
	cp $(BUILD)/sizing/bandgap_values.tcl design/bandgap_values.tcl

# ---- tests and sign-off ----------------------------------------------------

test: all
	$(TCLSH) tests/all.tcl

.PHONY: rings-default $(VARIANTS:%=rings-%) check-centroid
check-rings: rings-default $(VARIANTS:%=rings-%)

# The standalone ring guards the generator's default inner box.
rings-default: $(GDS)
	box=$$(echo 'source layout/lib.tcl; source layout/guard_ring.tcl;\
	    puts [dict get [guard_ring::params] inner]' | $(TCLSH)) && \
	$(PYTHON_EXE) check/rings.py $(BUILD)/gds/guard_ring.gds guard_ring vss \
	    cells/guard_ring.spice $$box
	$(PYTHON_EXE) check/rings.py $(BUILD)/gds/npn_array.gds npn_array vss \
	    cells/npn_array.spice
	$(PYTHON_EXE) check/rings.py $(BUILD)/gds/rppd_array.gds rppd_array vss \
	    cells/rppd_array.spice

$(VARIANTS:%=rings-%): rings-%: $(BUILD)/gds/%/npn_array.gds
	$(PYTHON_EXE) check/rings.py $< npn_array vss cells/$*/npn_array.spice

# Every array is checked even after a failure, and any failure fails the target.
check-centroid: $(GDS) $(VARIANT_GDS)
	@status=0; \
	for gds in $(BUILD)/gds/npn_array.gds $(VARIANT_GDS); do \
	    $(PYTHON_EXE) check/centroid.py $$gds npn_array || status=1; \
	done; \
	$(PYTHON_EXE) check/centroid.py $(BUILD)/gds/rppd_array.gds rppd_array || status=1; \
	exit $$status

# Every MOS and npn13G2 of the schematics inside its model card's range.
check-models:
	$(TCLSH) check/model_range.tcl cells/*.spice cells/*/*.spice

signoff: all
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf $(BUILD)
