# Register-file macro 8t_1w1r (schematic netlist, interim)

Transistor level, ngspice 45 with the kit models (PSP), one thread per process. The bench drives
only CLK, the inputs and the supply (ramped from 0 V: power-on with CLK low) and loads each Q
with 5 fF. Netlist: `flenbit.macro.assembly.build("8t_1w1r", R, C)`: our leaves (predecoders,
row drivers, write drivers, read precharge, sense/latch, replica detector, replica-wordline
load) + real bitcells (array and one replica column per read port) + kit latches and gates by
reference. **All figures are on the schematic netlist**; none is post-extraction yet (the
layout helper's extraction is not wired in). This file was written by hand from the runs
below; `python -m flenbit.macro` (flenbit/macro/report.py) regenerates it with every run in
one go (not run end to end in this session: the 16x16 ss/ff patterns alone take ~40 min each).

16x16: 2176 bitcell devices (256 array + 16 replica cells), 765 leaf devices, 38 kit-cell
instances (26 input latches).

## Pattern vs Verilog (checkerboard, inverse, March C-; each read compared with Icarus)

Reads and writes are pipelined: in one cycle the read port reads address a while the write
port writes the address read one cycle before, so every read runs beside a write to another
row (simultaneous use of the two ports) and March's per-address order (read, then write) holds.

| size | corner | period | cycles | bits compared | mismatches | ngspice s |
|---|---|---|---|---|---|---|
| 16x16 | tt 1.2 V 27 C | 4 ns | 134 | 2128 | 0 | 2207 |
| 4x4 | tt 1.2 V 27 C | 4 ns | 38 | 148 | 0 | 89 |
| 4x4 | ss 1.08 V 125 C | 4 ns | 38 | 148 | 0 | 80 |
| 4x4 | ff 1.32 V -40 C | 4 ns | 38 | 148 | 0 | 96 |
| 16x16 | ss, ff | - | - | - | not run (time) | - |

## Read timing, replica tracking, energy (16x16)

`bench.read_timing`: a column checkerboard written row by row while the previous row is
read, then idle / write-only / read-only cycles. Tracking check: every discharging data
bitline must cross VDD/2 no later than 10 % of the replica's CLK->bitline time after the
replica bitline, and before SAE.

| corner | rows read | CLK->Q max | worst data-bitline lag vs replica | fails | E idle | E write | E read |
|---|---|---|---|---|---|---|---|
| tt 1.2 V 27 C | all 16 | 0.95 ns | -0.5 ps | 0 | 0.91 pJ | 1.59 pJ | 1.23 pJ |
| ss 1.08 V 125 C | all 16 | 1.50 ns | +0.6 ps | 0 | 0.71 pJ | 1.24 pJ | 0.96 pJ |
| ff 1.32 V -40 C | 0 and 15 | 0.64 ns | -3 ps | 0 | 1.13 pJ | 2.08 pJ | 1.67 pJ |

Energy = VDD x charge from VDD over one whole cycle (clock buffers and the 26 input latches
included; an idle cycle with CLK toggling costs 0.91 pJ at tt). Limits of the issue: read
access <= 2.0 ns at ss (1.50 ns here, schematic), energy <= 2 pJ (1.59 / 1.23 pJ).

Minimum cycle at ss 1.08 V 125 C (read-timing bench on rows 0 and 15, functional compare
and tracking check): 3.0 ns PASS (CLK->Q 1.49 ns), 2.5 ns PASS functionally but Q settles
1.49 ns after the edge, after CLK has fallen (SAE rises ~30 ps before the falling edge), so
**2.5 ns is the shortest period that passed, with no margin; 3.0 ns is the one I would
quote**. Limit <= 4.0 ns.

Timing chain at 16x16 (wrdata probe, ps after the CLK edge, tt / ss): read wordline 374 / 578,
replica bitline at VDD/2 494 / 738, data bitline 494 / 738, DONE 614 / 978, SAE 814 / 1258,
wordline falls 970 / 1500, Q 934-974 / 1458-1538.

## Retention (V_ret = 0.40 V), 4x4, tt 1.2 V 27 C

Write a checkerboard, stop CLK (low, inputs low), 200 ns at VDD, ramp to V_ret in 1 us, hold
10 us, ramp back in 1 us, read every row: **0 errors / 16 bits**, highest wordline voltage from
the clock stop to the first read edge 1.6 mV. Supply current: 13.3 nA at 1.2 V, 2.7 nA at
0.40 V (4x4 macro: periphery-dominated; the cell alone is ~40 pA at tt).
V_ret reason: worst DRV_5sigma in reports/drv_5sigma.md is 0.22 V (sf, 27 C); +0.18 V covers
a +-10 % retention regulator and the DRV rise with temperature the sf column lacks.
Not run: 16x16, ff/ss, -40/125 C. Finding: the retention read-back cannot be proven by a
supply-drop fault at schematic level: the cells kept their data even at 0 V for 5 us (storage
nodes decay much slower than that); wordline glitch at 0 V retention: up to 0.20 V on ramp-up.

## Planted faults (each must make a check fail)

| fault | check | result |
|---|---|---|
| column 1's read precharge removed (4x4, ss) | pattern vs Verilog | FAIL as required: 18 mismatches, all in column 1 |
| DONE/SAE from the clock edge instead of the replica (4x4, ss) | pattern vs Verilog | FAIL as required: 82 mismatches |
| read WL driver of row 1 at minimum width (16x16, ss, rows 0,1) | replica tracking | FAIL as required: row 1's bitlines 879 ps vs replica 716 ps (limit +72 ps); row 0 passes |
| same, 4x4 | pattern and tracking | NOT detected (lag +15 ps with 4 cells on the wordline): the CI test runs it at 16x16 |

Findings on the "sense enable from the clock" fault: a clock-derived delay tuned to the replica
delay at tt does **not** fail at ss here: the logic slows more than the bitline from tt to ss
(CLK->wordline x1.55, wordline->bitline x1.33), and the wordline closes 5 gate delays after
DONE, a slack a clock chain also enjoys. With 2 kit delay cells it passed at ss; taken
straight from the clock edge it fails at every corner.

## 10t_1w2r

Assembled (two read ports, each with its own replica column; RBL1 discharges on a stored 1, so
its sense leaf `fb_sense_inv` has one more output inverter); decoder one-hot check passes; 4x4 at tt 1.2 V 27 C, 4 ns: 66 cycles
(checkerboard and inverse read through both read ports, March C- once per read port), 520 bits
compared with Icarus, **0 mismatches** (446 s). No other corner, size or fault run for it.
8t_2rw: not assembled (read/write ports raise NotImplementedError).

## Test times (tests/macro/)

- test_01_leaf.py + test_02_decoder.py: 17 tests, < 1 s (switch level, no simulator).
- test_04_macro.py: 7 ngspice jobs in one fixture (4x4 patterns tt/ss and two faults, 16x16
  two-row tracking good/weak, 4x4 retention with a 1 us hold): 527 s under `taskset -c 0,1`
  on a machine shared with other ngspice runs (9 processes), measured with an 8th job since
  removed (retention at 0.02 V, which did not fail); above the ~3-4 min target.
