# Compact bitcell layouts under logic rules (issue 15)

Style: `flenbit/layout/compact.py` (thin cell), rules beyond `rules.py` in
`flenbit/layout/compact_rules.py` (read from the kit's DRC rule table), sign-off in
`flenbit/layout/compact_signoff.py`, pictures from `flenbit/layout/compact_png.py`
(`reports/layout_<variant>.png`, the cell on its tap row). No SRAM marker, no rule exemption: every check
below is the kit's full default deck with `--antenna` (density/fill rules set aside as in
`flenbit.verify`), and deep LVS judged from the lvsdb with pin labels.

## Arrangement

    x:  edge | [outer] | core N | NWell: PU1 . PU2 | core N | [outer] | edge
             <-------- left half -------->|<------- right half (rotated 180) ------->

* Devices side by side along the wordline in vertical Activ strips; every gate is a
  horizontal poly line (parallel to the wordlines). The right half is the left half rotated
  by 180 degrees (classic thin cell), so the two cross-coupling poly heads sit one above the
  other on the centre axis and Q / QB are Metal1 inside the cell.
* core N strip: VSS contact on y = 0 | PD (level A) | storage node | AX | bitline contact on
  y = H. PU strip: VDD on y = 0 | PU (level A) | storage node. Outer strip: read stack
  (VSS | RD | uncontacted RN | RA | RBL on y = H) for 8T / 10T, or the 2RW port-B access
  device (BL on y = 0 | AX1B | storage node).
* Metal2 vertical: bitlines, one VDD line (on the PU strip) and one VSS line (in the N-P gap)
  per half. Metal3 horizontal: one track per wordline. Each wordline gate ends in a poly head
  with a Via1 / Metal2 bar / Via2 stack to its track; the outermost head sits on the cell's x
  edge and is shared with the mirrored neighbour.
* Edge contacts (VSS, VDD, bitlines) are centred on the y edges and shared with the
  mirrored row; tiling is the array tiler's (`array._trans`: rows M0, columns M90).
* No taps in the cell: a tap row (`draw_strap`, height 1.08 um: p+ taps under the N
  columns, an n+ tap across the NWell stripe, Metal3 VSS / VDD rails joining the Metal2
  lines) every `rows_per_strap` rows, from LU.a / LU.b (20 um from any Activ to a tie): 34
  rows for 8t_1w1r / 8t_2rw, 28 for 10t_1w2r. The sign-off unit of one cell is the cell
  with a tap row below and above (`layout_cell`, flat, top cell = cell name).

Every distance is a `max()` over the named rules meeting at that place (Act.b, Gat.b/c/d,
Cnt.b/c/d/e/f, M1.b/d, V1.c/c1, M2.b/c1/d, V2, M3, NW.c/d/e/f, pSD.b/c/c1/d/d1/i/j/k,
Act.c, LU.a/b); a size that does not fit moves strips apart or raises H (never a rule
exception). Invariants of the kit (grid, Cont/Via sizes, square heads) raise
`compact_rules.PDKInvariantError`.

## Results (defaults, designs/*.yaml)

| variant | W x H (um) | pitch area | + tap row amortised | target | today | vs today | DRC unit / 2x2 / 8x8 | LVS unit / 2x2 / 8x8 | faults caught |
|---|---|---|---|---|---|---|---|---|---|
| 8t_1w1r | 4.450 x 1.100 | 4.895 um2 | 5.036 um2 (34 rows) | <= 6.0 | 3.13 x 3.80 = 11.894 | 0.42x | 0 / 0 / 0 | match x3 | 5 / 5 |
| 8t_2rw | 5.600 x 1.125 | 6.300 um2 | 6.478 um2 (34 rows) | <= 6.5 | 3.13 x 3.83 = 11.988 | 0.54x | 0 / 0 / 0 | match x3 | 5 / 5 |
| 10t_1w2r | 5.480 x 1.320 | 7.234 um2 | 7.445 um2 (28 rows) | <= 8.0 | 3.13 x 4.21 = 13.177 | 0.56x | 0 / 0 / 0 | match x3 | 5 / 5 |

