# 8t_2rw read-1 droop on the extracted cell (46 mV): cause

Bench: `benches.read_swing_deck`, 0.8 V, 16 cells per column. "droop" = v(c1_bl) at t_wl = 1.5 ns
minus v(c1_bl) at 21.5 ns. Cell: `pex.extracted_cell(make_cell('8t_2rw'))` (KLayout-PEX 2.5D RC,
the same netlist as `build/pex/8t_2rw`, checked by diff). All numbers below come from
`docs/droop_2rw.py`.

## Cause

**Capacitive coupling from the complementary bitline of port B (BLBB) onto BLB.** In the read-1
column the accessed cell holds Q = 1, so QB = 0, and the bench's *precharged, floating*
`c1_blb` (= BLBB) falls from 0.84 V to 0 V while WLB is high. In the layout BLB and BLBB are the two
middle Metal3 tracks (x = 0.725–0.925 um and 2.205–2.405 um) with nothing between them, so the
extraction puts 0.062 fF per cell between them (0.038 fF on the bare node + 0.020 fF M3–M3 + 0.004 fF M2).
Port A's pair (BLA, x = 0.155 um; BLBA, x = 2.775 um) sits on the outer tracks, is shielded by BLB/BLBB
and couples by only 0.003 fF. That is why **only port BLB** shows the droop, and why the droop is the
same at every corner.

The "droop" is therefore not leakage. BLB falls by 55 mV between 1.6 ns and about 3 ns, in step with
the BLBB discharge, and stays flat afterwards (0.7905 V at 3.5 ns and at 21.5 ns). The schematic cell
has no wire capacitance, so it cannot show this effect.

## Hypotheses tested (tt, 0.8 V, 27 C; droop in mV, port BLB / port BLA)

| variant | BLB droop | BLA droop | BL@1.5n | BL@3.5n | BL@21.5n (BLB) |
|---|---:|---:|---:|---:|---:|
| schematic | -12.02 | -12.02 | 0.9303 | 0.9510 | 0.9423 |
| extracted (as in `check --source extracted`) | **45.95** | -9.52 | 0.8364 | 0.7905 | 0.7905 |
| extracted, `.ic` also on every Q/QB subnode | 45.95 | -9.52 | same | same | same |
| extracted, R shorted (1 mOhm) | 45.95 | -9.51 | same | same | same |
| extracted, read-1 column's BLBB held at VDD (source replaces `XPCHB_c1`) | **-12.94** | -12.28 | 0.8340 | 0.8470 | 0.8469 |
| extracted, C BLB–BLBB and BLA–BLBA removed | **-13.88** | -12.32 | 0.8364 | 0.8505 | 0.8503 |
| extracted, only R + the BLB–BLBB caps kept | 169.3 | -13.77 | 0.9096 | 0.7404 | 0.7403 |
| extracted, no C at all | -13.77 | -13.77 | 0.9096 | 0.9270 | 0.9233 |
| extracted, C WL–BL removed | 66.68 | -2.62 | 0.8448 | 0.7782 | 0.7781 |
| extracted, C Q/QB–BL removed | 48.61 | -9.88 | 0.8385 | 0.7899 | 0.7899 |
| extracted, C Q/QB–WL removed | 45.95 | -9.52 | same | same | same |
| extracted, device as/ad/ps/pd dropped | 48.63 | -10.04 | 0.8385 | 0.7899 | 0.7899 |

- **`.ic` on the extracted subnodes (the hypothesis to check first): ruled out.** ngspice runs the
  tran without `uic`, so it computes the initial operating point with the `.ic` nodes clamped, and
  the subnodes, which hang off Q/QB through resistors, settle to the node's value:
  v(c1r0_q__p2_nsd) = 0.8000 V and v(c1r0_qb__p0_psd) = 0.0000 V at t = 0. Setting `.ic` on every
  subnode changes nothing (45.95 mV in both runs).
- **Parasitic R: plays no part** (the run with R shorted is the same to within 0.01 mV).
- **Coupling from the complementary bitline: the whole effect.** Holding BLBB at VDD or deleting
  those 0.062 fF/cell brings BLB back to −13 mV, the same as port A. The swing on BLB from this
  coupling is 0.8503 − 0.7905 = 59.8 mV for a 0.836 V fall of BLBB. That is a ratio of 7.2 %, which
  puts the total BLB load at about 0.87 fF per cell.
- **Wordline-to-bitline coupling: −9 mV.** BLB rises 0.8364 → 0.8455 V across the WL edge, so this
  term *reduces* the figure. On port A this, plus the 2.8 mV of BLA–BLBA coupling, is all there is.
