# Macro layout notes (layout helper -> lead / circuit helper / views helper)

## What exists
- `leaf.py`: `layout_leaf(leaf, pitch=None, orient=None, out_dir, variant, pin_y, pin_edge,
  reserve)` and `draw_leaf(...)`: any static-CMOS `Leaf` -> GDS. Pitch from the compact
  bitcell (`compact.layout_geometry` via `cell_geometry` / `bitcell_pitch`; `leaf_pitch`:
  SLOT_ROWS (4) cell heights for 'row'/'gate' leaves, the cell width for 'column' leaves,
  `column_pitch`). NMOS/PMOS fingers with one gate net share a column; column order by exact
  DP (diffusion sharing); devices wider than the row are folded into fingers (LVS sums them);
  Metal1 vertical per column, one Metal2 track per net, pins on Metal2 (`Metal2.pin/text`),
  VDD/VSS Metal1 rails over the leaf's own tap strips (TAP_H, RAIL_H from rules, no longer
  from the old bitcell). New: `pin_y` puts a pin's track at a given y (a driver's wordline at
  its row's wordline y), `reserve` keeps feed-through tracks free across the whole leaf (the
  other wordlines of the slot), the free tracks fill the gaps between them (`track_grid`); a
  track that cannot be kept raises ValueError.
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
  (gds, cdl, info) from `assembly.build`, on the compact cell (floor plan below);
  `short_decoder_outputs(gds, info, out)` (planted fault: the wordlines of rows 0/1 of the
  first port bridged on Metal2 beside the array -> LVS fails); `open_power_stripe(gds, info,
  out)` (planted fault: the Via4 cuts under the top VDD stripe removed ->
  `signoff.power_pins_connected` fails; the kit LVS cannot see a floating stripe, it purges
  nets without devices); `write_gds` (no time stamps). `info`: `pwr_stripes` [(net, (x1, y1,
  x2, y2))], `pwr_stacks`, `straps`, `wl_jogs`, `blocks` (floor-plan boxes, for pictures).
  Routing (`_route_all`): nets in order (signals by span, then power); a net that fails rips
  up its own wiring and every routed net within RIP_RADIUS x (its failures) of the terminal it
  could not reach, is routed again first, the ripped nets after it; then up to GLOBAL_PASSES
  whole re-routes with the failed nets first. Deterministic: same input -> byte-identical GDS
  (tested in another interpreter with another PYTHONHASHSEED). Row leaves that carry tracks of
  their own (`MacroLayout.leafv`) are GDS cells `<leaf>_t<n>`: the LVS alignment flattens them
  and the schematic's `fb_rowdrv` alike and compares their devices at the top; the compact
  bitcell is flattened the same way (as in the array tests).
- `pex.py`: `extract_macro(gds, cdl, top, out_dir)` -> flat copy without cell labels, kpex 2.5D
  RC, netlist `<top>_pex.spice` + info.json (counts, time). `bench_netlist(pex, m, out)`: the
  kpex netlist wrapped in `.subckt <top>` with the schematic pin order (kpex's port order
  differs); `run_pattern_extracted(m, pex, **kw)`: `bench.run_pattern` on it.
- `signoff.py`: `signoff(variant, rows, cols, out_dir, pex=True, fault=True, png=None)` ->
  dict (layout time/size/area per bit, power stripes joined, DRC errors/rules, LVS match,
  planted short caught, planted open stripe caught, kpex counts/time, ok) and
  `<out_dir>/signoff.json`; `power_pins_connected(gds, info)` (KLayout metal-only netlist,
  Metal1..Metal5 + Via1..Via4: every Metal5 stripe of a net on one net with its Metal1 strap);
  `save_png(gds, png, width_px, blocks)` (kit layer colours, texts hidden, axes in um, the
  floor-plan blocks outlined and named); CLI
  `python -m flenbit.macro.layout.signoff --variant V --rows R --cols C [--png P] [--no-pex]`.
- `route.py` change: `fill_notches` keeps a bridge only where it clears every other net by
  Mn.b (a corner bridge widened to a wire had touched a neighbouring net: 2RW 4x4 M3.b).

