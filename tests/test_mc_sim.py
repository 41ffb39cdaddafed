"""The mismatch Monte Carlo in ngspice: varies per sample, bit-identical on a re-run."""
import numpy as np

from flenbit import benches as b
from flenbit.cell import make_cell
from flenbit.mc import mc_butterfly


def test_fixed_seed_reproducible_and_varied():
    cell = make_cell("8t_1w1r")
    c = b.Cond("tt", 1.2)
    a = mc_butterfly(cell, c, 30, seed=5, vdds=[0.6], points=100, workers=2)[0.6]
    a2 = mc_butterfly(cell, c, 30, seed=5, vdds=[0.6], points=100, workers=3)[0.6]
    d = mc_butterfly(cell, c, 30, seed=6, vdds=[0.6], points=100, workers=2)[0.6]
    assert len(a["high"]) == 30
    assert np.array_equal(a["high"], a2["high"]) and np.array_equal(a["low"], a2["low"])
    assert not np.array_equal(a["high"], d["high"])
    assert np.std(a["high"]) > 1e-3              # mismatch really varies the cell
    nominal = b.butterfly(cell, b.Cond("tt", 0.6), points=100).snm
    assert abs(np.mean(a["high"]) - nominal) < 4 * np.std(a["high"])