"vs today" is the amortised area over today's. The 8x8 arrays are hierarchical (bitcell and
strap as cells), with a tap row below row 0 and above row 7; LVS against `array.array_cdl`
(same pin names as today's array: `<WL>_<row>`, `<BL>_<col>`, VDD, VSS).

Sizings (15 beyond the defaults, `compact_signoff.SIZINGS`), each as a unit: DRC 0 and LVS
match for all of them:

| sizing | variant | change | W x H | pitch area |
|---|---|---|---|---|
| w1_wide_pd | 8t_1w1r | PD1/PD2 W 0.6 | 5.050 x 1.100 | 5.555 |
| w1_wide_read | 8t_1w1r | RD/RA W 0.8 | 4.950 x 1.100 | 5.445 |
| w1_long_l | 8t_1w1r | PU, AX, RA L 0.5 | 4.450 x 1.450 | 6.453 |
| w1_odd | 8t_1w1r | W 0.335/0.215/0.365, L 0.255/0.145 | 4.585 x 1.100 | 5.044 |
| w1_asym | 8t_1w1r | PD1 0.45, AX2 0.3/0.18, PU2 0.2/0.15 | 4.600 x 1.095 | 5.037 |
| w1_min | 8t_1w1r | every device 0.15/0.13 | 4.450 x 1.160 | 5.162 |
| w1_mix | 8t_1w1r | PD1 0.335, AX2 L 0.5, RD 0.365/0.145, PU1 L 0.255, RA W 0.6 | 4.785 x 1.450 | 6.938 |
| w2_wide_read | 10t_1w2r | RD0/RA0/RD1/RA1 W 0.6 | 6.080 x 1.320 | 8.026 |
| w2_long_l | 10t_1w2r | PD L 0.5, RD0 L 0.35, RA1 L 0.5 | 5.480 x 1.450 | 7.946 |
| w2_asym | 10t_1w2r | RD0 0.45/0.2, RA0 0.2, PD2 0.5, AX1 0.35 | 5.880 x 1.320 | 7.762 |
| w2_odd | 10t_1w2r | PD 0.305, RA0 0.455, RA1 L 0.165, PU1 W 0.175 | 5.645 x 1.320 | 7.451 |
| rw_wide_pd | 8t_2rw | PD1/PD2 W 0.9 | 6.300 x 1.125 | 7.088 |
| rw_long_l | 8t_2rw | AXA/PU L 0.5, AXB L 0.25 | 5.600 x 1.450 | 8.120 |
| rw_asym | 8t_2rw | PD1 0.4, AX1B 0.3, AX2A 0.25, PU2 L 0.2 | 5.450 x 1.170 | 6.377 |
| rw_odd | 8t_2rw | PD 0.555/0.545, AX1A 0.165, AX2B 0.195/0.135 | 5.600 x 1.140 | 6.384 |

Latch-up / tap rows, proven on the kit deck: a 34-row (28 for 10T) x 2-column array with
tap rows only at its two ends is DRC clean (LU.a, LU.b included); the same rows with one tap
row only (negative control) raises LU.a for every variant (and LU.b for 8t_2rw: the deck's
LU.b flags only N+ Activ touching no sized tie, and the abutted core strips of 8T / 10T form
one polygon down the column), so the check is live. The control also shows M2.c1 at the open
array top: an array always ends in a tap row.

Planted faults on the compact geometry (every variant): Q-to-bitline Metal1 short, Q Metal1
cut in the N-P gap, PD1 drawn 0.1 um wider than the CDL, two bitline labels swapped (LVS
fails on each), the left level-A head stretched to Gat.b - 10 nm from the right head (DRC
Gat.b).

## Timings (this machine, shared, load ~15)

* full sweep `python -m flenbit.layout.compact_signoff` (69 kit runs, 3 at once, exit 1 on
  any FAIL / MISSED): 8.5-13.5 min (805 s on the last run, all 69 PASS / CAUGHT).
* unit DRC 20-100 s, 8x8 DRC 60-75 s, 34-row latch-up DRC 30-65 s, LVS 4-25 s.
* CI subset `tests/test_compact.py` (3 defaults + 1 mixed sizing as units, DRC + LVS, the 5
  faults on 8t_1w1r, geometry / area / grid checks, PNG): 25 tests, 2 min 14 s under
  `taskset -c 0,1`.

## Default style (closing of issue 15, cell and array level)

The compact cell is THE cell layout: `layout/array.py` (8x8 and CI arrays), `layout/faults.py`
(the one fault module), the spec's area row (`check.py`), the extraction (`pex.py`, so
`check --source extracted`, CACE `-s pex|rcx` and `make array`), the committed cell and array
LEFs (`cells/<variant>/`), the PNGs (`reports/layout_<variant>.png`) and the tests
(`test_layout.py`, `test_handover.py`, `test_compact.py`, `test_pex.py`, `test_array.py`).
The register-file macro is drawn on the compact cell too (switch-over step 6,
`flenbit/macro/layout`, figures in `flenbit/macro/layout/NOTES_layout.md`), and the old banded
style (`layout/bitcell.py`) is removed: nothing draws the old cell any more.

