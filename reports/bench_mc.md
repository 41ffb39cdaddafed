# Monte Carlo runner benchmark (8t_1w1r, tt, 1.2 V, hold SNM, 200 samples, 200-point sweeps, 8 cores)

Measured by `make bench-mc` (flenbit/bench_mc.py), both runners in the same run.

| runner | wall time | samples | mean SNM | sigma |
|---|---|---|---|---|
| Flenbit `mc.mc_butterfly` (chunks of 25, one ngspice per chunk) | 3.58 s | 200 | 466.2 mV | 8.76 mV |
| CACE `iterations` condition (xschem + ngspice per sample), exit 0 | 35.64 s | 200 | 465.8 mV | 8.50 mV |

Ratio CACE / Flenbit: **10.0x**.

Bare-ngspice floor: one sweep x samples / cores = 97 ms x 200 / 8 = **2.41 s** (marginal sweep inside a loop); with one ngspice start-up per sample (279 ms each) 6.97 s.

Samples differ between the runners (different seeds per sample), the statistics agree.
