# vireo-link: the flow.  `make` builds the library views into build/, `make test` checks them.
# Committed views live in lib/; `make update` copies regenerated views there after a deliberate change.
SHELL   := /bin/bash
NPROC   := $(shell nproc)
KIT     = $(shell tclsh scripts/kit.tcl $(1))
MAGIC   = magic -dnull -noconsole -rcfile $(call KIT,magicrc)
CELLS   := $(notdir $(wildcard cells/*))
LOGIC   := $(filter-out vl_tap,$(CELLS))
B       := build

all: gds ext lef liberty verilog

.SECONDEXPANSION:

gds: $(CELLS:%=$(B)/gds/%.gds)
$(B)/gds/%.gds: cells/$$*/$$*.mag
	@mkdir -p $(@D)
	CELL=$* OUT=$(abspath $@) $(MAGIC) scripts/gds.tcl > $(B)/gds/$*.log 2>&1

# extraction between two taps (scripts/extract.tcl), one folder per cell
ext: $(foreach c,$(CELLS),$(B)/ext/$(c)/$(c).pex.spice)
$(B)/ext/%.pex.spice: cells/$$(*F)/$$(*F).mag cells/vl_tap/vl_tap.mag scripts/extract.tcl
	@mkdir -p $(@D)
	cd $(@D) && CELL=$(*F) $(MAGIC) $(abspath scripts/extract.tcl) > extract.log 2>&1

lef: $(B)/lib/vireo_link.lef
$(B)/lib/vireo_link.lef: $(foreach c,$(CELLS),cells/$(c)/$(c).mag) scripts/lef.tcl tech/template.tcl
	@mkdir -p $(@D)
	OUTDIR=$(abspath $(@D)) $(MAGIC) scripts/lef.tcl > $(B)/lib/lef.log 2>&1

# characterization (ngspice on the extracted netlists, at most 4 runs at once) and the Liberty
# writer (cell areas from the LEF)
CHARJOBS := $(shell n=$(NPROC); echo $$(( n < 4 ? n : 4 )))
liberty: ext lef
	tclsh scripts/characterize.tcl -jobs $(CHARJOBS) -out $(B)/char
	tclsh scripts/liberty.tcl -char $(B)/char -lef $(B)/lib/vireo_link.lef -out $(B)/lib

verilog: liberty
	tclsh scripts/verilog.tcl -lib $(B)/lib -out $(B)/lib/vireo_link.v

# the routed test block (tests/cases/vl_chain.v): OpenROAD place and route, merged into one GDS
# (the block tests build their own copy in their folders)
block: gds lef liberty
	tclsh scripts/block.tcl -netlist tests/cases/vl_chain.v -top vl_chain \
	  -lib $(B)/lib/vireo_link_typ_1p20V_25C.lib -libdir $(B)/lib -gdsdir $(B)/gds -out $(B)/block
.PHONY: block

# copy the regenerated views over the committed ones
update: all
	mkdir -p lib
	cp $(B)/lib/vireo_link.lef $(B)/lib/vl_site12t.lef $(B)/lib/*.lib $(B)/lib/vireo_link.v lib/

# Builds first when the kit is there (a failed build leaves its checks to fail, so the harness
# still reports); without the kit every test reports `nokit`.
test:
	@if [ -e "$(call KIT,magicrc)" ]; then $(MAKE) -j$(NPROC) all || echo "BUILD FAILED"; \
	 else echo "nokit: $(call KIT,magicrc) missing: build skipped"; fi
	tclsh tests/run.tcl -jobs $(NPROC)

clean:
	rm -rf $(B)

.PHONY: all gds ext lef liberty verilog update test clean
