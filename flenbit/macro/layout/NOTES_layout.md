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
  grid (capped at MAX_EXPAND states), close-via merge, notch fill and neck patch. Every shape
  a net's routing adds is recorded, so a net can be ripped up (`Router.rip`).
  Changes for 8t_2rw (they also made 10t 16x16 route in ~1 min instead of 13):
  - after a via the wire must run PITCH on the new layer; through a dense part of the grid
    (grid lines 5-50 nm apart around a standard cell's pins) no single step is that long, so
    a pin between two close pins could never be left: `_neighbors` now also offers the jump to
    the first node >= PITCH away along the run (all nodes and edges between checked free).
    State stays (layer, i, j, fresh: bool): an exact "wire owed" float made the search 10x
    slower.
  - terminal pads are reserved with a look-ahead (`macro._reserve_terminals`): a pad is taken
    back if it leaves a nearby unreserved group of another net without an alternative a wire
    can leave (`Router.escapes`: >= ESCAPE_NODES places reachable).
  - `Router._joined`: a group whose pad the net's own wiring has walled in counts as connected
    when that wiring touches the fixed shape under the terminal (a replica tie stub).
  - notch bridges fill the gap exactly (no widening into the gap direction, which left a
    diagonal neck < M2.a at the bridge's corners); `fix_necks` covers a Z joint of two same-net
    wires overlapping by < Mn.a with their bounding box where that is clear of other nets.
- `macro.py`: `layout_macro(variant, rows, cols, out_dir, faults=(), layout_faults=())` ->
  (gds, cdl, info) from `assembly.build`; `short_decoder_outputs(gds, info, out)` (planted
  fault: wordlines of rows 0/1 of the first port bridged -> LVS fails);
  `open_power_stripe(gds, info, out)` (planted fault: the Via4 cuts under the top VDD stripe
  removed -> `signoff.power_pins_connected` fails; the kit LVS cannot see a floating stripe, it
  purges nets without devices); `write_gds` (no time stamps). All three variants, 8t_2rw
  included (ports A and B, each ADDR/EN/WE/D/Q; A's row drivers left, B's right).
  `info` now also has `pwr_stripes` [(net, (x1, y1, x2, y2))], `pwr_stacks`, `straps`.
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
  dict (layout time/size/area per bit, power stripes joined, DRC errors/rules, LVS match,
  planted short caught, planted open stripe caught, kpex counts/time, ok) and
  `<out_dir>/signoff.json`; `power_pins_connected(gds, info)` (KLayout metal-only netlist,
  Metal1..Metal5 + Via1..Via4: every Metal5 stripe of a net on one net with its Metal1 strap); CLI
  `python -m flenbit.macro.layout.signoff --variant V --rows R --cols C [--png P] [--no-pex]`.

## Floor plan
Ports alternate sides: W left, R0 right, R1 left (10t). The first port of a side sits next to
the array (wordlines by construction: Metal2 jog in the gap); a second port on a side sits
further out and its wordlines are routed (Metal3/4 over the inner drivers) to Metal2 stubs at
the array edge (gap widened by OUTER_WL_ROOM). Replica columns right of the VSS strap; column
periphery levels under the array; predecoders, kit standard-cell rows below; macro pins last.
Standard-cell rows are now as wide as the macro above them (array, row drivers, replica
columns and their foot leaves: `std_right`), not only the array + row drivers: 4x4 2RW 14 -> 6
rows. Replica columns of two read ports now sit side by side (`REP_FEET_STACKED`): the second
port's foot leaves (predecoder, row driver, wordline load, precharge, detector) go under the
first port's instead of beside them (10t 16x16 76.5 -> 69.4 um2/bit, 2RW 83.0 -> 72.6).
Power stripes (below): two Metal5 stripes above the array (VSS, then VDD at the top edge) and
two under the standard cells / channel (VSS, then VDD just above the signal-pin stubs).

## Power pins for a PDN (issue 12) - NEW
- Four Metal5 stripes, PWR_W = 2.0 um high, across the whole macro width (prBoundary left to
  right edge: the stripes set the macro's x extent), each a `Metal5.pin` box (67/2) with
  `Metal5.text` (67/25) labels "VDD"/"VSS" at both ends:
  top: VSS at y = (array/replica top) + BLOCK_GAP, VDD Mn_e (0.24) above it, its top = the
  macro's top edge; bottom: VDD PWR_ZONE band above the pin stubs (VDD lower, VSS Mn_e above).
  Positions: `info["pwr_stripes"]` or read from the GDS (Metal5.pin shapes + labels).
- Joined by construction: top VDD <- VDD Metal1 strap carried up + Via1-Via4 2x2 stack; top
  VSS <- VSS strap likewise; bottom VDD <- VDD Metal3 trunk carried down + Via3/Via4 stack;
  bottom VSS <- Via3/Via4 stack on the VSS trunk's foot + a Metal5 drop (PWR_PAD wide).
  Checked by `power_pins_connected` (+ planted open).
- A PDN connects them from above: TopMetal1 (vertical in the kit tech LEF) stripes over the
  macro cross the horizontal Metal5 stripes -> `add_pdn_connect -layers {Metal5 TopMetal1}`
  (TopVia1). The routing inside the macro uses Metal2-Metal5, so a PDN must not put its own
  Metal4/Metal5 over the macro; the kit SRAMs expose Metal4 vertical stripes instead
  (RM_IHPSG13_*.lef: `PIN VDD! USE POWER; LAYER Metal4; RECT ...`), ours are Metal5
  horizontal because our router's Metal4 is horizontal and Metal5 vertical.
- The Metal1.pin VDD/VSS straps stay (same names), so today's client hook-up still works.
- For the LEF writer (flenbit/views/lef.py, lead): `macro_lef` must read the labels on
  Metal5 too: `read_pins(ly, top, layers=("Metal1", "Metal2", "Metal3", "Metal5"))` (the layer
  map already has Metal5.pin/.text); emit VDD as `USE POWER`, VSS as `USE GROUND`, each with
  two `PORT LAYER Metal5 ; RECT x1 y1 x2 y2 ;` (the stripe boxes, in the LEF frame) plus the
  Metal1 strap port; and OBS must cover Metal4 and Metal5 as well (the router uses both;
  Metal5 OBS less the stripe pins), else a flow will route over the macro on Metal4/5.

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
| 8t_2rw | see the new table below | | | | | | |

- The extracted 4x4 (kpex netlist wrapped by `bench_netlist`) runs in `bench.run_pattern`:
  checkerboard + inverse, 10 cycles, 36 reads compared with Icarus, 0 mismatches, 2487 s.
- kpex's own LVS of the flat copy reports "Netlists don't match" (it does not combine the
  folded fingers: 731 device cards vs 614 devices after combination in the kit LVS); the
  extraction still completes with all macro pins as ports.
- 16x16 kpex: the flat 2.5D run grows past 11 GB and 40 min; needs `--halo` or a hierarchical
  (per-block) extraction - not done.
- 10t 16x16 routing is fragile: with standard-cell gaps 0.96 um one net (a VDD-tied kit-cell
  pin walled in by its neighbours' pads) stays unrouted; the gap-0 placement routes.
- tests/macro/test_macro_layout.py: now 4 tests (+ 8t_2rw 4x4: DRC, LVS, decoder short, pin
  labels = macro pins, power stripes + planted open); 166-190 s on 2 cores (taskset -c 4,5)
  on the loaded machine (2RW test 85-95 s, 1W1R test 49-57 s, leaves 32-37 s).
- Area is over the 30 um2/bit row: the column periphery (5 levels, wdrv and sense need 2
  bitcell widths) and 5 standard-cell rows dominate the height.

## Status after the 2RW / power-stripe changes (2026-12-16, 2 cores via taskset, machine loaded)
`python -m flenbit.macro.layout.signoff --variant V --rows R --cols C --no-pex [--png P]`
(layout, kit DRC full deck + --antenna with 1 thread, LVS, decoder short, open VDD stripe).
Every earlier row above is superseded (layouts changed: stripes, wider standard-cell rows).

| macro | layout+route | size (um) | um2/bit | DRC | LVS | decoder short | open stripe | power joined |
|---|---|---|---|---|---|---|---|---|
| 8t_1w1r 4x4 | 27.3 s | 41.38 x 87.32 | 225.83 | 0 (95.6 s) | match (21.0 s) | caught | caught | True |
| 8t_1w1r 16x16 | 49.5 s | 93.48 x 130.78 | 47.76 | 0 (104.7 s) | match (19.4 s) | caught | caught | True |
| 10t_1w2r 4x4 | 124.0 s | 62.32 x 114.23 | 444.93 | 0 (89.6 s) | match (14.9 s) | caught | caught | True |
| 10t_1w2r 16x16 | 100.0 s | 109.0 x 163.02 | 69.41 | 0 (110.2 s) | match (22.3 s) | caught | caught | True |
| 8t_2rw 4x4 | 99.3 s | 55.455 x 122.76 | 425.48 | 0 (101.7 s) | match (17.5 s) | caught | caught | True |
| 8t_2rw 16x16 | 226.7 s | 108.56 x 171.18 | 72.59 | 0 (101.2 s) | match (18.9 s) | caught | caught | True |

Times: layout and DRC ran while two kpex extractions shared the same 2 cores (load 12-14 on
8 cores); with only one kpex beside them (previous commit, replica feet side by side) 2RW 16x16 took
74 s layout and 68 s DRC.

kpex (signoff without --no-pex, default options, 3 threads on the same 2 cores): 8t_2rw 4x4
(layout of commit ccf0abc, 56.08 x 122.76 um; the later commits changed only the replica-foot
placement and walled-in-group handling, not the 4x4 2RW's devices) 1156 devices, 10778 R,
61209 C in 2405 s, all else of that run as in the table (DRC 0, LVS match, both faults caught).
Not re-run for the other variants (4x4 ~20-40 min each; 16x16 flat did not finish before).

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
