# Pre- vs post-layout figures

Schematic netlist vs KLayout-PEX 2.5D RC extraction of the generated layout, same benches (`python -m flenbit check --source extracted --compare`). Change = (extracted - schematic) / |schematic|.

### 8t_1w1r

| figure | corner | schematic | extracted | change | spec (extracted) |
|---|---|---:|---:|---:|---|
| hold_snm | tt | 474.4 mV | 475.4 mV | +0.2 % | PASS |
| hold_snm | ff | 443.1 mV | 444.2 mV | +0.3 % | PASS |
| hold_snm | ss | 505.5 mV | 506.3 mV | +0.2 % | PASS |
| read_snm | tt | 474.4 mV | 475.4 mV | +0.2 % |  |
| read_snm | ff | 443.1 mV | 444.2 mV | +0.3 % |  |
| read_snm | ss | 505.5 mV | 506.3 mV | +0.2 % |  |
| wtv | tt | 621.4 mV | 621.3 mV | -0.0 % | PASS |
| wtv | ff | 620.6 mV | 620.4 mV | -0.0 % | PASS |
| wtv | ss | 619.6 mV | 619.6 mV | -0.0 % | PASS |
| wti | tt | -6.311 uA | -6.297 uA | +0.2 % |  |
| wti | ff | -7.534 uA | -7.517 uA | +0.2 % |  |
| wti | ss | -5.299 uA | -5.289 uA | +0.2 % |  |
| write_trip | tt | 721.2 mV | 721.2 mV | +0.0 % |  |
| write_trip | ff | 667 mV | 667.1 mV | +0.0 % |  |
| write_trip | ss | 769.6 mV | 769.6 mV | +0.0 % |  |
| leakage | tt | 30.3 pA | 30.34 pA | +0.1 % | PASS |
| leakage | ff | 202.6 pA | 202.7 pA | +0.0 % | PASS |
| leakage | ss | 4.605 pA | 4.646 pA | +0.9 % | PASS |
| drv | tt | 56.88 mV | 56.88 mV | +0.0 % | PASS |
| drv | ff | 61.48 mV | 61.48 mV | +0.0 % |  |
| drv | ss | 56.88 mV | 56.88 mV | +0.0 % |  |
| hold_snm_0v6 | tt | 258.9 mV | 258.9 mV | +0.0 % |  |
| hold_snm_0v6 | ff | 253.5 mV | 253.6 mV | +0.0 % |  |
| hold_snm_0v6 | ss | 262.5 mV | 262.5 mV | +0.0 % |  |
| hold_snm_0v6_5sigma | tt | 215.8 mV | 220.4 mV | +2.2 % | PASS |
| read_swing_time | tt | 0.07033 ns | 0.1573 ns | +123.7 % | PASS |
| read_swing_time | ff | 0.05035 ns | 0.1087 ns | +115.8 % | PASS |
| read_swing_time | ss | 0.1048 ns | 0.2417 ns | +130.6 % | PASS |
| read1_droop | tt | 2.093 mV | -12.5 mV | -696.9 % |  |
| read1_droop | ff | 13.96 mV | -9.821 mV | -170.3 % |  |
| read1_droop | ss | -4.772 mV | -14.27 mV | -198.9 % |  |
| area | tt | 11.89 um2 | 11.89 um2 | +0.0 % | PASS |

### 10t_1w2r

| figure | corner | schematic | extracted | change | spec (extracted) |
|---|---|---:|---:|---:|---|
| hold_snm | tt | 474.4 mV | 475.4 mV | +0.2 % | PASS |
| hold_snm | ff | 443.1 mV | 444.2 mV | +0.3 % | PASS |
| hold_snm | ss | 505.5 mV | 506.3 mV | +0.2 % | PASS |
| read_snm | tt | 474.4 mV | 475.4 mV | +0.2 % |  |
| read_snm | ff | 443.1 mV | 444.3 mV | +0.3 % |  |
| read_snm | ss | 505.5 mV | 506.3 mV | +0.2 % |  |
| wtv | tt | 621.4 mV | 621.3 mV | -0.0 % | PASS |
| wtv | ff | 620.6 mV | 620.4 mV | -0.0 % | PASS |
| wtv | ss | 619.6 mV | 619.6 mV | -0.0 % | PASS |
| wti | tt | -6.311 uA | -6.296 uA | +0.2 % |  |
| wti | ff | -7.534 uA | -7.516 uA | +0.2 % |  |
| wti | ss | -5.299 uA | -5.288 uA | +0.2 % |  |
| write_trip | tt | 721.2 mV | 721.2 mV | +0.0 % |  |
| write_trip | ff | 667 mV | 667.1 mV | +0.0 % |  |
| write_trip | ss | 769.6 mV | 769.6 mV | +0.0 % |  |
| leakage | tt | 31.96 pA | 32 pA | +0.1 % | PASS |
| leakage | ff | 215.4 pA | 215.5 pA | +0.0 % | PASS |
| leakage | ss | 4.745 pA | 4.79 pA | +1.0 % | PASS |
| drv | tt | 56.88 mV | 56.88 mV | +0.0 % | PASS |
| drv | ff | 61.48 mV | 61.48 mV | +0.0 % |  |
| drv | ss | 56.88 mV | 56.88 mV | +0.0 % |  |
| hold_snm_0v6 | tt | 258.9 mV | 258.9 mV | +0.0 % |  |
| hold_snm_0v6 | ff | 253.5 mV | 253.6 mV | +0.0 % |  |
| hold_snm_0v6 | ss | 262.5 mV | 262.5 mV | +0.0 % |  |
| hold_snm_0v6_5sigma | tt | 219.2 mV | 218.9 mV | -0.1 % | PASS |
| read_swing_time | tt | 0.07033 ns | 0.1657 ns | +135.6 % | PASS |
| read_swing_time | ff | 0.05035 ns | 0.1142 ns | +126.9 % | PASS |
| read_swing_time | ss | 0.1048 ns | 0.2549 ns | +143.3 % | PASS |
| read1_droop | tt | 2.093 mV | -6.597 mV | -415.1 % |  |
| read1_droop | ff | 13.96 mV | -4.126 mV | -129.5 % |  |
| read1_droop | ss | -4.772 mV | -8.323 mV | -74.4 % |  |
| area | tt | 13.18 um2 | 13.18 um2 | +0.0 % | PASS |

