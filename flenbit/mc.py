"""Local-mismatch Monte Carlo of the butterfly SNM and the order-statistics tail model.

Sampling: the kit's `mos_<corner>_mismatch` section, every device drawn independently at parse
time; one ngspice process per chunk loops `mc_source` after one `setseed`. The butterfly deck
holds two copies of the cell (one forced on Q, one on QB); each VTC is set by its own
independent devices, so a sample is a cell whose every device was drawn once.
Chunks have a fixed size and a seed derived from (seed, chunk index), so a fixed seed gives
bit-identical figures whatever the number of cores.

Tail model: a Gaussian is fitted to SNM-high and to SNM-low, each its own; SNM =
min(SNM-high, SNM-low) is the minimum of two independent, non-identical variables,
F_min = 1 - (1 - F_H)(1 - F_L): this gives every k-sigma figure. The seed paper's iid model
(Calhoun and Chandrakasan, ../shared/reference/000_*.txt, eqs. 6-8: f_min = 2 f (1 - F) on
one Gaussian of the pooled lobes) is reported beside it (`*_iid`).
"""
from __future__ import annotations

from dataclasses import dataclass, replace

import numpy as np
from scipy.stats import norm

from . import benches as b
from . import ngspice as ng
from .cell import Cell

CHUNK = 25


# ----------------------------------------------------------------- model

@dataclass(frozen=True)
class Fit:
    mu: float
    sigma: float
    n: int


def fit_gaussian(x) -> Fit:
    x = np.asarray(x, float)
    if len(x) < 3:
        raise ValueError("fit_gaussian: fewer than 3 samples")
    return Fit(float(np.mean(x)), float(np.std(x, ddof=1)), len(x))


@dataclass(frozen=True)
class TailModel:
    """Tail of SNM = min(SNM-high, SNM-low) from Gaussian fits of the two lobes.

    Primary (used for every k-sigma figure): each lobe its own Gaussian, the lobes independent
    and non-identical, F_min = 1 - (1 - F_H)(1 - F_L), f_min = f_H (1 - F_L) + f_L (1 - F_H).
    Beside it (`*_iid`): the seed paper's eqs. 6-8, one Gaussian fitted to the pooled lobes,
    f_min = 2 f (1 - F), F_min = 1 - (1 - F)^2. The two agree for a symmetric cell; for an
    asymmetric one (lobe means apart by many sigma) the pooled fit is wrong and the iid
    figure with it."""
    high: Fit
    low: Fit
    pooled: Fit

    @classmethod
    def from_samples(cls, high, low) -> "TailModel":
        return cls(fit_gaussian(high), fit_gaussian(low),
                   fit_gaussian(np.concatenate([np.asarray(high), np.asarray(low)])))

    # ---- per-lobe (independent, non-identical) model: the reported figure
    def _lobes(self, x):
        h, l = self.high, self.low
        return (norm.cdf(x, h.mu, h.sigma), norm.cdf(x, l.mu, l.sigma),
                norm.pdf(x, h.mu, h.sigma), norm.pdf(x, l.mu, l.sigma))

    def cdf_min(self, x):
        """F_min = 1 - (1 - F_H)(1 - F_L) (written with survival functions so the tail keeps
        its relative precision far below 1e-16)."""
        fh, fl, _, _ = self._lobes(x)
        return fh + fl - fh * fl

    def pdf_min(self, x):
        fh, fl, ph, pl = self._lobes(x)
        return ph * (1 - fl) + pl * (1 - fh)

    def quantile_min(self, prob):
        """SNM below which a fraction `prob` of cells fall (per-lobe model)."""
        from scipy.optimize import brentq
        h, l = self.high, self.low
        z = norm.isf(prob) + 3
        lo = min(h.mu - (z + 5) * h.sigma, l.mu - (z + 5) * l.sigma)
        hi = max(h.mu + 10 * h.sigma, l.mu + 10 * l.sigma)
        # solve in log space: the targets reach 1e-10 and below
        f = lambda x: np.log(max(self.cdf_min(x), 1e-300)) - np.log(prob)   # noqa: E731
        return float(brentq(f, lo, hi, xtol=1e-12, rtol=1e-12))

    def quantile_sigma(self, k: float) -> float:
        """SNM at the k-sigma point, F_min(SNM) = Phi(-k) (per-lobe model)."""
        return self.quantile_min(norm.cdf(-k))

    def sigma_at(self, x: float) -> float:
        """The sigma k with F_min(x) = Phi(-k): how many sigma a threshold `x` lies out."""
        return float(-norm.ppf(self.cdf_min(x)))

    # kept for callers of the first version: same as quantile_sigma now
    def cdf_min_indep(self, x):
        return self.cdf_min(x)

    def quantile_sigma_indep(self, k: float):
        return self.quantile_sigma(k)

    # ---- the seed paper's iid model (eqs. 6-8) on the pooled fit, reported beside
    def pdf_min_iid(self, x):
        p = self.pooled
        return 2 * norm.pdf(x, p.mu, p.sigma) * (1 - norm.cdf(x, p.mu, p.sigma))

    def cdf_min_iid(self, x):
        p = self.pooled
        return 1 - norm.sf(x, p.mu, p.sigma) ** 2

    def quantile_min_iid(self, prob):
        p = self.pooled
        return float(p.mu + p.sigma * norm.ppf(-np.expm1(0.5 * np.log1p(-prob))))

    def quantile_sigma_iid(self, k: float) -> float:
        return self.quantile_min_iid(norm.cdf(-k))


