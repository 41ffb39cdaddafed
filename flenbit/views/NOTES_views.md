# Views / client notes (issue 12)

Owner: the views helper (flenbit/views/macro_*.py, flenbit/client/). Read-only use of
flenbit/macro/**.

## Commands
- `python -m flenbit.views.macro_views --all [--jobs N]`: every committed macro view
  (`macro_views.MACROS`: variant, rows, cols, netlist source): layouts, LEF and Verilog first,
  then every (macro, corner) characterisation in one pool of N workers (one ngspice process
  each), then the Liberty files. Stages are cached per netlist in build/views/char/
  (`<netlist>_<corner>.json`, keyed by the netlist text and the bench settings), so a re-run
  after a change that leaves the macro netlist alone only rebuilds layouts and rewrites files.
- `python -m flenbit.views.macro_views --check --all`: lists stale committed views (exit 1).
- One macro: `--variant V --rows R --cols C [--source schematic|extracted] [--corners ...]`.
- Tests (`tests/test_views_macro.py`, no characterisation): per committed macro the pin sets
  of LEF / Liberty (3 corners) / Verilog / GDS labels, input hashes current, Liberty content,
  corners ordered, OpenSTA path through the macro per corner, OpenROAD places it; planted
  faults on the first macro.

## Sources of the Liberty numbers
- `schematic`: flenbit.macro.assembly SPICE (kit standard-cell SPICE + our leaves/bitcells).
- `extracted`: KLayout-PEX 2.5D RC of the flat macro GDS (flenbit.macro.layout.pex.
  extract_macro with its probe labels, kpex --threads 1, the tech's 8 um halo), wrapped by
  bench_netlist; the latch outputs the setup/hold criterion probes are labelled nets.
  The Liberty header states the source (`source:` line) and, for `extracted`, the element
  counts and kpex time; the input hash of an extracted Liberty also covers the layout.

## Run times (measured, 2 cores of a shared 8-core machine at load 9-14)
| macro | netlist | corner | caps/leak | setup/hold | confirm | period+pulses | NLDM 3x3 | energy | total |
|---|---|---|---|---|---|---|---|---|---|
| 8t_1w1r 4x4 | schematic | tt | 48 s | 278 s | 86 s | 401 s | 121 s | 27 s | 961 s |
| 8t_1w1r 4x4 | schematic | ff | 28 s | 279 s | 93 s | 401 s | 125 s | 17 s | 943 s |
| 8t_1w1r 4x4 | schematic | ss | 34 s | 168 s | 55 s | 482 s | 180 s | 19 s | 937 s |
| 8t_1w1r 16x16 | schematic | tt | 390 s (16.6x the 4x4 at the same settings) | | | | | | not run |


- kpex of the 4x4 (731 devices, ~6200 R, ~34600 C): 648-847 s with one thread, 3.8 GB peak.
- The caps/leakage bench ran 250 s on the extracted 4x4 against 23.5 s on the schematic at the
  same settings (10.6x).
- A 16x16 corner costs ~16x a 4x4 corner on the schematic netlist (the caps bench: 390 s vs
  23.5 s): about 3-4 h per corner on one core; not run this session. On the extracted 16x16
  (H1: 3659 devices, 28507 R, 182083 C at halo 2 um) expect another ~10x.

## Setting choices (measured)
- Largest time step 50 ps (20 ps in the caps/leakage bench). 200 ps was tried on the 4x4 at
  tt: Q transitions 99 ps instead of 51 ps, CLK->Q 15 ps shorter, leakage 8 % lower, for only
  25 % less time: rejected.
- Setup/hold grid: 8 points over -0.5..1.0 ns, 2 rounds (214 ps, then 24 ps steps; the result
  is the upper end of the last bracket, then confirmed by the functional runs). Against the
  earlier 3-round search over -0.8..1.6 ns on the same 4x4 at tt: within 13 ps.
- Period: bisection from 0.4..3 ns (the upper end doubled while it fails, to 12 ns), 20 ps.
  Pulse widths: with the other phase at the minimum period, searched below period / 2.
- Functional runs visit every row up to 4 rows, else rows 0, 1, R-2, R-1.

## Requests
- Lead (Makefile): `liberty: venv` ->
  `$(PY) -m flenbit.views.macro_views --all --jobs $(JOBS)` (or the CLI `flenbit liberty
  --all` passing through to macro_views.main); `views` unchanged.
- Layout helper: the LEF now carries the Metal5 VDD/VSS stripes (abstract_lef reads Metal5
  labels already); each stripe is labelled at both ends, so each RECT appears twice in the
  PORT (harmless, could be de-duplicated in flenbit/views/lef.py by its owner).
- Circuit helper: setup/hold probe the `sg13g2_dllrq_1` input-latch outputs found from
  `m.insts` (D = macro pin); keep that or tell me the new register cell.
