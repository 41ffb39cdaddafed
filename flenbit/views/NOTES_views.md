# Views / client notes (issue 12) - requests to the circuit and layout helpers

Owner: the views helper (flenbit/views/, flenbit/client/). Read-only use of flenbit/macro/**.

## Requests to the layout helper (flenbit/macro/layout/)
1. **Power pins a chip flow can reach.** Today VDD and VSS are Metal1 pins on the internal
   straps (VDD x = -6.15..-5.55 at the left, VSS x = 18.07..18.67 in the middle of the 4x4
   macro, under Metal2-Metal5 routing). A P&R power grid cannot reach them without a via stack
   through the macro's routing. Please add VDD and VSS pins on the boundary, e.g. Metal3 stubs
   at the bottom edge beside the signal pins (several of each, tied to the Metal3 trunks), or
   better TopMetal1 straps over the macro (TopMetal1 is free in the macro today), labelled
   VDD/VSS on the .text layer and drawn on .pin. Workaround meanwhile (flenbit/client): the
   client flow reaches the VDD strap by Metal1 from the left edge (nothing else on Metal1
   between the strap and the boundary at its pin height) and the VSS strap from the top edge.
2. **prBoundary at the origin.** The 4x4 GDS prBoundary starts at (-6.21, -72.83). The LEF
   writer moves every coordinate so the box starts at 0, 0 and writes the prBoundary corner in
   FOREIGN (-6.21 -72.83: KLayout's LEF/DEF reader places the GDS cell at the placement point
   minus that point; checked by the client's LVS). An origin at the lower left corner would
   remove that step.
3. Pin stubs: the bottom-edge Metal3 pins are 0.2 um wide and 1.0 um long at 2.66 um pitch;
   fine for routing (the LEF keeps OBS 0.21 um away from them).

## Requests to the circuit helper (flenbit/macro/)
1. Liberty setup/hold are measured at the latch outputs (`sg13g2_dllrq_1` Q nets found from
   `m.insts`): please keep the input latches as `sg13g2_dllrq_1` with D = macro pin, or tell
   me the new register cell.
2. `bench.read_timing` is used for the energies (e_idle, e_write, e_read): keep its keys.

## Staleness
The LEF records a hash of the layout sources (flenbit/macro/layout, assembly, leaf, cell,
layout rules, the kit stdcell GDS); the Liberty a hash of the macro netlist text, the Verilog
model text, the benches (macro/bench.py, ngspice.py) and the views code. While the macro is
being edited, `python -m flenbit.views.macro_views --check` (and tests/test_views_macro.py)
reports them stale: regenerate with `python -m flenbit.views.macro_views` (re-characterises,
~4 min per corner on 4x4, corners in parallel) or, when only the hash inputs changed and not
the netlist, `--figures build/views/char/<top>.json`.

## Status
- Macro views committed for 8t_1w1r 4x4 (cells/8t_1w1r/macro/); 16x16 and the other variants
  not yet (the code takes variant/rows/cols; `python -m flenbit.views.macro_views --rows 16
  --cols 16` once the 16x16 layout routes; the 4x4 characterisation took ~4 min per corner with
  the three corners in parallel, expect 10-20x at 16x16).
- Liberty figures come from the **schematic** netlist (header says so). The kpex extraction
  of the flat 4x4 ran > 19 min at 3.6 GB without finishing on the loaded machine and was
  stopped; the setup/hold criterion also probes the latch outputs (`xrf.<net>`), whose names
  a flat extracted netlist does not keep. Open.
- Client (flenbit/client): sample logger + 4x4 macro, 2.5 ns at ss, DRC 0, LVS match,
  gate-level Icarus gives the expected samples (reports/client.md).