def sigma_for(bits: int, yield_: float) -> float:
    """Per-bit failure probability p = 1 - Y^(1/N) of an N-bit memory with yield Y (every bit
    must hold), and the sigma k with Phi(-k) = p. 256 bits at 99.9 % -> 4.47; 64 kbit -> 5.54; 1 Mbit -> 6.01."""
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or bits <= 0:
        raise ValueError(f"bits={bits!r}: need an integer N > 0")
    if not (0.0 < yield_ < 1.0):
        raise ValueError(f"yield={yield_!r}: need 0 < Y < 1")
    p = -np.expm1(np.log(yield_) / bits)
    return float(norm.isf(p))


def pfail_per_bit(bits: int, yield_: float) -> float:
    sigma_for(bits, yield_)       # validates
    return float(-np.expm1(np.log(yield_) / bits))


# -------------------------------------------------------------- sampling

def chunk_seed(seed: int, i: int) -> int:
    return (seed * 100003 + 7919 * i + 1) % 2147483647


def _split(data: np.ndarray, tag: str) -> list[np.ndarray]:
    """Split appended sweeps at each restart of the swept input."""
    starts = np.where(np.diff(data[:, 0]) < 0)[0] + 1
    return np.split(data, starts)


def mc_butterfly(cell: Cell, c: b.Cond, n: int, seed: int = 1, wl_on=(), vdds=None,
                 points: int = 200, workers=None, log=print) -> dict:
    """Monte Carlo butterfly SNM. Returns {vdd: {'high': array, 'low': array}} over n samples."""
    if n < 1:
        raise ValueError(f"n={n}: need at least one sample")
    vdds = list(vdds or [c.vdd])
    chunks = [(i, min(CHUNK, n - i * CHUNK)) for i in range((n + CHUNK - 1) // CHUNK)]

    def run(ch):
        i, k = ch
        tag = f"{cell.name}_mc_{c.tag}_s{seed}_c{i}"
        deck = b.butterfly_deck(cell, c, wl_on, points, mc=k, seed=chunk_seed(seed, i), mc_vdds=vdds)
        out, rd = ng.run(deck, tag)
        ng.figures(out, ["done"], tag)
        res = {}
        for j, vd in enumerate(vdds):
            d = ng.read_table(rd / f"bf_{j}.dat", 4, tag)
            sweeps = _split(d, tag)
            if len(sweeps) != k:
                raise ng.SimError(f"{tag}: expected {k} sweeps at {vd} V, got {len(sweeps)}")
            res[vd] = [b.butterfly_snm(s[:, 0], s[:, 1], s[:, 2], s[:, 3]) for s in sweeps]
        ng.cleanup(rd)
        return res

    from .cpu import pool
    from .cpu import workers as cpu_workers
    parts = pool(run, chunks, cpu_workers(workers), log=log, what="MC chunks",
                 label=lambda ch: f"{cell.name} {c.tag} chunk {ch[0]} ({ch[1]} samples)")
    out = {}
    for vd in vdds:
        bfs = [bf for p in parts for bf in p[vd]]
        out[vd] = {"high": np.array([x.snm_high for x in bfs]),
                   "low": np.array([x.snm_low for x in bfs])}
    return out


def summarise(high, low, seed: int, n: int) -> dict:
    m = TailModel.from_samples(high, low)
    snm = np.minimum(high, low)
    return {"n": n, "seed": seed,
            "mu_high": m.high.mu, "sigma_high": m.high.sigma,
            "mu_low": m.low.mu, "sigma_low": m.low.sigma,
            "mu_pooled": m.pooled.mu, "sigma_pooled": m.pooled.sigma,
            "snm_4sigma": m.quantile_sigma(4), "snm_5sigma": m.quantile_sigma(5),
            "snm_5sigma_indep": m.quantile_sigma(5),
            "snm_4sigma_iid": m.quantile_sigma_iid(4), "snm_5sigma_iid": m.quantile_sigma_iid(5),
            "snm_3sigma": m.quantile_sigma(3),
            "empirical_min": float(snm.min()),
            "empirical_3sigma": float(np.quantile(snm, norm.cdf(-3)))}


def short_mc(cell: Cell, corner: str = "tt", n: int = 100, seed: int = 1, temp: float = 27.0,
             points: int = 200) -> dict:
    """The CI Monte Carlo: hold at 1.2 V and 0.6 V, and the variant's read case at 1.2 V."""
    c = b.Cond(corner, 1.2, temp)
    hold = mc_butterfly(cell, c, n, seed, (), [1.2, 0.6], points, log=None)
    read = mc_butterfly(cell, c, n, seed + 1, b.read_wordlines(cell, True), [1.2], points, log=None)
    figs = {}
    for key, d in (("hold_1v2", hold[1.2]), ("hold_0v6", hold[0.6]), ("read_1v2", read[1.2])):
        s = summarise(d["high"], d["low"], seed, n)
        for k, v in s.items():
            figs[f"mc_{key}_{k}"] = v
    figs["hold_snm_0v6_5sigma"] = figs["mc_hold_0v6_snm_5sigma"]
    figs["hold_snm_0v6_4sigma"] = figs["mc_hold_0v6_snm_4sigma"]
    return figs


def snm_vs_vdd(cell: Cell, c: b.Cond, vdds, n: int, seed: int, points: int = 100) -> list[dict]:
    """Nominal and predicted 4/5-sigma hold SNM at each VDD."""
    mc = mc_butterfly(cell, c, n, seed, (), vdds, points)
    rows = []
    for vd in vdds:
        nom = b.butterfly(cell, replace(c, vdd=vd), points=points).snm
        m = TailModel.from_samples(mc[vd]["high"], mc[vd]["low"])
        rows.append({"vdd": vd, "nominal": nom, "snm_4sigma": m.quantile_sigma(4),
                     "snm_5sigma": m.quantile_sigma(5),
                     "empirical_min": float(np.minimum(mc[vd]["high"], mc[vd]["low"]).min())})
    return rows


def drv_5sigma(rows: list[dict], key: str = "snm_5sigma", step: float = 0.01) -> float | None:
    """Lowest VDD from which the predicted SNM stays above zero, on a `step` grid
    (linear interpolation between sweep points). None if it is never positive."""
    v = np.array([r["vdd"] for r in rows])
    s = np.array([r[key] for r in rows])
    o = np.argsort(v)
    v, s = v[o], s[o]
    if s[-1] <= 0:
        return None
    k = len(s) - 1
    while k > 0 and s[k - 1] > 0:
        k -= 1
    if k == 0:
        return float(v[0])
    # zero crossing between v[k-1] (<= 0) and v[k] (> 0)
    x = v[k - 1] + (0 - s[k - 1]) * (v[k] - v[k - 1]) / (s[k] - s[k - 1])
    return float(np.ceil(round(x / step, 6)) * step)