### 8t_2rw

| figure | corner | schematic | extracted | change | spec (extracted) |
|---|---|---:|---:|---:|---|
| hold_snm | tt | 456 mV | 457.6 mV | +0.3 % | PASS |
| hold_snm | ff | 425.7 mV | 427.6 mV | +0.5 % | PASS |
| hold_snm | ss | 488.2 mV | 489.5 mV | +0.3 % | PASS |
| read_snm | tt | 173.6 mV | 174.7 mV | +0.6 % | PASS |
| read_snm | ff | 133 mV | 134 mV | +0.7 % | PASS |
| read_snm | ss | 215.9 mV | 216.8 mV | +0.4 % | PASS |
| wtv | tt | 641.2 mV | 641.1 mV | -0.0 % | PASS |
| wtv | ff | 639.4 mV | 639.2 mV | -0.0 % | PASS |
| wtv | ss | 642.3 mV | 642.3 mV | -0.0 % | PASS |
| wti | tt | -8.086 uA | -8.06 uA | +0.3 % |  |
| wti | ff | -9.56 uA | -9.526 uA | +0.4 % |  |
| wti | ss | -6.957 uA | -6.937 uA | +0.3 % |  |
| write_trip | tt | 703.1 mV | 703.2 mV | +0.0 % |  |
| write_trip | ff | 642.9 mV | 642.9 mV | +0.0 % |  |
| write_trip | ss | 763.5 mV | 763.5 mV | +0.0 % |  |
| leakage | tt | 37.87 pA | 37.92 pA | +0.1 % | PASS |
| leakage | ff | 258.7 pA | 258.7 pA | +0.0 % | PASS |
| leakage | ss | 5.558 pA | 5.61 pA | +0.9 % | PASS |
| drv | tt | 61.48 mV | 61.48 mV | +0.0 % | PASS |
| drv | ff | 61.48 mV | 61.48 mV | +0.0 % |  |
| drv | ss | 52.27 mV | 52.27 mV | +0.0 % |  |
| hold_snm_0v6 | tt | 254.3 mV | 254.4 mV | +0.0 % |  |
| hold_snm_0v6 | ff | 250.1 mV | 250.2 mV | +0.0 % |  |
| hold_snm_0v6 | ss | 259.7 mV | 259.7 mV | +0.0 % |  |
| hold_snm_0v6_5sigma | tt | 218.4 mV | 222.1 mV | +1.7 % | PASS |
| read_swing_time | tt | 0.03785 ns | 0.112 ns | +195.9 % | PASS |
| read_swing_time | ff | 0.02851 ns | 0.07728 ns | +171.1 % | PASS |
| read_swing_time | ss | 0.05463 ns | 0.1781 ns | +226.0 % | PASS |
| read1_droop | tt | -12.02 mV | 45.95 mV | +482.1 % |  |
| read1_droop | ff | 21.74 mV | 47.02 mV | +116.3 % |  |
| read1_droop | ss | -20.19 mV | 45.43 mV | +325.0 % |  |
| area | tt | 11.99 um2 | 11.99 um2 | +0.0 % | PASS |

## Notes
- DC figures (SNM, WTV, leakage, DRV) move by at most about 1 %: the extracted R (contact
  ~17 ohm, poly tens of ohm) and C don't matter at DC. The extracted devices carry the
  layout's as/ad/ps/pd, which explains the small leakage rise at ss.
- The read swing time doubles or triples (+116 to +226 %): the wiring and coupling C of 16
  cells on the read bitline. It still passes with a wide margin.
- read1_droop (reported only, not a spec row) changes sign. On the 1W1R/1W2R read bitline the
  RWL-RBL coupling pushes RBL up when the wordline rises. On 8t_2rw the extracted droop is
  +46 mV against about -12/+22/-20 mV on the schematic. BLA-BLBA coupling within one cell is
  small (0.003 fF), so that coupling alone does not explain it. The cause has not been found.
- The 5-sigma row moves by -0.1 to +2.2 % while the nominal hold SNM at 0.6 V is unchanged.
  The extracted devices are written in the schematic order so that the same seed should give
  the same draws. That the draws really match has not been proven, so part of this change may
  come from sampling and not from the layout.
