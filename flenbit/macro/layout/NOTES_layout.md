# Macro layout notes (layout helper -> lead / circuit helper / views helper)

## What exists
- `leaf.py`: `layout_leaf(leaf, pitch=None, orient=None, out_dir, variant, pin_y, pin_edge)` and
  `draw_leaf(...)`: any static-CMOS `Leaf` -> GDS. Pitch from the bitcell
  (`leaf_pitch(leaf, variant)`: height for 'row'/'gate'; for 'column' leaves the smallest
  multiple of the bitcell width the leaf routes in, `column_pitch`). NMOS/PMOS fingers with one
  gate net share a column; column order by exact DP (diffusion sharing); devices wider than the
  row are folded into fingers (LVS sums them); Metal1 vertical per column, one Metal2 track per
  net, pins on Metal2 (`Metal2.pin/text`), VDD/VSS Metal1 rails with tap strips.
- `route.py`: grid maze router on Metal2-Metal5 (H/V/H/V), non-uniform grid through every
  terminal, exact spacing bookkeeping per node/edge, weighted A* in a window then the whole
  grid (capped at MAX_EXPAND states), close-via merge and notch fill. Every shape a net's
  routing adds is recorded, so a net can be ripped up (`Router.rip`).
- `macro.py`: `layout_macro(variant, rows, cols, out_dir, faults=(), layout_faults=())` ->
  (gds, cdl, info) from `assembly.build`; `short_decoder_outputs(gds, info, out)` (planted
  fault: wordlines of rows 0/1 of the first port bridged -> LVS fails); `write_gds` (no time
  stamps).
  Routing (`_route_all`): nets in order (signals by span, then power); a net that fails rips
  up its own wiring and every routed net within RIP_RADIUS x (its failures) of the terminal it
  could not reach and of the groups it had connected, is routed again first, the ripped nets
  after it. Deterministic: same input -> byte-identical GDS (tested in another interpreter
  with another PYTHONHASHSEED).
- `pex.py`: `extract_macro(gds, cdl, top, out_dir)` -> flat copy without cell labels, kpex 2.5D
  RC, netlist `<top>_pex.spice` + info.json (counts, time). `bench_netlist(pex, m, out)`: the
  kpex netlist wrapped in `.subckt <top>` with the schematic pin order (kpex's port order
  differs); `run_pattern_extracted(m, pex, **kw)`: `bench.run_pattern` on it.
- `signoff.py`: `signoff(variant, rows, cols, out_dir, pex=True, fault=True, png=None)` ->
  dict (layout time/size/area per bit, DRC errors/rules, LVS match, planted short caught,
  kpex counts/time, ok) and `<out_dir>/signoff.json`; CLI
  `python -m flenbit.macro.layout.signoff --variant V --rows R --cols C [--png P] [--no-pex]`.

## Floor plan
Ports alternate sides: W left, R0 right, R1 left (10t). The first port of a side sits next to
the array (wordlines by construction: Metal2 jog in the gap); a second port on a side sits
further out and its wordlines are routed (Metal3/4 over the inner drivers) to Metal2 stubs at
the array edge (gap widened by OUTER_WL_ROOM). Replica columns right of the VSS strap; column
periphery levels under the array; predecoders, kit standard-cell rows below; macro pins last.

## Pins (for the views helper) - CHANGED positions, same names and layers
- Signal pins: Metal3 stubs (Metal3 + Metal3.pin + Metal3.text) on the bottom edge, as before.
  Their x ORDER changed: pins are now sorted by the mean x of what they connect to (shorter,
  uncrossed routes), and start at the left edge of the standard cells (not left of the VDD
  strap). Read positions from the GDS/LEF, never assume an order.
- VDD: Metal1.pin strap on the left; VSS: Metal1.pin strap on the right (unchanged).
- A Metal3 corridor above every pin up to the standard cells is kept for that pin's net.

## Status (2026-12-16, shared 8-core machine under load; kit DRC = full deck + --antenna)
| macro | layout+route | DRC | LVS | decoder short | kpex | size (um) | um2/bit |
|---|---|---|---|---|---|---|---|
| 8t_1w1r 4x4 | 15-35 s | 0 | match | caught | 731 X / 6199 R / 35290 C, 1217 s | 39.0 x 88.1 | 215 |
| 8t_1w1r 16x16 | 16 s | 0 (44 s) | match (9 s) | caught | not finished: flat 2.5D stopped after 42 min at 11 GB | 92.6 x 127.7 | 46.2 |
| 10t_1w2r 4x4 | 35-41 s | 0 (45 s) | match (7 s) | caught | - | 60.4 x 115.0 | 434 |
| 10t_1w2r 16x16 | 766 s (one global re-route pass; loaded machine) | 0 (48 s) | match (7 s) | not run | - | 118.1 x 160.0 | 73.8 |
| 8t_2rw | waits for the circuit side (assembly raises) | | | | | | |

- The extracted 4x4 (kpex netlist wrapped by `bench_netlist`) runs in `bench.run_pattern`:
  checkerboard + inverse, 10 cycles, 36 reads compared with Icarus, 0 mismatches, 2487 s.
- kpex's own LVS of the flat copy reports "Netlists don't match" (it does not combine the
  folded fingers: 731 device cards vs 614 devices after combination in the kit LVS); the
  extraction still completes with all macro pins as ports.
- 16x16 kpex: the flat 2.5D run grows past 11 GB and 40 min; needs `--halo` or a hierarchical
  (per-block) extraction - not done.
- 10t 16x16 routing is fragile: with standard-cell gaps 0.96 um one net (a VDD-tied kit-cell
  pin walled in by its neighbours' pads) stays unrouted; the gap-0 placement routes.
- tests/macro/test_macro_layout.py: 3 tests, 76-90 s on 2 cores (taskset), up to 165 s
  when the machine is loaded.
- Area is over the 30 um2/bit row: the column periphery (5 levels, wdrv and sense need 2
  bitcell widths) and 5 standard-cell rows dominate the height.

## Requests to the lead
- CLI/Makefile: `python -m flenbit macro-layout --variant V --rows R --cols C` ->
  `flenbit.macro.layout.signoff.signoff(V, R, C, f"build/macro/{V}_{R}x{C}",
  png=f"reports/macro_{V}.png" if (R, C) == (16, 16) else None)`; print the dict; exit 1 unless
  `res["ok"]`.

## Requests to the circuit helper
- `bench.run_pattern(m, ..., netlist=None)`: take the netlist path to include (the extracted
  one from `layout.pex.bench_netlist`) instead of writing the schematic one; until then
  `layout.pex.run_pattern_extracted` swaps `bench.write_netlist` for the call.
- keep leaf transistor widths <= ~0.6 um per finger for column leaves (or give ng).
- new instance groups need a place in `macro.py` (an unknown group raises
  NotImplementedError naming the instances).