## Floor plan (compact cell, switch-over step 6)
Array: the compact cells (`compact.draw_cell`, GDS cell = the cell's name) and a tap row
(`compact.draw_strap`) below row 0 (from y = 0) and above the last row; rows up to
`compact.rows_per_strap` (34 / 28) need no other tap row (rows <= 16 here; more raises
ValueError). Wordlines leave on Metal3 at `g["wl_y"]`, bitlines on Metal2 at `g["tracks"]`.

Row drivers (per port; ports alternate sides: W left, R0 right, R1 left): a compact row
(1.10-1.32 um) holds no N/P transistor pair, so a row leaf spans SLOT_ROWS = 4 cell rows and
drives one of its two middle rows. Slot edges sit between the port's two closest wordlines
(mirrored rows), so a driven wordline is >= TRACK_LO from the leaf rails; two slot grids
staggered by two rows (groups 0 and 1, GROUP_GAP apart for the NWells and two spines), two
drivers side by side per slot, cover every row. A driver's wordline is its own Metal2 track at
its row's wordline y (`pin_y`); the port's other wordlines (and those of the port further out
on that side, 10T: R1 outside W) cross it on reserved tracks; beside the array a Via2 takes
each wordline onto the cell's Metal3 wordline (`VIA_OFF` clears the cell's edge heads).
Block width per port: 4 leaves (2.85 um) + GROUP_GAP + gaps, ~14 um.

Supply: each group's rails (slot edges) run to Metal1 spines on both sides: inner rails (left
VSS, right VDD) to the spine toward the array, outer ones to the next spine or to the macro's
VDD strap (left, Metal1.pin, the VDD trunk under it) / VSS strap (right). The array's lower
tap-row Metal3 rails (VSS left, VDD right) end in a Via1/Via2 stack on the array-side spines.
Every spine runs down to the periphery buses: VDD bus (Metal2, BUS_W2 < Mn.e.w so the router's
Mn.b space holds) and VSS bus (Metal1) under the column levels, Via2 / Via1-Via2 onto the
Metal3 trunks.

Columns: bitline Metal2 stubs below the lower tap row, joined to the column leaves' pins by the
router (as before). Column leaves are one cell width, mirrored like the cell columns, levels
(one per port and leaf kind) abutting: their rails meet on the column edges (VDD even, VSS odd)
and run continuously down to the buses.

Replica column per read port right of the VSS strap: its driver (a row leaf in the port's slot
grid beside the accessed far row, `assembly.replica_row`), the column of cells with its own
tap rows; tied wordlines by a Via2 onto the cell's own Metal2 VDD/VSS line (`_tie_x`), tied
bitlines by a Via2 onto the lower tap row's Metal3 rail of their net; the replica bitline and a
2RW forcing wordline to the router; VSS rail onto the VSS strap, the replica columns' VDD rails
joined into one line ending in a router terminal. Foot: column leaves under the column, gate /
row leaves stacked below.

