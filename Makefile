# vireo-link: the flow.  `make` builds the library views into build/, `make test` checks them.
# Committed views live in lib/; `make update` copies regenerated views there after a deliberate change.
# Every target names the scripts that make it (and the tables they read) as prerequisites; a failed
# step leaves no output (.DELETE_ON_ERROR, and each script writes under another name, then renames);
# build/.built is written last, only by a build that finished, and the test harness and
# `make update` go by it.
SHELL   := /bin/bash
NPROC   := $(shell nproc)
KIT     = $(shell tclsh scripts/kit.tcl $(1))
MAGIC   = magic -dnull -noconsole -rcfile $(call KIT,magicrc)
CELLS   := $(notdir $(wildcard cells/*))
CORNERS := $(shell tclsh scripts/kit.tcl -corners)
B       := build
LIBS    := $(CORNERS:%=$(B)/lib/vireo_link_%.lib)
# a Magic step: its log in a file, and on failure the log's ERROR lines (they name the file) on the terminal
RUN     = run() { log=$$1; shift; "$$@" > $$log 2>&1 || { grep -h '^ERROR' $$log || tail -5 $$log; echo "failed: see $$log"; exit 1; }; }; run
MAGLOAD := scripts/magic_load.tcl tech/kit.tcl

.DELETE_ON_ERROR:

all: gds ext lef liberty verilog
	@touch $(B)/.built

.SECONDEXPANSION:

gds: $(CELLS:%=$(B)/gds/%.gds)
$(B)/gds/%.gds: cells/$$*/$$*.mag scripts/gds.tcl $(MAGLOAD)
	@mkdir -p $(@D)
	@$(RUN) $(B)/gds/$*.log env CELL=$* OUT=$(abspath $@) $(MAGIC) scripts/gds.tcl

# extraction between two taps (scripts/extract.tcl), one folder per cell
ext: $(foreach c,$(CELLS),$(B)/ext/$(c)/$(c).pex.spice)
$(B)/ext/%.pex.spice: cells/$$(*F)/$$(*F).mag cells/vl_tap/vl_tap.mag scripts/extract.tcl tech/template.tcl $(MAGLOAD)
	@mkdir -p $(@D)
	@cd $(@D) && $(RUN) $(abspath $(@D))/extract.log env CELL=$(*F) $(MAGIC) $(abspath scripts/extract.tcl)

# the set of cells, a file rewritten only when a cell folder comes or goes: a cell moved in with an
# old .mag (git mv keeps its time) would otherwise leave the LEF, and the Liberty with it, without it
$(B)/cells.list: FORCE
	@mkdir -p $(@D); echo $(CELLS) | cmp -s - $@ || echo $(CELLS) > $@
FORCE:

lef: $(B)/lib/vireo_link.lef
$(B)/lib/vireo_link.lef: $(foreach c,$(CELLS),cells/$(c)/$(c).mag) $(B)/cells.list scripts/lef.tcl tech/template.tcl $(MAGLOAD)
	@mkdir -p $(@D)
	@$(RUN) $(B)/lib/lef.log env OUTDIR=$(abspath $(@D)) $(MAGIC) scripts/lef.tcl

# characterization (ngspice on the extracted netlists, at most 4 runs at once) and the Liberty
# writer (cell areas from the LEF)
CHARJOBS := $(shell n=$(NPROC); echo $$(( n < 4 ? n : 4 )))
# (a current-mode cell's .cms.tcl states its line; its driver's loads are the wire's C: link/wire.tcl)
$(B)/char/.done: $(foreach c,$(CELLS),$(B)/ext/$(c)/$(c).pex.spice cells/$(c)/$(c).v) $(wildcard cells/*/*.cms.tcl) \
		scripts/characterize.tcl scripts/jobs.tcl tech/kit.tcl tech/wire.tcl link/wire.tcl
	tclsh scripts/characterize.tcl -jobs $(CHARJOBS) -out $(B)/char
	@touch $@
liberty: $(LIBS)
$(LIBS) &: $(B)/char/.done $(B)/lib/vireo_link.lef scripts/liberty.tcl tech/kit.tcl
	tclsh scripts/liberty.tcl -char $(B)/char -lef $(B)/lib/vireo_link.lef -out $(B)/lib

verilog: $(B)/lib/vireo_link.v
$(B)/lib/vireo_link.v: $(LIBS) $(foreach c,$(CELLS),cells/$(c)/$(c).v) scripts/verilog.tcl scripts/libcompare.tcl tech/kit.tcl
	tclsh scripts/verilog.tcl -lib $(B)/lib -out $@

# the routed test block (tests/cases/vl_chain.v): OpenROAD place and route, merged into one GDS
# (the block tests build their own copy in their folders)
block: all
	tclsh scripts/block.tcl -netlist tests/cases/vl_chain.v -top vl_chain \
	  -lib $(B)/lib/vireo_link_typ_1p20V_25C.lib -libdir $(B)/lib -gdsdir $(B)/gds -out $(B)/block
.PHONY: block

# the link bench (link/): the kit's repeated line and the two current-mode links on the reference
# wire, extracted: the weak driver alone (vl_wdrv_1 -> vl_rx_1) and the transmitter (issue 8:
# vl_wdrv_1 and vl_sdrv_1 on one line -> vl_rx_1); their results in docs/reports/ and the report
# written from all of them (link/report.tcl).  `make link-cms` re-runs the current-mode links alone
# (the kit's line's sweep is the long part of `make link`).  The kit's cells are extracted from the
# kit's GDS at run time.
$(B)/link/kitcells/.done: link/kitcells.tcl tech/wire.tcl $(MAGLOAD)
	@mkdir -p $(@D)
	@$(RUN) $(B)/link/kitcells.log env OUTDIR=$(abspath $(@D)) $(MAGIC) link/kitcells.tcl
	@touch $@
CMSPAIR := $(B)/ext/vl_wdrv_1/vl_wdrv_1.pex.spice $(B)/ext/vl_rx_1/vl_rx_1.pex.spice
# the transmitter's drivers, in this order: the weak one, the strong one
CMSTX   := $(B)/ext/vl_wdrv_1/vl_wdrv_1.pex.spice $(B)/ext/vl_sdrv_1/vl_sdrv_1.pex.spice
LINKCMS = tclsh link/cms_run.tcl -jobs $(NPROC) -out $(B)/link-cms -kitdir $(B)/link/kitcells \
	  -drv $(word 1,$(CMSPAIR)) -rx $(word 2,$(CMSPAIR)) -lef $(B)/lib/vireo_link.lef && \
	cp $(B)/link-cms/cms-results.tsv docs/reports/link-cms-results.tsv && \
	tclsh link/cms_run.tcl -jobs $(NPROC) -out $(B)/link-tx -kitdir $(B)/link/kitcells \
	  -drv "$(CMSTX)" -rx $(word 2,$(CMSPAIR)) -lef $(B)/lib/vireo_link.lef && \
	cp $(B)/link-tx/cms-results.tsv docs/reports/link-tx-results.tsv && tclsh link/report.tcl
link: $(B)/link/kitcells/.done $(CMSPAIR) $(CMSTX) $(B)/lib/vireo_link.lef
	tclsh link/run.tcl -jobs $(NPROC) -out $(B)/link
	cp $(B)/link/link-results.tsv docs/reports/
	$(LINKCMS)
link-cms: $(B)/link/kitcells/.done $(CMSPAIR) $(CMSTX) $(B)/lib/vireo_link.lef
	$(LINKCMS)
.PHONY: link link-cms

# copy the regenerated views over the committed ones: only from a build that finished
update: all
	@test -f $(B)/.built || { echo "update: the build did not finish: nothing copied"; exit 1; }
	mkdir -p lib
	cp $(B)/lib/vireo_link.lef $(B)/lib/vl_site12t.lef $(LIBS) $(B)/lib/vireo_link.v lib/

# Builds first when the kit is there (a failed build leaves no build/.built, and the harness then
# fails every test); without the kit every test reports `nokit`.
test:
	@rm -f $(B)/.built
	@if [ -e "$(call KIT,magicrc)" ]; then $(MAKE) -j$(NPROC) all || echo "BUILD FAILED"; \
	 else echo "nokit: $(call KIT,magicrc) missing: build skipped"; fi
	tclsh tests/run.tcl -jobs $(NPROC)

clean:
	rm -rf $(B)

.PHONY: all gds ext lef liberty verilog update test clean FORCE
