# Macro layout notes (layout helper -> lead / circuit helper)

## What exists
- `leaf.py`: `layout_leaf(leaf, pitch=None, orient=None, out_dir, variant, pin_y, pin_edge)` and
  `draw_leaf(...)`: any static-CMOS `Leaf` -> GDS. Pitch from the bitcell
  (`bitcell_pitch(variant)`: height for 'row'/'gate', width for 'column'; column leaves drawn
  `R90`). NMOS/PMOS fingers with one gate net share a column; column order by exact DP
  (diffusion sharing); devices wider than the row are folded into fingers (LVS sums them);
  Metal1 vertical per column, one Metal2 track per net (backtracking router), pins on Metal2
  (`Metal2.pin/text`), VDD/VSS Metal1 rails with p+/n+ tap strips (same rail heights as the
  bitcell). Raises ValueError if a leaf cannot be routed in its pitch (the macro then takes
  2x, 3x... the bitcell width for that column leaf and staggers it).
- `route.py`: grid maze router on Metal2-Metal5 (H/V/H/V), non-uniform grid through every
  terminal, exact spacing bookkeeping per node/edge, weighted A*, rip-up-and-retry of failed
  nets, close-via merge and notch fill.
- `macro.py`: `layout_macro(variant, rows, cols, out_dir, faults=(), layout_faults=())` ->
  (gds, cdl, info) from `assembly.build`; `short_decoder_outputs(gds, info, out)` (planted
  fault: wordlines of rows 0/1 of the first port bridged -> LVS fails).
- `pex.py`: `extract_macro(gds, cdl, top, out_dir)` -> flat copy without cell labels, kpex 2.5D
  RC (uses `flenbit.pex._run_kpex`), netlist `<top>_pex.spice` + info.json (counts, time).

## Status (8t_1w1r)
- all circuit-helper leaves + inv/nand2/nand3: DRC 0, LVS match (each ~15 s DRC, ~4 s LVS).
  fb_wdrv and fb_sense need 2 bitcell widths (staggered on two levels); the rest 1 width.
- 4x4 macro: LVS match; DRC 0-5 depending on the routing run (last runs: 1 via / a few M2.b
  notches left at times - see report); layout+route ~35-40 s, DRC ~35 s, LVS ~6 s.
- 16x16: placement ok; routing of the 16x16 grid was still running at hand-over (slow Python
  A*); not signed off.
- 10t_1w2r: needs two ports' row drivers on one side (raises NotImplementedError);
  8t_2rw: assembly has no rw ports yet.

## Requests to the lead
- `flenbit/layout/rules.py`: add `NW_b = _r("NW_b")` (macro.py reads it with `R._r`).
- `flenbit/verify.run_drc`: a `threads`/`density_thr` argument (TOOLS.md) so that tests running
  several DRC jobs can limit threads.
- CLI/Makefile: `python -m flenbit macro-layout --variant V --rows R --cols C` ->
  `flenbit.macro.layout.macro.layout_macro(...)`, then `verify.run_drc/run_lvs` on the result,
  `pex.extract_macro` for the RC netlist, `layout.bitcell.save_png` for the picture.
- tests/macro/test_macro_layout.py: leaves (DRC+LVS), re-pitch, 4x4 DRC+LVS + decoder short.

## Requests to the circuit helper
- keep leaf transistor widths <= ~0.6 um per finger for column leaves (or give ng): wider
  fingers are folded automatically, but 1-width column leaves route better when small.
- new instance groups need a place in `macro.py` (an unknown group raises
  NotImplementedError naming the instances).