Below: predecoders (gate leaves, 4 cell rows high) with the first kit standard cells beside them
(top-aligned, VDD rails bridged, VSS through the cells' rail to the VSS trunk), then standard-cell
rows as wide as the macro, the routing channel, the macro pins (Metal3, bottom edge).

## Power pins for a PDN (issue 12) - stripes MOVED over the array
- Four Metal5 stripes, PWR_W = 2.0 um high, across the whole macro width (1 um beyond the
  bounding box at both sides, so the stripes set the macro's x extent), each a `Metal5.pin`
  box (67/2) with `Metal5.text` (67/25) labels "VDD"/"VSS" at both ends.
- Positions (new): both pairs over the array's rows when the rows hold them
  (`stripes_over_array`: rows x H / 2 >= 2 PWR_W + 1.5 Mn_e, i.e. 16 rows): the "top" pair
  (VSS, VDD) centred in the upper half, the "bottom" pair (VDD, VSS) in the lower half. The
  array uses Metal1-Metal3 and no route crosses it vertically, so the stripes cost neither
  height nor router room (over the column periphery or the standard cells they cost the router
  its Metal5: 10T 16x16 needed a global re-route). 4x4: the top pair over the rows, the bottom
  pair in PWR_ZONE under the routing channel as before.
- Joined by construction: over the array by a Via1-Via4 2x2 stack on the VDD strap (left) /
  VSS strap (right); in the zone the VDD trunk carried down + Via3/Via4 stack, the VSS by a
  Via3/Via4 stack at its trunk's foot + a Metal5 drop. Checked by `power_pins_connected`
  (+ planted open of the top VDD stack). Positions: `info["pwr_stripes"]` or the GDS.
- A PDN connects them from above: TopMetal1 stripes crossing them (TopVia1); the macro routes
  on Metal2-Metal5, so a PDN must not put its own Metal4/Metal5 over the macro.
- The Metal1.pin VDD/VSS straps stay (same names): VDD left of the left row drivers, VSS right
  of the right row drivers, each the height of the array and its row drivers (>= the client's
  3 um hook-up bar).
- For the LEF writer (lead): unchanged rules (Metal5 pins, OBS on Metal4/Metal5 too).

## Pins (for the views helper) - CHANGED positions, same names and layers
- Signal pins: Metal3 stubs (Metal3 + Metal3.pin + Metal3.text) on the bottom edge, sorted by
  the mean x of what they connect to, starting right of the VDD trunk. Read positions from the
  GDS/LEF, never assume an order.
- VDD: Metal1.pin strap on the left; VSS: Metal1.pin strap on the right (unchanged).
- A Metal3 corridor above every pin up to the standard cells is kept for that pin's net.

## Status: compact cell (switch-over step 6, 2026-12-16)
`python -m flenbit.macro.layout.signoff --variant V --rows R --cols C --no-pex [--png P]`
(layout + route, kit DRC full deck + --antenna with density/fill of a finished tile set aside
as `flenbit.verify` does, kit LVS `run_lvs.py` deep against the generator's CDL with pins and
labels, planted decoder-output short (LVS must fail), planted open top VDD stripe
(`power_pins_connected` must fail)). Six runs, three at a time on CPUs 5-7 (machine load
~10): times include that sharing.

| macro | before: old banded cell (um) | um2/bit | after: compact cell (um) | um2/bit | DRC | LVS | decoder short | open stripe | layout / DRC / LVS |
|---|---|---|---|---|---|---|---|---|---|
| 8t_1w1r 4x4 | 41.38 x 87.32 | 225.83 | 62.06 x 47.20 | 183.08 | 0 | match | caught | caught | 18 / 85 / 17 s |
| 8t_1w1r 16x16 | 93.48 x 130.78 | 47.76 | 123.33 x 57.53 | **27.72** | 0 | match | caught | caught | 83 / 108 / 26 s |
| 10t_1w2r 4x4 | 62.32 x 114.23 | 444.93 | 93.60 x 63.43 | 371.04 | 0 | match | caught | caught | 43 / 81 / 16 s |
| 10t_1w2r 16x16 | 109.0 x 163.02 | 69.41 | 160.42 x 76.80 | 48.13 | 0 | match | caught | caught | 102 / 110 / 29 s |
| 8t_2rw 4x4 | 55.455 x 122.76 | 425.48 | 81.08 x 64.47 | 326.70 | 0 | match | caught | caught | 75 / 65 / 13 s |
| 8t_2rw 16x16 | 108.56 x 171.18 | 72.59 | 149.34 x 75.71 | 44.17 | 0 | match | caught | caught | 139 / 92 / 23 s |

Metal5 VDD/VSS stripes joined to their straps (`power_pins_connected`) in all six. "before" is
the last sign-off table of the old style (same command). 8t_1w1r 16x16 is under the 30 um2/bit
row (prBoundary, periphery included); the 2-port variants are not (their cells are 1.3-1.5x
larger, their periphery has two port levels and two replica columns). Where the area went
(8t_1w1r 16x16): array 71.2 x 19.8 um, column periphery 13.2 um high (wdrv, rpch, sense:
one level each, was two cell widths for wdrv and sense), row drivers 2 x ~15 um wide, the
Metal5 stripes over the array (they were 11.7 um of height above and below), the first kit
cells beside the predecoders (one standard-cell row less).

Pictures: `reports/macro_<variant>.png` (16x16, kit layer colours, texts hidden, axes in um,
the floor-plan blocks outlined and named).

tests/macro/test_macro_layout.py under `taskset -c 5,6,7` (machine load 7-11), run back to back
with the previous code (`git archive` of the commit before the switch, same command): 181.2 s
before / 178.0 s after; an earlier pair 165.6 / 155.5 s. 4 tests: leaves (DRC + LVS of every
leaf at the compact pitch), leaf re-pitch and track reservation (+ a wordline track too close
to the rail refused), 8t_1w1r 4x4 (DRC, LVS, decoder short, byte-identical GDS in another
interpreter, power stripes + planted open), 8t_2rw 4x4 (same, ports A/B).

Other shapes, same sign-off (after the stripe-pair fix of commit 7883456): 8t_1w1r 8x8 87.73 x
52.63 um DRC 0 / LVS match / both faults caught (before the fix: M5.b 0.16 um between the two
pairs); 10t_1w2r 8x8 and 8t_1w1r 4x16, 8t_2rw 16x4: DRC 0, LVS match, both faults caught.

kpex of the compact-cell 8t_1w1r 4x4 (`pex.extract_macro`, 2.5D RC, default halo, 1 thread):
706 devices, 6173 R, 34197 C, 70 probe labels, 717.5 s, peak 4.25 GB (old layout: 731 / 6199 /
35290 in 1217 s). The extracted netlist (`pex.bench_netlist`) runs the
macro pattern bench (`pex.run_pattern_extracted`, tt): 148 bits compared with the Icarus model,
0 mismatches, 558 s (1 CPU). The 16x16 compact macro was not extracted here.

## Requests to the lead
- CLI/Makefile: `python -m flenbit macro-layout --variant V --rows R --cols C` ->
  `flenbit.macro.layout.signoff.signoff(V, R, C, f"build/macro/{V}_{R}x{C}",
  png=f"reports/macro_{V}.png" if (R, C) == (16, 16) else None)`; print the dict; exit 1 unless
  `res["ok"]`.

- Views after the switch to the compact cell: every committed macro LEF/Liberty is stale (the
  layout sources changed: `test_views_are_current` says so until `python -m
  flenbit.views.macro_views --all`). The 4x4 8t_1w1r LEF changes: SIZE 41.68 x 87.32 -> 62.06 x
  47.20 um (checked here with `macro_views.macro_lef` on the signed-off GDS, not committed);
  same 17 pins, same layers (signal pins Metal3 on the bottom edge, x positions changed; VDD /
  VSS Metal1 straps at the left / right of the row drivers, now the height of the array and its
  row drivers; the Metal5 stripes now lie over the array rows, both pairs at 16x16, the top pair
  at 4x4 with the bottom pair under the channel).
- README: the bitcell section names `layout.bitcell.layout_cell`, which is gone: the cell
  layout is `flenbit.layout.compact` (`compact.layout_cell(cell)` draws the sign-off unit, the
  cell on its tap row), the macro tiles the compact cell (`flenbit.macro.layout`), and the
  macro area at 16x16 is 27.7 (8t_1w1r) / 48.1 (10t_1w2r) / 44.2 (8t_2rw) um2/bit.

## Requests to the circuit helper
- `bench.run_pattern(m, ..., netlist=None)`: take the netlist path to include (the extracted
  one from `layout.pex.bench_netlist`) instead of writing the schematic one; until then
  `layout.pex.run_pattern_extracted` swaps `bench.write_netlist` for the call.
- keep leaf transistor widths <= ~0.6 um per finger for column leaves (or give ng); a column
  leaf must route in ONE cell width now (4.45-5.60 um): `MacroLayout.pitch_of` raises
  ValueError naming the leaf otherwise. Row leaves get a 4-row slot (4.4-5.3 um) with 3-7
  tracks taken by other wordlines: a row leaf with more than A, B, one internal net and WL
  may not route (ValueError from `leaf.draw_leaf`).
- new instance groups need a place in `macro.py` (an unknown group raises
  NotImplementedError naming the instances).
