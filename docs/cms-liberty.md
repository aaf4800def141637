# Current-mode cells in Liberty: the convention (proposal, issue 7)

Not yet implemented: this page fixes the choices before the characterizer learns them, so that the
writer, the independent bench (tests/bench.tcl) and the users read the same definitions. Numbers
quoted are from the schematic study, link/cms/sizing.md.

## What the tools can hold

OpenSTA and OpenROAD read NLDM tables indexed by input slew and output capacitance, with slew and
delay thresholds that are library-wide percentages of VDD; per-state `leakage_power` is the one slot
for a static current that OpenSTA's power report reads. There is no resistive load, no termination
and no pin whose levels are not the rails. A current-mode line swings about 100-120 mV around the
receiver's threshold Vm (close to VDD/2 at every corner: 0.602 V tt, 0.540 V ss 1.08 V), so its
20 % and 80 % of VDD are never crossed.

## The choices

1. **The line's levels.** Each corner's settled far-end levels `V_lo`, `V_hi` on the reference wire
   and the receiver's `Vm` are measured by the characterizer (DC operating points, as the study does)
   and written into the Liberty header comment and beside the cells. A line pin's transition is the
   20-80 % time *of that swing* (`V_lo + 0.2 (V_hi - V_lo)` to `V_lo + 0.8 (V_hi - V_lo)`); its delay
   point is `Vm`. Because Vm is within a few mV of VDD/2, the library's 50 % delay threshold and
   this one agree for STA to well under a picosecond of slope error; the slew numbers are only
   consistent between our driver's output and our receiver's input, and the header says so.
2. **The driver's load (vl_wdrv_1 and later transmitters).** The table's load C stands for the
   line: the driver is characterized into a lumped C with the receiver's termination (vl_rx_1's
   extracted input stage) across it, the termination being the one part of the real load that is not
   a capacitance. The load index runs over the reference wire's C for about 0.5-8 mm (c x L, c from
   link/wire.tcl), not over gate loads.
3. **The receiver's input (vl_rx_1).** Driven by a source that ramps between `V_lo` and `V_hi` with
   the table's slew (the 20-80 % of choice 1); delay from `Vm` at the input to 50 % VDD at the
   output; the output tables are ordinary CMOS ones.
4. **Pin capacitance of a line pin.** The kit's definition (charge to the 50 % crossing over VDD/2)
   needs a rail-to-rail edge. For a line pin: the charge a swing-sized step delivers into the pin,
   less the termination's DC current over the same time, over the step: the pin's capacitance at Vm,
   rise and fall, with ranges over the table.
5. **Static current.** `leakage_power` per input state is VDD x the cell's supply current in that
   state with its line terminated as in choice 2 (study, tt: the driver 0 / 28 uA, the receiver 64 /
   41 uA; so tens of uW, not pW); `cell_leakage_power` is their mean. The header states that these
   are static bias currents, not leakage.
6. **What STA's figure means.** The driver's arc ends at its own pin (the near end); STA adds an
   Elmore delay of the line from SPEF, which for a terminated line is not the link's delay. Users
   time the segment from the transmitter's input to the receiver's output with the link delay of the
   datasheet (docs/reports/link.md, per length and corner) as a constraint, and read the Liberty arcs
   for everything else (issue 10 writes this down with the block).

## Still to settle

- Whether the driver's table is indexed by the line's C alone (lumped, as in choice 2) or by the
  reference wire of that C (distributed, closer to the use, slower to characterize).
- The strong driver (issue 8) fires only on transitions: its arcs and internal energy per edge fit
  choice 2; its short pulse of current is internal power, not static current.
- The independent bench must implement each definition apart from the characterizer, with a case
  just past each limit, as for vl_inv_1.
