"""Explicit per-device mismatch draws against the kit's own `mos_tt_mismatch`, and importance
sampling against plain Monte Carlo on the simulated cell (short forms; `make retention` runs
them on thousands of samples)."""
import numpy as np
import pytest
from scipy.stats import beta, ks_2samp, kstest

from flenbit import benches as b
from flenbit.cell import make_cell
from flenbit.importance import Counter, MismatchSpace, kit_draws, lobes, pfail, snm_function
from flenbit.mc import TailModel, mc_butterfly

CELL = make_cell("8t_1w1r")


def draws_match(Z):
    """Problems of a z-score sample against N(0, I) (empty: consistent). Bounds at ~4 standard
    errors per variable (with 32 variables a false alarm is rarer than 1e-3)."""
    n, d = Z.shape
    bad = []
    m, s = Z.mean(0), Z.std(0, ddof=1)
    if np.abs(m).max() > 4 / np.sqrt(n):
        bad.append(f"mean {np.abs(m).max():.3f}")
    if np.abs(s - 1).max() > 4 / np.sqrt(2 * n):
        bad.append(f"std {s.min():.3f}..{s.max():.3f}")
    p = min(kstest(Z[:, i], "norm").pvalue for i in range(d))
    if p * d < 1e-3:
        bad.append(f"KS p {p:.2g}")
    return bad


@pytest.fixture(scope="module")
def kit():
    return np.concatenate([kit_draws(CELL, "tt", 300, s) for s in (1, 2)])


def test_kit_draws_are_the_explicit_model(kit):
    sp = MismatchSpace(CELL)
    assert kit.shape == (600, sp.dim) == (600, 32)
    assert draws_match(kit) == []
    # independent per device and parameter
    c = np.corrcoef(kit.T) - np.eye(sp.dim)
    assert np.abs(c).max() < 5 / np.sqrt(600)


def test_planted_fault_wrong_kit_sigma(kit):
    # an explicit model whose pmos delvto sigma were 25 % too large sees kit draws 0.8 wide
    sp = MismatchSpace(CELL)
    wrong = sp.sigma.copy()
    for i, d in enumerate(sp.devices):
        if d.kind == "p":
            wrong[4 * i] *= 1.25
    Zw = (sp.values(kit) - sp.nominal) / wrong
    assert draws_match(Zw)


def lobes_match(a, b):
    """Problems of two samples of one lobe that should share a distribution (empty: consistent):
    two-sample KS, means within 4 standard errors, spreads within 4 standard errors of 1."""
    n, m = len(a), len(b)
    bad = []
    if ks_2samp(a, b).pvalue < 1e-3:
        bad.append("KS")
    if abs(a.mean() - b.mean()) > 4 * np.hypot(a.std() / np.sqrt(n), b.std() / np.sqrt(m)):
        bad.append("mean")
    if abs(b.std(ddof=1) / a.std(ddof=1) - 1) > 4 * np.sqrt(1 / (2 * n) + 1 / (2 * m)):
        bad.append("spread")
    return bad


def test_snm_lobes_kit_vs_explicit():
    n, vdd = 300, 0.6
    k = mc_butterfly(CELL, b.Cond("tt", 1.2), n, 4, (), [vdd], points=100, log=None)[vdd]
    sp = MismatchSpace(CELL)
    Z = np.random.default_rng(4).standard_normal((n, sp.dim))
    e = lobes(CELL, b.Cond("tt", vdd), Z, [vdd])[vdd]
    for j, name in enumerate(("high", "low")):
        assert lobes_match(k[name], e[:, j]) == [], name
    # planted fault: draws at 60 % of the kit's sigma are told apart by the same check
    f = lobes(CELL, b.Cond("tt", vdd), 0.6 * Z[:150], [vdd])[vdd]
    assert "spread" in lobes_match(k["high"], f[:, 0])


def test_importance_sampling_against_plain_mc_on_the_cell():
    sp = MismatchSpace(CELL)
    c = b.Cond("tt", 0.6)
    G = snm_function(CELL, c)
    n = 700
    Y = G(np.random.default_rng(5).standard_normal((n, sp.dim)))
    thr = TailModel.from_samples(Y[:, 0], Y[:, 1]).quantile_sigma(2.0)
    f = int((Y.min(axis=1) <= thr).sum())
    lo, hi = beta.ppf(0.025, f, n - f + 1), beta.ppf(0.975, f + 1, n - f)
    # short form: no mode search (n_wide=0; the synthetic tests prove it), one CE pilot
    r = pfail(Counter(G), sp.dim, thr, seed=6, n_max=800, target_rel=0.25, n_explore=40,
              n_refine=60, iters=1, n_wide=0, adapt=1)
    assert f >= 8                                  # plain MC can measure here
    assert r.lo <= hi and lo <= r.hi, ((f / n, lo, hi), r)
    # at a similar count (search included) IS gives a narrower interval than plain MC
    assert r.n_sims <= 800 and r.p > 0 and (r.hi - r.lo) < (hi - lo)
