# Extractor cross-check: KLayout-PEX 2.5D vs Magic

Total extracted capacitance per net (ground + all couplings, parts of the same net folded together; device junction and gate capacitances are in the device models, not here). Written by `flenbit.pex.crosscheck_report()` (`make pex-crosscheck`).

## 8t_1w1r (flenbit_8t_1w1r)

KLayout-PEX 2.5D RC: build/pex/8t_1w1r/flenbit_8t_1w1r_pex.spice (5.5 s incl. layout)
Magic 8.3 extract + ext2spice (C) / extresist (R+C, 26 R): build/pex/magic_8t_1w1r/flenbit_8t_1w1r_c.spice, build/pex/magic_8t_1w1r/flenbit_8t_1w1r_rc.spice (0.3 s); storage nets by connectivity: {'QB': 'a_209_558', 'Q': 'a_121_412'}

| net | KLayout-PEX 2.5D | Magic ext2spice | Magic extresist | Magic/kpex |
|---|---:|---:|---:|---:|
| Q | 0.605 fF | 0.841 fF | 0.611 fF | 1.39 |
| QB | 0.736 fF | 1.002 fF | 0.747 fF | 1.36 |
| WBL | 0.609 fF | 0.957 fF | 1.679 fF | 1.57 |
| RBL | 0.578 fF | 0.971 fF | 1.772 fF | 1.68 |
| WBLB | 0.461 fF | 0.631 fF | 1.002 fF | 1.37 |

Notes (read before using the numbers):
- Both extractors see the same GDS and agree on connectivity (8 devices, same W/L and
  as/ad/ps/pd). Magic's storage nets were found by connectivity (the WWL access device's side
  away from WBL / WBLB), kpex's from its LVS cross-reference.
- Magic `ext2spice` (C only) gives 1.36-1.39x kpex on Q/QB and 1.4-1.7x on the bitlines. The
  two use different capacitance models (Magic: per-layer area/perimeter/fringe tables of the
  kit's magic tech file; kpex 2.5D: its own layer-stack field model); which one is nearer to
  silicon was not established here (no field-solver reference was run).
- The Magic `extresist` column is not a like-for-like total: extresist re-writes the caps of the
  nets it splits (Q, QB lose their Q-QB coupling, 0.35 fF in ext2spice, and keep their
  ground part), and on the bitlines its output holds both the lumped ground cap and the
  per-subnode caps, so those totals look double-counted. Use the ext2spice column to compare.
- The simulations of the spec table use only the kpex netlist.
