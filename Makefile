# vireo-link: the flow.  `make` builds the library views into build/, `make test` checks them.
# Committed views live in lib/; `make update` copies regenerated views there after a deliberate change.
# Every target names the scripts that make it (and the tables they read) as prerequisites; a failed
# step leaves no output (.DELETE_ON_ERROR, and each script writes under another name, then renames);
# build/.built is written last, only by a build that finished, and `make update` and the tests of the
# views go by it.  Make's pool is the flow's only one, each job one process at a time: NPROC jobs at
# once in all (`make NPROC=2`, `make NPROC=2 test`; the default is every core; -j N on the command
# line wins).
SHELL   := /bin/bash
NPROC   := $(shell nproc)
ifeq ($(filter -j%,$(MAKEFLAGS)),)
MAKEFLAGS += -j$(NPROC)
endif
KIT     = $(shell tclsh scripts/kit.tcl $(1))
MAGIC   = magic -dnull -noconsole -rcfile $(call KIT,magicrc)
CELLS   := $(notdir $(wildcard cells/*))
CORNERS := $(shell tclsh scripts/kit.tcl -corners)
B       := build
LIBS    := $(CORNERS:%=$(B)/lib/vireo_link_%.lib)
# a Magic step: its log in a file, and on failure the log's ERROR lines (they name the file) on the terminal
RUN     = run() { log=$$1; shift; "$$@" > $$log 2>&1 || { grep -h '^ERROR' $$log || tail -5 $$log; echo "failed: see $$log"; exit 1; }; }; run
MAGLOAD := scripts/magic_load.tcl tech/kit.tcl
# a job's wall and CPU seconds into build/times/<name> (scripts/timed.sh; the test report prints them)
TIMED    = scripts/timed.sh $(B)/times/$(1)
# a characterization or check job NAME: timed, its output in build/logs/NAME.log, on failure that
# log's tail on the terminal
JOB     = job() { n=$$1; shift; mkdir -p $(B)/logs/$$(dirname $$n); scripts/timed.sh $(B)/times/$$n "$$@" > $(B)/logs/$$n.log 2>&1 || \
	  { tail -5 $(B)/logs/$$n.log; echo "failed: see $(B)/logs/$$n.log"; exit 1; }; }; job

.DELETE_ON_ERROR:

all: $(B)/.built
$(B)/.built: $(CELLS:%=$(B)/gds/%.gds) $(foreach c,$(CELLS),$(B)/ext/$(c)/$(c).pex.spice) $(B)/lib/vireo_link.lef \
		$(LIBS) $(B)/lib/vireo_link.v
	@touch $@

.SECONDEXPANSION:

gds: $(CELLS:%=$(B)/gds/%.gds)
$(B)/gds/%.gds: cells/$$*/$$*.mag scripts/gds.tcl $(MAGLOAD)
	@mkdir -p $(@D)
	@$(RUN) $(B)/gds/$*.log $(call TIMED,gds/$*) env CELL=$* OUT=$(abspath $@) $(MAGIC) scripts/gds.tcl

# extraction between two taps (scripts/extract.tcl), one folder per cell
ext: $(foreach c,$(CELLS),$(B)/ext/$(c)/$(c).pex.spice)
$(B)/ext/%.pex.spice: cells/$$(*F)/$$(*F).mag cells/vl_tap/vl_tap.mag scripts/extract.tcl scripts/spice.tcl tech/template.tcl $(MAGLOAD)
	@mkdir -p $(@D)
	@cd $(@D) && $(RUN) $(abspath $(@D))/extract.log $(abspath $(call TIMED,ext/$(*F))) env CELL=$(*F) $(MAGIC) $(abspath scripts/extract.tcl)

# the set of cells, a file rewritten only when a cell folder comes or goes: a cell moved in with an
# old .mag (git mv keeps its time) would otherwise leave the LEF, and the Liberty with it, without it
$(B)/cells.list: FORCE
	@mkdir -p $(@D); echo $(CELLS) | cmp -s - $@ || echo $(CELLS) > $@
FORCE:

lef: $(B)/lib/vireo_link.lef
$(B)/lib/vireo_link.lef: $(foreach c,$(CELLS),cells/$(c)/$(c).mag) $(B)/cells.list scripts/lef.tcl tech/template.tcl $(MAGLOAD)
	@mkdir -p $(@D)
	@$(RUN) $(B)/lib/lef.log $(call TIMED,lef/lef) env OUTDIR=$(abspath $(@D)) $(MAGIC) scripts/lef.tcl

# characterization: one job a cell and corner (ngspice on the extracted netlists, one run at a time:
# make's job pool, `make -j N`, is the flow's only one), then the Liberty writer (cell areas from the LEF).
# Logic cells: those whose function module has an output (not the tap, not fillers).
LOGIC   := $(foreach c,$(CELLS),$(if $(shell grep -lw output cells/$(c)/$(c).v),$(c)))
# the dearest first, so that the pool's jobs end together (docs/reports/cost.md): current-mode line
# drivers (their line settles for tens of ns), the other current-mode cells (a .cms.tcl), then the
# rest; the slow corner (its decks retry most) first
cmscells = $(notdir $(patsubst %/,%,$(dir $(1))))
DRIVERS := $(call cmscells,$(shell grep -l '^role *driver' cells/*/*.cms.tcl))
HEAVY   := $(DRIVERS) $(filter-out $(DRIVERS),$(call cmscells,$(wildcard cells/*/*.cms.tcl)))
BYCOST  := $(filter $(LOGIC),$(HEAVY)) $(filter-out $(HEAVY),$(LOGIC))
KBYCOST := $(filter slow%,$(CORNERS)) $(filter-out slow%,$(CORNERS))
CHARS   := $(foreach c,$(BYCOST),$(foreach k,$(KBYCOST),$(B)/char/$(k)/$(c).tcl))
# (a current-mode cell's .cms.tcl states its line; its driver's loads are the wire's C: link/wire.tcl)
$(B)/char/%.tcl: $(foreach c,$(CELLS),$(B)/ext/$(c)/$(c).pex.spice cells/$(c)/$(c).v) $(wildcard cells/*/*.cms.tcl) \
		scripts/characterize.tcl $(wildcard scripts/char/*.tcl) scripts/jobs.tcl scripts/spice.tcl tech/kit.tcl tech/wire.tcl link/wire.tcl
	@mkdir -p $(@D)
	@$(JOB) char/$* tclsh scripts/characterize.tcl -jobs 1 -out $(B)/char -cells $(*F) -corners $(*D)
liberty: $(LIBS)
$(LIBS) &: $(CHARS) $(B)/lib/vireo_link.lef scripts/liberty.tcl tech/kit.tcl
	$(call TIMED,liberty/liberty) tclsh scripts/liberty.tcl -char $(B)/char -lef $(B)/lib/vireo_link.lef -out $(B)/lib

verilog: $(B)/lib/vireo_link.v
$(B)/lib/vireo_link.v: $(LIBS) $(foreach c,$(CELLS),cells/$(c)/$(c).v) scripts/verilog.tcl scripts/libcompare.tcl tech/kit.tcl
	$(call TIMED,verilog/verilog) tclsh scripts/verilog.tcl -lib $(B)/lib -out $@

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

# --- the checks ----------------------------------------------------------------------------------
# The heavy check jobs, one a cell and corner, each a file the tests read:
# - the independent Liberty bench's measurement (tests/bench.tcl, against the committed Liberty's
#   grid): liberty_bench and liberty_bench_damage read it;
# - the characterizer's convergence runs (tests/conv.tcl, the table's corners at the halved step):
#   char_converged reads them.
BENCH   := $(foreach c,$(BYCOST),$(foreach k,$(KBYCOST),$(B)/bench/$(k)/$(c).M))
CONV    := $(foreach c,$(BYCOST),$(foreach k,$(KBYCOST),$(B)/conv/$(k)/$(c).tcl))
$(B)/bench/%.M: $(foreach c,$(CELLS),$(B)/ext/$(c)/$(c).pex.spice) $(wildcard cells/*/*.cms.tcl) lib/vireo_link_$$(*D).lib \
		tests/bench.tcl scripts/libcompare.tcl tech/kit.tcl tech/wire.tcl
	@mkdir -p $(@D)
	@$(JOB) bench/$* tclsh tests/bench.tcl $(*F) $(*D) $(abspath $(B)/bench/runs/$*) $(abspath $@)
$(B)/conv/%.tcl: $(foreach c,$(CELLS),$(B)/ext/$(c)/$(c).pex.spice cells/$(c)/$(c).v) $(wildcard cells/*/*.cms.tcl) \
		tests/conv.tcl scripts/characterize.tcl $(wildcard scripts/char/*.tcl) scripts/jobs.tcl scripts/spice.tcl tech/kit.tcl tech/wire.tcl link/wire.tcl
	@mkdir -p $(@D)
	@$(JOB) conv/$* tclsh tests/conv.tcl $(*F) $(*D) $(abspath $(B)/conv/runs/$*) $(abspath $@)

# - the independent link check's measurements (tests/linkcheck.tcl, a job a link of docs/reports,
#   length and link corner, and one a configuration of the sweep the report prints), with the kit's
#   cells it extracts on its own account (tests/linkcheck_kit.tcl): link_independent reads them.
LINKCHECK := $(patsubst %,$(B)/linkcheck/%.M,$(if $(wildcard tests/linkcheck.tcl),$(shell tclsh tests/linkcheck.tcl -list)))
LCKIT   := $(B)/linkcheck/kitcells/.done
$(LCKIT): tests/linkcheck_kit.tcl tests/linkcheck.tcl tech/wire.tcl
	@mkdir -p $(@D)
	@$(RUN) $(B)/linkcheck/kitcells.log env OUT=$(abspath $(@D)) CELLS="$(shell tclsh tests/linkcheck.tcl -kitcells)" $(MAGIC) tests/linkcheck_kit.tcl
	@touch $@
$(B)/linkcheck/%.M: $(LCKIT) $(foreach c,$(CELLS),$(B)/ext/$(c)/$(c).pex.spice) $(wildcard docs/reports/link*.tsv) \
		tests/linkcheck.tcl tech/wire.tcl tech/kit.tcl
	@mkdir -p $(@D)
	@$(JOB) linkcheck/$* env KITCELLS=$(abspath $(B)/linkcheck/kitcells) tclsh tests/linkcheck.tcl $* $(abspath $(B)/linkcheck/runs/$*) $(abspath $@)

# The tests (tests/stage<N>/<name>.tcl), each a target that runs once what its `# needs:' line names
# is made (tests/run.tcl -one), a later stage's once the stage before passed (tests/run.tcl -gate).
NEED_none  :=
NEED_gds   := $(CELLS:%=$(B)/gds/%.gds)
NEED_ext   := $(foreach c,$(CELLS),$(B)/ext/$(c)/$(c).pex.spice)
NEED_lef   := $(B)/lib/vireo_link.lef
NEED_views := $(B)/.built
NEED_bench := $(BENCH)
NEED_conv  := $(CONV)
NEED_linkcheck := $(LINKCHECK)
TESTS   := $(patsubst tests/%.tcl,%,$(sort $(wildcard tests/stage*/*.tcl)))
STAGES  := $(sort $(dir $(TESTS)))
needs    = $(shell sed -n 's/^# needs://p' tests/$(1).tcl)
# the stage before a test's (stage<N-1>), if there is one
gate     = $(patsubst %/,%,$(filter stage$(shell expr $(patsubst stage%/,%,$(dir $(1))) - 1)/,$(STAGES)))
define testrule
$(if $(strip $(call needs,$(1))),,$(error tests/$(1).tcl: no `# needs:' line))
$(foreach n,$(call needs,$(1)),$(if $(filter undefined,$(origin NEED_$(n))),$(error tests/$(1).tcl: unknown need `$(n)')))
$(B)/tests/$(1)/verdict: $(foreach n,$(call needs,$(1)),$(NEED_$(n))) $(foreach g,$(call gate,$(1)),$(B)/tests/$(g).passed)
	@tclsh tests/run.tcl -one $(1)
endef
$(foreach t,$(TESTS),$(eval $(call testrule,$(t))))
define gaterule
$(B)/tests/$(1).passed: $(patsubst %,$(B)/tests/%/verdict,$(filter $(1)/%,$(TESTS)))
	@tclsh tests/run.tcl -gate $(1)
	@touch $$@
endef
$(foreach g,$(STAGES:%/=%),$(eval $(call gaterule,$(g))))
# the dearest jobs first, then the tests
check: $(CHARS) $(BENCH) $(CONV) $(LINKCHECK) $(TESTS:%=$(B)/tests/%/verdict)

# `make test`: the build, the heavy check jobs and the tests in one pool of NPROC jobs, then the
# report; a job that fails leaves the rest running (-k) and what needs it not run (counted failed).
# Without the kit nothing can be built: every test runs in tests/run.tcl's own pool, says `nokit` and
# counts as failed.  Either way the exit status is non-zero unless every test passed.
test:
	@rm -rf $(B)/.built $(B)/tests $(B)/times/tests
	@if [ -e "$(call KIT,magicrc)" ]; then $(MAKE) -k check || true; \
	 tclsh tests/run.tcl -report; \
	 else echo "nokit: $(call KIT,magicrc) missing: nothing can be built; the tests that need the kit count as failed"; tclsh tests/run.tcl -jobs $(NPROC); fi

clean:
	rm -rf $(B)

.PHONY: all gds ext lef liberty verilog update check test clean FORCE
