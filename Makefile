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

# characterization (ngspice on the extracted netlists) and the Liberty writer
liberty: ext
	tclsh scripts/characterize.tcl -jobs $(NPROC) -out $(B)/char
	tclsh scripts/liberty.tcl -char $(B)/char -out $(B)/lib

verilog: liberty
	tclsh scripts/verilog.tcl -lib $(B)/lib -out $(B)/lib/vireo_link.v

# copy the regenerated views over the committed ones
update: all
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
