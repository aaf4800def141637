# Current-mode cells in Liberty: the convention

How the characterizer (scripts/characterize.tcl), the Liberty writer (scripts/liberty.tcl) and the
independent bench (tests/bench.tcl) treat a current-mode cell, and what a user reads from the result.
A current-mode cell is one with a `cells/<c>/<c>.cms.tcl` beside its layout; it names the cell's role
(`driver` or `receiver`), its line pin, and its partner (a driver names the receiver that terminates
its line; a receiver names the driver its stated swing was measured with). Each Liberty file's header
repeats the convention and gives each such cell's numbers at its corner.

## What the tools can hold

OpenSTA and OpenROAD read NLDM tables indexed by input slew and output capacitance, with slew and
delay thresholds that are library-wide percentages of VDD; per-state `leakage_power` is the one slot
for a static current that OpenSTA's power report reads. There is no resistive load, no termination
and no pin whose levels are not the rails. A current-mode line swings about 100-130 mV around the
receiver's threshold Vm (link/cms/sizing.md, docs/reports/link.md), so its 20 % and 80 % of VDD are
never crossed.

## The choices

1. **Two numbers per line.** `Vm`, the receiver's own DC level with its line left to itself (at each
   corner: measured in every deck by a copy of the receiver with its line open), and `S`, the line
   swing for timing: the smallest far-end swing the receiver states (`swing pp` in
   `vl_rx_1.cms.tcl`, 80 mV), so that tables are for the worst swing the pair guarantees on the
   reference wire. A line pin's delay point is Vm; its slew is the time from Vm - 0.3 S to
   Vm + 0.3 S (the 20-80 % of S about Vm). Vm lies within a few mV of VDD/2 (0.606 V at tt,
   0.548 V at ss 1.08 V 125 C), so STA's 50 % point and this one agree to well under a
   picosecond of slope error; slews are consistent only between our line pins, and the header says so.
2. **A driver's load (vl_wdrv_1).** The table's load C stands for the line: each load is a lumped C
   with the driver's receiver (its extracted netlist, on supplies of its own, not counted) across it,
   the termination being the part of the real load that is not a capacitance. The load axis is the
   reference wire's C (link/wire.tcl, 0.267 fF/um) at `kit::char line_mm` (0.25-6 mm). A lumped C
   is faster than the distributed wire of the same C: the link's delay is the link bench's figure.
   No `min_capacitance` (the driver works into any shorter line).
3. **A receiver's input (vl_rx_1).** Driven by a source from Vm - S/2 to Vm + S/2 (a ramp whose
   20-80 % time is the table's slew); delay from Vm at the input to 50 % VDD at the output; the output
   tables are ordinary CMOS ones.
4. **A line input's capacitance.** The kit's definition (charge to the 50 % crossing over VDD/2)
   needs a rail-to-rail edge, and a terminated pin also conducts. The characterizer takes the pin's
   small-signal capacitance at Vm from an AC analysis at half the link's rate (500 MHz at 1 Gb/s,
   tech/wire.tcl: a 1010 pattern's fundamental), the imaginary part of the current of a 1 V source in
   series with the pin; rise and fall alike, no range. It depends on frequency: vl_rx_1's falls from
   64 fF at 10 MHz to 30 fF at 1 GHz as its amplifier's Miller part rolls off. The bench measures it
   apart: a 0.5 mV sine about Vm at the same frequency, its current's component in quadrature over four
   periods.
5. **Static current.** `leakage_power` per input state is VDD times the cell's supply current in
   that state: a driver's with its line terminated, a receiver's with its line held at Vm -/+ S/2.
   These are bias currents of tens of uA, not leakage; `cell_leakage_power` is their mean. The
   line current of a state flows from one cell's supply into the other's ground, so it is counted
   once, in the cell whose supply delivers it.
6. **Internal energy.** As for a CMOS cell: per edge, the mean of the charge VDD delivers and the
   charge VSS takes back over the window, each less its own static current of the final state over
   the window, times VDD, less half the load's C x VDD x dV (dV, the line's own swing). It is what
   STA must add to its per-state static power (which switches at the edge) to get the supply's
   energy; a line's current builds up over its edge, so at large loads the driver's value is
   negative. STA's switching power of a line net (C x VDD^2 per cycle) is VDD / dV too high: the
   link's energy per bit is the link bench's figure.
7. **A driver that works only beside another (vl_sdrv_1, the strong driver).** Its `.cms.tcl` names
   a `companion` (vl_wdrv_1): it is characterized, checked by the bench and simulated by funcsim with
   that driver on the same line and the same input, on a supply of its own (not counted), as the
   termination is. Its tables are then the transmitter's delay and transitions, its leakage and
   internal energy its own (the feedback inverter's bias current; the pair's pulse). The two are two
   cells on one net: a router connects both Y pins to the line (the routed test block,
   tests/cases/vl_chain.v, holds the pair). OpenSTA takes such a net as one with parallel drivers: it
   times a path through each driver, combining their drives into each one's delay, and gives the
   loads the larger of the two drivers' slews (the weak one's); the worst path is the weak driver's
   arc. The link's delay is the link bench's (docs/reports/link.md); issue 10 writes down how a user
   times the link in a block.
8. **Settling, and the two decks of a table point.** A line settles to no rail: a point has settled
   when its line moved less than 0.2 % of its own swing over the window's last quarter (a CMOS
   output: within 0.2 % of VDD of its rail). The terminated line's tail has a time constant of
   1-2 ns per pF (the termination's), so a driver's energy windows run to 20-40 ns, while its output
   edge can be 7 ps (vl_sdrv_1 at its smallest load). Each table point is therefore two decks: an
   energy deck over the settling window at a step of a thousandth of it (edges inside it are left to
   ngspice's error control), and then a time deck whose window only sees the output past its far
   slew point, at a tenth of the row's fastest edge. Both are halved in the convergence test
   (tests/stage1/char_converged.tcl: within 0.5 %). One deck at the fine step over the tail had cost
   40-75 CPU-minutes for vl_sdrv_1 alone; the four logic cells now take some 23 CPU-minutes.
9. **What STA's figure means.** The driver's arc ends at its own pin (the near end); STA adds an
   Elmore delay of the line from SPEF, which for a terminated line is not the link's delay. Users
   time the segment from the transmitter's input to the receiver's output with the link delay of the
   datasheet (docs/reports/link.md, per length and corner) as a constraint, and read the Liberty arcs
   for everything else (issue 10 writes this down with the block).

## Still open

- The driver's table is lumped (choice 2); a table indexed by the distributed wire of that C would be
  closer to the use and slower to characterize.
- A one-cell transmitter (weak and strong drawn together) would let STA see one driver per line; the
  library has the two cells on one net (choice 7).
