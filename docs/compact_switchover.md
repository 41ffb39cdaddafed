# Making the compact bitcell style the default (issue 15, left for the next session)

Written by the engineer who drew `flenbit/layout/compact.py`. The compact cell keeps
`g["width"]`, `g["height"]`, `g["wls"]`, `g["tracks"]`, the array tiler's mirroring (rows M0,
columns M90) and the array pin names. It changes: wordlines on Metal3 (y from `g["wl_y"]`),
bitlines on Metal2, VDD/VSS as vertical Metal2 lines (`g["rails"]`) joined in tap rows
(`draw_strap`, at least every `rows_per_strap` rows), no taps inside the cell.

1. `layout/array.py`: `draw_array` returns `compact.draw_array(cell, ly, rows, cols)`; in
   `layout_array(flat=True)` strip texts from `<cell>_bit` and `<cell>_strap`.
2. `layout/faults.py`: use the `fault_*` functions of `compact_signoff` (same FAULTS keys).
3. `check.py` area bench: `compact.cell_area(cell)["amortised"]` (or `["area"]`).
4. `pex.py`: `layout_cell` from `.layout.compact`; add `layout/compact.py` to the stamp.
5. `views/lef.py`: `compact.draw_cell` / `compact.draw_array`; regenerate the committed LEFs.
6. `macro/layout/leaf.py` and `macro.py`: pitch from `compact.layout_geometry`, wordlines on
   Metal3 at `g["wl_y"]`, bitlines on Metal2, strap rows inserted; the leaves' rail and tap
   strip must be redesigned (the cell has no horizontal rails).
7. `tests/test_layout.py`, `tests/test_handover.py`: imports from `compact`,
   `compact_signoff.fault_*`; `tile_2x2(cell, out_dir)` and `cell_area(cell)` signatures.
8. Remove the old style (`bitcell.py`), then re-check every spec row after extraction at
   tt/ff/ss (`make check-pex`) and update the pre/post table.

## Status (helper H4, 2026-12-16)

Done: steps 1-5 and 7, and step 8 for everything at cell and array level.

1. `layout/array.py` is a thin wrapper: `draw_array` = `compact.draw_array` (tap row below
   row 0 and above the top row), `layout_array(flat=True)` strips the texts of `<cell>_bit`
   and `<cell>_strap`; `_trans`, `array_name`, `pin_names`, `array_cdl` unchanged.
2. `layout/faults.py` is the one fault module (the former `compact_signoff.fault_*`, same
   FAULTS keys); `compact_signoff.fault_jobs` uses it.
3. `check.py` area bench: `area` = `compact.cell_area(cell)["amortised"]` (tap row shared by
   `rows_per_strap` rows), plus `cell_pitch_area`, `cell_width(_um)`, `cell_height(_um)`.
4. `pex.py`: `compact.layout_cell` (the cell on its tap row); `compact.py` and
   `compact_rules.py` in the stamp. Two changes the compact cell needed: the bare net name is
   forced onto the NMOS diffusion node (kpex named the PD2 gate poly `Q`), and resistors
   below 1 ohm are shorted (the compact unit had 41 of them; same figures, 1.6x faster
   read-swing bench).
5. `views/lef.py`: `compact.draw_cell` / `array.draw_array`; committed cell and array LEFs
   regenerated (macro LEF section untouched).
7. Tests: `test_layout.py` is the kit sign-off of the compact cell (units, 2x2 tiles, 3 CI
   sizings, 5 faults on every variant); `test_compact.py` keeps the geometry-only checks;
   `test_handover.py` swaps Metal3 wordline labels for its array fault.
8. `bitcell.py` is NOT removed: the macro (step 6, another helper) still imports it. Its
   docstring says so; nothing outside `flenbit/macro` imports it. Remove it with step 6.
