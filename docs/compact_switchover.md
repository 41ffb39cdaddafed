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