| variant | W x H (um) | area (pitch / tap row amortised) | old style | vs old | DRC unit / 2x2 / 8x8 | LVS unit / 2x2 / 8x8 | post-extraction rows that moved most (vs schematic) | extraction / timings |
|---|---|---|---|---|---|---|---|---|
| 8t_1w1r | 4.450 x 1.100 | 4.895 / 5.036 um2 (34 rows per tap row) | 3.13 x 3.80 = 11.894 um2 | 0.42x | 0 / 0 / 0 | match / match / match | read swing +124 / +114 / +132 % (tt/ff/ss: 0.157 / 0.108 / 0.243 ns, limit 1 ns); 5-sigma hold SNM @0.6 V +2.5 %; DC rows <= 0.5 % | kpex unit 8 s, 54 R / 242 C; 8x8 kpex ARR1 |
| 10t_1w2r | 5.480 x 1.320 | 7.234 / 7.445 um2 (28 rows) | 3.13 x 4.21 = 13.177 um2 | 0.56x | 0 / 0 / 0 | match / match / match | read swing +141 / +130 / +151 % (0.169 / 0.116 / 0.263 ns); DC rows <= 0.6 % | kpex unit 8 s, 64 R / 318 C; 8x8 kpex ARR2 |
| 8t_2rw | 5.600 x 1.125 | 6.300 / 6.478 um2 (34 rows) | 3.13 x 3.83 = 11.988 um2 | 0.54x | 0 / 0 / 0 | match / match / match | read swing +184 / +161 / +212 % (0.108 / 0.074 / 0.171 ns); read SNM -0.6 / -1.1 / -0.3 %; 5-sigma +2.0 % | kpex unit 9 s, 62 R / 281 C; 8x8 kpex ARR3 |

All spec rows PASS after extraction at tt/ff/ss (`make check-pex`, reports/check_extracted.txt,
table and notes in reports/pre_post.md). Against the old layout's extraction the rows barely
move (read swing -4 % to +3 %, DC rows within 1.2 %): the read bitline's load is mostly the
devices' junction C. The 8t_2rw read-1 droop of +46 mV seen with the old layout is gone.
"old style" areas are the removed banded style's `layout_geometry` W x H (pitch, taps inside
the cell), as measured before its removal.

DRC / LVS of the default cells after the switch: `tests/test_layout.py` (units, mirrored 2x2
tiles, 3 CI sizings w1_mix / w2_asym / rw_odd, 5 planted faults on every variant: 15 / 15
caught) and `tests/test_handover.py` (8x8 arrays of every variant, DRC 0, LVS match; swapped
wordline labels caught). The 12 other sizings and the latch-up proof are `make compact`
(compact.py is unchanged since its last full run, 69 / 69 PASS / CAUGHT).

8x8 arrays of the compact cells at transistor level (reports/array_pattern.md, `make array`):
checkerboard, inverse and March C- through every port of every variant at tt/ff/ss on three
netlists (schematic cells, per-cell extracted cells, the KLayout-PEX RC netlist of the whole
flattened 8x8 layout): 0 mismatches in every run, each read agreeing with the Verilog model.
The whole-array extraction is smaller than with the old cell (8t_1w1r 512 devices, 2090 R /
11413 C against 3658 R / 18526 C; 10t_1w2r 2778 / 16000 against 4426 / 23022; 8t_2rw 2498 /
12906 against 4426 / 20911).

### Timings, 2 cores (`taskset -c 0,1 bash .ci/run` from a fresh clone, machine shared, load 10-12)

| test (pytest --durations) | seconds |
|---|---|
| tests/test_layout.py module set-up: every compact unit, 2x2 tile, 3 sizings and 15 planted faults through kit DRC + LVS | 235 |
| tests/test_handover.py set-up: 8x8 arrays of every variant, DRC + LVS | 108 |
| tests/test_pex.py::test_extracted_check_tt_ff_ss (spec rows on the extracted compact cells) | 204 |
| tests/test_array.py::test_whole_array_extracted_pattern_and_fault (kpex of the 4x4 array + pattern) | 121 |

The old-style per-file figures were not kept; the whole CI (251 tests) took 33.3 min in this
run against 25.9-28.3 min measured before the switch on a less loaded machine.

Extraction changes needed by the compact cell (`pex.py`): kpex names a gate-poly node of the
compact cell with the bare net name (`Q` was the PD2 gate); the normaliser now gives the bare
name to the NMOS diffusion node (the pull-down drain shared with the access device), which is
what the benches force and probe. Resistors below 1 ohm are shorted and parallel capacitors
summed (41 of 95 resistors on 8t_1w1r): same figures to 4 digits, the read-swing bench 1.6x
faster (50.7 s -> 31.7 s), which keeps test_pex and make check-pex below their old times.
