# Macro circuit notes (for the layout helper and the lead)

Source of truth: `flenbit/macro/leaf.py` (leaf transistor lists and sizes) and
`flenbit/macro/assembly.py` (`build(variant, rows, cols) -> Macro`, every instance with its
nets; `macro_netlist(variant, rows, cols) -> (spice, cdl, top, pins)`). Read sizes and pins
from there, never from this file. Top subcircuit: `fb_rf_<variant>_<R>x<C>`.

## Top pins (8t_1w1r)
`CLK, WADDR0..WADDR<a-1>, WEN, D0..D<C-1>, RADDR0..RADDR<a-1>, REN, Q0..Q<C-1>, VDD, VSS`
(a = log2(rows)). 10t_1w2r has read ports `R0`, `R1`: `R0ADDR<i>, R0EN, Q0_<c>`,
`R1ADDR<i>, R1EN, Q1_<c>`.

8t_2rw (two read/write ports A and B, one operation per port and cycle):
`CLK, AADDR<i>, AEN, AWE, DA_<c>..., QA_<c>..., BADDR<i>, BEN, BWE, DB_<c>..., QB_<c>..., VDD, VSS`.
On the rising edge: EN & WE writes D<P> into row ADDR; EN & !WE reads the row onto Q<P>
(Q holds otherwise). Read of a row that the other port writes in the same cycle: Q = X.
Both ports writing one row in one cycle: bits where DA and DB agree are written, the others
are X. The Verilog model (flenbit/macro/verilog.py) says exactly this.

## Instance groups (`Inst.group`, `Inst.port`, `Inst.row`, `Inst.col`)
| group | what | placement |
|---|---|---|
| `array` | bitcell `XC<r>_<c>` | row r, column c; cells abut as in `layout/array.py` |
| `replica` | bitcell `XR<port>_<r>` of the replica column of read port `<port>` | an extra column beside the array, rows 0..R-1. Its read wordline is NOT the row's: the far row's (`assembly.replica_row(rows)` = rows-1) RWL is net `<t>rwlr`, the other rows' RWL are tied to VSS; its WWL is tied to VDD, WBL/WBLB tied to VSS/VDD. So the replica column must not share the row wordline wires with the array (break the abutment, e.g. a gap or cut wordlines) |
| `row` | `fb_rowdrv` `XRD_<port><r>`: one per row and port | pitch-matched to the cell height, at the row's end; W port and R port drivers may sit on opposite sides |
| `column` | per column and port: `fb_wdrv` (write port), `fb_rpch` + `fb_sense` (read port) | pitch-matched to the cell width, below/above the column |
| `replica_col` | `fb_rpch`, `fb_rdet`, `fb_rowdrv` (replica WL driver, B=VDD), `fb_predec<n>_en` copy (address tied to VSS), `fb_wlload_*` (replica WL load) | at the foot/side of the replica column |
| `predec` | `fb_predec<n0>_en` (enabled group, low address bits) and `fb_predec<n1>` (high bits) per port | free-standing gates near the row drivers |
| `inreg` | kit `sg13g2_dllrq_1` input latches (address, enable, data) | free, by reference to the kit |
| `ctrl` | kit gates (`sg13g2_buf_2/8`, `and2_2`, `nand2_2`, `nor2_2`, `or2_2`, `inv_8`; the planted fault adds `inv_1`) - the list is `STDCELLS` in assembly.py | free, by reference to the kit |