- **Charge sharing with, or disturbance of, the accessed cell: none that lasts.** At the WL edge Q is
  coupled up to 0.842 V and dips to 0.796 V, and QB bumps to 0.055 V. Both are back to 0.8000 / 0.0000 V
  by 3.5 ns, and they look the same on port A, which has no droop. There is no read disturb at 0.8 V.
- **Leakage of the 15 other rows: at most 0.3 mV in 20 ns** (BLA 0.8444 → 0.8442 V;
  BLB 0.7905 → 0.7905 V).
- **Bench artefact in the reference value.** When the precharge device turns off (gate edge 50 ps,
  1 um PMOS) it pushes the floating bitline above VDD: +130 mV on the schematic and +35 mV on the
  extracted cell. v1 is measured on this overshoot. This is why the schematic "droop" is negative or
  arbitrary: −12 mV at tt, +21.7 mV at ff (BL leaking back down from 0.95 V), −20 mV at ss.

Corners (port BLB; schematic / extracted / extracted with BLBB held / extracted without BL–BLcompl C):
ff 21.74 / **47.02** / −11.82 / −12.59 mV; ss −20.19 / **45.43** / −12.84 / −13.78 mV. The cause
is the same at every corner.

## Is the spec figure (time to 100 mV) affected?

**No.** `tsw` is measured on column c0. There the accessed cell has Q = 0 and QB = 1, so its
complementary bitline stays high and sends nothing onto BLB. At tt, tsw is 112.0 ps for the
extracted cell and also 112.0 ps with c1's BLBB held. Removing the 0.062 fF/cell makes it 105.5 ps,
which is only the smaller load. At ff/ss it is 77.3 / 178.1 ps, against a 1 ns limit. The droop is
not a row of `spec/spec.yaml`.

Caveat for the array (an estimate, not a bench result): the mirrored 8x8 extraction
(`build/pex_array/8t_2rw`) has **BLA of one column facing BLA of the next at 0.311 fF per cell**
(2.487 fF over 8 rows). It also has BLA–BLB of the same column at 0.245 fF per cell, and BLB–BLBB at
0.062 fF per cell as in the single cell. The single-cell bench cannot see the neighbouring column.
I added 16 × 0.311 fF between c1_bl and c0_bl, so that a column reading 1 sits next to one reading 0
on the same WLA. Port A's read-1 droop then becomes **214 mV** (BL 0.835 → 0.621 V, complete by
3.5 ns), and tsw goes from 108.9 to 134.1 ps. In a real array, with a WL pulse that ends after about
100–200 mV of swing, the coupled error is only about 7 % (port B pair) to 25 % (the neighbouring
column) of the aggressor's swing. That still eats into a single-ended sense margin.

## Recommendation (no code changed)

1. **Bench (`benches.read_swing_deck`)**: change how the figure is defined instead of hiding the
   effect. Report two numbers:
   - `droop_leak`, with the read-1 column's complementary bitline held at VDD (a source in place of
     `XPCHB_c1`), measured from t_wl + 2 ns to t_wl + 20 ns. This is the leakage figure the docstring
     describes.
   - `droop_coupled`, measured as now, with the accessed cell's complementary bitline left floating.
   
   Also take the reference v1 after the precharge overshoot has settled, or slow the precharge gate
   edge, so that the schematic figure stops being dominated by the +130 mV feedthrough.
2. **Layout (optional, 8t_2rw)**: the spec is not affected. To cut the intra-cell coupling, put a
   grounded or VDD Metal3 shield between BLB and BLBB; the 1.28 um gap has room. The larger
   inter-column BLA–BLA coupling of the mirrored array needs a shield or a different track order at
   the cell edge. Either change adds some bitline capacitance to ground, so tsw gets slightly longer.

## Re-run

    cd /work/main
    # every variant, both ports, tt (about 2.5 min per variant on one core); extracts into build/droop/pex
    PYTHONPATH=/work/main .venv/bin/python docs/droop_2rw.py tt
    # a subset and other corners
    PYTHONPATH=/work/main VARIANTS=schematic,extracted,noC_BL_BLcompl,extracted+blb_held PORTS=BLB \
        .venv/bin/python docs/droop_2rw.py ff ss
    PYTHONPATH=/work/main VARIANTS=extracted+array_nbr PORTS=BLA .venv/bin/python docs/droop_2rw.py tt

The script builds the standard deck (`benches.read_swing_deck`). For each variant it either edits
the extracted netlist (dropping or shorting R/C by net pair) or edits the deck (`.ic` on all
subnodes; BLBB held by `VHOLDB c1_blb vdd 0`; the neighbour capacitor `CNBR c1_bl c0_bl 4.976f`).
It adds `meas` lines for BL, Q/QB and the complementary bitline, and writes waveforms to
`build/droop/runs/<variant>_<corner>_<port>/wave.dat`.
