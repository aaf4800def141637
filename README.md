# vireo-link

A small current-mode signalling (CMS) cell library for the IHP SG13G2 open kit, on a 12-track
(5.04 um) row with a 0.48 um site. Layouts are Magic `.mag` files written by hand, all but one:
vl_sdrv_1's is written by `cells/vl_sdrv_1/gen_vl_sdrv_1.py`, a Python generator, for its finger
count (the mission asks for hand-written layouts and Tcl batch scripts: docs/open-figures.md lists
it). Schematics are hand-written CDL; the flow is Tcl run through Magic, netgen, ngspice, OpenSTA and
OpenROAD.

What the library has: vl_tap, vl_fill_1, vl_inv_1, the weak line driver vl_wdrv_1, the strong
(dynamic-overdrive) driver vl_sdrv_1 and the receiver vl_rx_1 (shorted-inverter termination). What
the mission names and it does not have yet (docs/open-figures.md, "Not built yet", lists each): the
D-latch and the routed latch -> driver -> long net -> receiver -> latch block; stage 2 (inv x2/x4,
buf x2/x4, nand2, nor2, tie-hi/lo, decap, D flip-flop, Vref generator); stage 3 (the pre-emphasis
transmitters, the weak driver with two stacked limiters); the next release's cells; the link at the
ff, sf and fs corners, -40 and 125 C targets and Monte Carlo; the current-mode cells' datasheet; a
timed block, so no test holds SDC, derates, limits or corner-RC pairs to the docs.

Using the views: the signal pins are reachable from Metal2 only on tracks at x = 0.24 + k * 0.48 from
the row's origin (the middle of each site: docs/template.md). The kit's tech LEF gives Metal2 OFFSET 0,
and on that grid 5 of the 8 signal pins hold no Via1 landing (tests/stage1/pins_access.tcl prints
which); a flow must make its Metal2 tracks on our grid (OpenROAD: `make_tracks`, as scripts/pnr.tcl
does). lib/ ships no track file.

Needs: `$PDK_ROOT/ihp-sg13g2` (the kit), magic, netgen, ngspice, klayout (Python module, for the
kit's DRC), openroad, sta, iverilog, tclsh.

    make            # build the library: GDS, extraction, LEF, Liberty, Verilog into build/
    make test       # build and run every check in one pool of jobs; ends with `N passed, N failed`
    make link       # the link bench: the kit's repeated line and the current-mode link on the reference wire (docs/reports/link.md)
    make link-cms   # the current-mode links alone (vl_wdrv_1, and vl_wdrv_1 + vl_sdrv_1, -> vl_rx_1, extracted); link.md re-written from all results

Both take a job count, `make NPROC=2 test` (the default: every core); that many jobs run at once in
all, build steps, the heavy check jobs (one a cell and corner) and tests together, each test as soon
as what it reads is made (its `# needs:` line). On 2 cores `make` took 8.5 minutes (aaea127) and
`.ci/run` (`make test`, build included) 30.3 (b3e3d51: 1816 s, about 3600 CPU-s, 1810 of them the
independent link check; at f119c22 42.8 min and 5110 CPU-s on a busier machine; docs/reports/cost.md,
with the cost of each step).

CI does not hold the times above: they are measurements of the runs named beside them, which depend
on the machine. The figures of docs/ each carry a statement of what CI holds of them
(tests/stage1/doc_figures.tcl requires one wherever a figure is stated).

`make update` copies regenerated views over the committed ones in `lib/` (only from a build that
finished). CI runs `.ci/run`: it installs the Debian packages the flow uses, checks the tools and the
kit against `docs/tools.md` (`tclsh scripts/versions.tcl`), then runs `make test` on a clean clone.
A failed step names the file it could not use and leaves no output behind; a test whose inputs
could not be made does not run and counts as failed, and so does a check that cannot run for want
of the kit, a tool or a file (`nokit` and the rest): `make test` then exits non-zero
(tests/stage1/nokit_exit.tcl runs it on a copy without the kit and without magic). The report at the end gives each test's wall
and CPU time and the five largest jobs that made what it reads.

- `cells/<cell>/`: layout (`.mag`), schematic (`.cdl`), function (`.v`); a current-mode cell's stated
  swing, levels and bias in `.cms.tcl` (docs/cms-liberty.md).
- `tech/template.tcl`: the row template (documented in `docs/template.md`); `tech/kit.tcl`: kit paths and corners.
- `scripts/`: one Tcl tool per flow step (the Makefile shows the flow); `scripts/char/`: the
  characterizer's parts, one file each (the cell, deck text, the ngspice runner, measurements, the
  schedule, assembly), which `scripts/characterize.tcl` sources.
- `lib/`: committed views (LEF, site LEF, Liberty, Verilog).
- `link/`: the link bench (LINK-SPEC.md figures): the wire from the kit's files (`wire.tcl`), decks and
  measurements (`bench.tcl`), the sweep and corners (`run.tcl`), the current-mode link (`cms.tcl`,
  `cms_run.tcl`), the report (`report.tcl`); its numbers in `tech/wire.tcl`.
- `tests/stage<N>/`: checks, run stage by stage (`tests/run.tcl`); `tests/bench.tcl` (the independent
  Liberty bench) and `tests/conv.tcl` (the characterizer's halved-step runs) measure one cell at one
  corner, jobs of their own in the pool; `tests/cases/`: inputs we wrote.
- `docs/open-figures.md`: figures not yet met and what the mission names that is not built,
  printed at the end of every CI run.
- `docs/tools.md`: the tool versions and kit files the committed views were made with.

The link figures (docs/reports/link.md) are made by `make link` and `make link-cms`, which CI does not
run. CI holds every figure of their results files to an independent bench (tests/linkcheck.tcl, no
code of link/; tests/stage1/link_independent.tcl: every line and link at both lengths and every corner,
the convergence rows, the areas, and the sweep's configurations the report prints). It does not
re-simulate the sweep's other configurations (so the count of those losing bits, and that the chosen
lines are least over the whole sweep, rest on `make link`: CI holds them least among the
configurations it measures) or the text of why a link loses bits.