## 8t_2rw: what is new for the layout (assembly._rw_port)
- per column and port P (A, B): `fb_rwdrv` (column) `XWD_<P><c>`: `D WE PCHB BL BLB VDD VSS` -
  PMOS precharge of BL and BLB (gate PCHB) + pull-down write driver (WE & !D pulls BL,
  WE & D pulls BLB) + the D inverter; BL/BLB = `<p>bl_<c>`/`<p>blb_<c>`, D = `<p>d_<c>`,
  WE = `<p>wdrv`, PCHB = `<p>pchb`. And `fb_sense` `XSA_<P><c>` on `<p>bl_<c>` (as 8T's). No
  `fb_wdrv`, no column `fb_rpch` for rw ports (the precharge is inside fb_rwdrv).
- both ports have row drivers (`XRD_A<r>`, `XRD_B<r>`, wordlines `awl_<r>`, `bwl_<r>`), as the
  10T's two read ports (one on each side, or both on one side as you did for the 10T).
- a replica column per port (`XRA_<r>`, `XRB_<r>`, group `replica`): own port's WL = `<p>rwlr`
  (far row, replica_row) / VSS, BL = `<p>rblr`, BLB = VDD; the OTHER port's WL = `<p>rfrc` (far row) / VSS,
  its BL = VSS, BLB = VDD (forces Q = 0 between reads). `<p>rfrc` comes from kit
  `sg13g2_inv_1` `XRFRC_<P>` (group `ctrl`, input `<p>rwlr`). Replica foot as 8T:
  `XRPRE_<P>`, `XRRD_<P>`, `XRWLL_<P>` (`fb_wlload_wla_<n>` / `fb_wlload_wlb_<n>`: 2 gates
  per cell, both access NMOS of the port), `XRPC_<P>` (`fb_rpch`), `XDET_<P>` (`fb_rdet`).
- per port input latches also for WE (`XREG_<P>WE`) and D (`XDREG_<P><c>`); control gates
  (kit): and2 `XWR_/XRDOP_/XWWL_/XWE0_/XRACT_`, inv_1 `XWEB_`, nand2 `XRACTN_/XSAE0_`,
  nor2 `XRWLEN_`, or2 `XWLEN_/XPCH0_`, buf_8 `XWE1_/XPCH1_`, inv_8 `XSAE1_`. Internal write-driver enable net is `<p>wdrv` (`<p>we` would be the pin `<P>WE` to SPICE and CDL: case-insensitive).
- group `load` (`XWLL_<port><r>`, leaf `fb_wlload_*`) exists only with
  `build(..., wl_load_cols=N)`, a CI test fixture (4 rows with a 16-cell wordline load): never
  laid out; the layout may raise NotImplementedError for it.

## Leaf cells (kind, pins, role)
- `fb_rowdrv` (row): `A B WL VDD VSS` - NAND2 + inverter. A = enabled predecoder output
  (`<t>p0_<k>`), B = static predecoder output (`<t>p1_<k>`), WL = wordline `<t>wl_<r>`
  (`wwl_<r>` write, `rwl_<r>` read).
- `fb_wdrv` (column): `D WE BL BLB VDD VSS` - inverter + 2 NAND2. WE high: BL = D, BLB = !D;
  WE low: both at VDD (this is the write-bitline conditioning). D = latched data `wd_<c>`,
  WE = `wwe`, BL/BLB = `wbl_<c>`/`wblb_<c>`.
- `fb_rpch` (column): `BL PCHB VDD` - one PMOS precharge. BL = `rbl_<c>` (or the replica
  bitline `rrblr`), PCHB = `rpchb`.
- `fb_sense` (column): `BL SAE Q VDD VSS` - local inverter SAE->SAEB, clocked inverter
  (skewed high trip) from BL into latch node L, output inverter Q = !L, clocked keeper.
  BL = `rbl_<c>`, SAE = `rsae`, Q = top pin `Q<c>`.
- `fb_rdet` (column, replica foot): `BL DONE VDD VSS` - skewed low-trip inverter on the
  replica bitline; DONE = `rdone`.
- `fb_predec1_en`, `fb_predec2_en` (gate): `A0 [A1] EN P0..P3 VDD VSS` - NAND(+EN) + inverter
  per output; `fb_predec1`, `fb_predec2` (gate): without EN.
- `fb_wlload_<wl>_<n>` (row, beside the replica WL driver): `WL VSS` - n NMOS gates on WL,
  drain/source on VSS (the gate load of n-1... cols-1 cells), so the replica WL rises like a
  full row.

## Decoder split
abits = log2(rows); group 0 = low ceil(abits/2) bits (enabled predecoder), group 1 = the
rest. Row r: A = `p0_<r mod 2^n0>`, B = `p1_<r >> n0>`.

## Change log (topology / pins)
- (initial) leaf set as above.
- `fb_sense` is now 10 devices (clocked inverter straight from BL, no separate sense inverter);
  pins unchanged.
- `fb_sense` lost its SAEB pin (made inside the leaf); control now uses nand2_2/nor2_2/inv_8
  instead of and3_2/nand3_1/buf_4 (kit cells, no leaf change).
- Planted faults are netlist options of `assembly.build(..., faults=(...))`:
  `no_precharge` (column `fault_col` has no `XPC_R<c>`), `weak_wl_driver` (row `fault_row`'s
  read driver is leaf `fb_rowdrv_weak`, every device 0.15 um), `sae_from_clock` (DONE from CLK
  through `fault_delay` kit delay cells + `inv_1` + `fb_rdet`; the replica bitline keeps a
  dangling `fb_rdet` as load), `wen_not_clocked` (write port's XWEN/XWE0 AND gates take the
  latched WEN on both inputs instead of CLK: with CLK stopped the write port follows its
  inputs - caught by the retention check with busy inputs). The layout's own faults (decoder
  outputs shorted -> LVS) are the layout helper's.
- 8t_2rw assembled (ports A/B, new leaf `fb_rwdrv`, kit `inv_1` in ctrl) - see the section
  above. `build(..., wl_load_cols=N)` (test fixture, group `load`).

## CDL for LVS
`assembly.netlists(m)[1]` starts with `.INCLUDE "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"`
(absolute path, resolved when generated); KLayout's NetlistSpiceReader reads it (checked:
94 circuits, top with 17 pins at 4x4). Kit cells' RESET_B is tied to VDD directly.
`python -m flenbit.macro --rows 4 --cols 4 --netlist-only` writes build/macro/<top>.spice/.cdl.

## Wiring (the lead wired `flenbit macro` / `make macro`); requests
1. Makefile `macro`: `$(PY) -m flenbit macro --variant 8t_1w1r --rows 16 --cols 16 --reuse
   --what pattern timing retention extracted` - `--reuse` keeps finished jobs
   (build/macro/jobs/<variant>_<R>x<C>/<job>.json, errors too: delete a file to re-run it), so
   a run that was stopped continues; `extracted` runs the pattern on the KLayout-PEX netlist of
   the signed-off layout (layout helper's `signoff`, made when absent: long). `--report`
   writes reports/macro_<variant>.md (all sizes) and, for 16x16, reports/figures_macro.json
   from the cached jobs without simulating. Also `make macro` for 8t_2rw at 4x4 with
   `--what pattern` (timing/retention raise NotImplementedError for read/write ports).
2. `make test` picks up tests/macro/ (levels 01 leaf, 02 decoder, 03 assembly + Verilog,
   04 transistor-level macro). test_04's fixture: 142 s (load 4) to 228 s (load 7-15) on 2 cores (was 527 s).
3. No CI test on the extracted netlist: kpex of the flat 4x4 macro took 1164 s here (the
   pattern on it 550-620 s per corner); it belongs in `make macro` / the sign-off, not CI.
- Replica at the far row: the replica column's accessed cell is row rows-1
  (`assembly.replica_row`), farthest from the column periphery, so the replica bitline sees
  the longest bitline RC (on the extracted 16x16 the row-0 replica fired ~190 ps before row
  15's bitline at ss). The layout places the replica wordline driver beside that row,
  mirrored like it.
