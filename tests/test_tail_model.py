"""The Gaussian fits and the two min-of-lobes models on synthetic pairs with known parameters.
Per-lobe model F_min = 1 - (1 - F_H)(1 - F_L) (the reported one) and the seed paper's iid model
(eqs. 6-8, pooled fit) beside it. Tolerances follow from the sample size (standard errors)."""
import numpy as np
import pytest
from scipy import integrate
from scipy.stats import binom, norm

from flenbit.mc import TailModel, drv_5sigma, fit_gaussian, pfail_per_bit, sigma_for

MU, SIG = 0.25, 0.02
# the asymmetric cell: lobe means 291 and 178 mV, sigma 3 mV each
ASYM = ((0.291, 0.003), (0.178, 0.0032))


def pairs(n, rho, seed, mu=(MU, MU), sig=(SIG, SIG)):
    rng = np.random.default_rng(seed)
    cov = np.array([[sig[0] ** 2, rho * sig[0] * sig[1]], [rho * sig[0] * sig[1], sig[1] ** 2]])
    xy = rng.multivariate_normal(list(mu), cov, size=n)
    return xy[:, 0], xy[:, 1]


def band(snm_sorted, p):
    """Distribution-free band for the empirical p-quantile: order statistics at +-5 binomial sigma."""
    n = len(snm_sorted)
    lo_i, hi_i = int(binom.ppf(norm.cdf(-5), n, p)), int(binom.ppf(norm.cdf(5), n, p))
    return snm_sorted[lo_i], snm_sorted[min(hi_i, n - 1)]


@pytest.mark.parametrize("rho", [0.0, 0.7])
def test_recovered_parameters(rho):
    n = 4000
    h, l = pairs(n, rho, 11)
    for f in (fit_gaussian(h), fit_gaussian(l)):
        assert abs(f.mu - MU) < 5 * SIG / np.sqrt(n)
        assert abs(f.sigma - SIG) < 5 * SIG / np.sqrt(2 * (n - 1))


def test_iid_model_closed_form_and_pdf():
    h, l = pairs(2000, 0.0, 3)
    m = TailModel.from_samples(h, l)
    p = m.pooled
    for x in np.linspace(p.mu - 6 * p.sigma, p.mu + 3 * p.sigma, 9):
        F = norm.cdf(x, p.mu, p.sigma)
        assert m.cdf_min_iid(x) == pytest.approx(1 - (1 - F) ** 2, rel=1e-9, abs=1e-300)
        integ, _ = integrate.quad(m.pdf_min_iid, p.mu - 15 * p.sigma, x)
        assert integ == pytest.approx(m.cdf_min_iid(x), rel=1e-6, abs=1e-12)
    for k in (3, 4, 5, 6):
        assert m.cdf_min_iid(m.quantile_sigma_iid(k)) == pytest.approx(norm.cdf(-k), rel=1e-6)


def test_per_lobe_model_closed_form_pdf_and_quantiles():
    (mh, sh), (ml, sl) = ASYM
    h, l = pairs(3000, 0.0, 4, (mh, ml), (sh, sl))
    m = TailModel.from_samples(h, l)
    H, L = m.high, m.low
    for x in np.linspace(L.mu - 7 * L.sigma, H.mu + 2 * H.sigma, 11):
        FH, FL = norm.cdf(x, H.mu, H.sigma), norm.cdf(x, L.mu, L.sigma)
        # 1 - (1 - F_H)(1 - F_L), evaluated without cancellation (log1p/expm1)
        assert m.cdf_min(x) == pytest.approx(-np.expm1(np.log1p(-FH) + np.log1p(-FL)), rel=1e-9)
        integ, _ = integrate.quad(m.pdf_min, L.mu - 20 * L.sigma, x, points=[L.mu, H.mu], limit=200)
        assert integ == pytest.approx(m.cdf_min(x), rel=1e-6, abs=1e-14)
    for k in (3, 4, 5, 6, 7):
        q = m.quantile_sigma(k)
        assert m.cdf_min(q) == pytest.approx(norm.cdf(-k), rel=1e-6)
        assert m.sigma_at(q) == pytest.approx(k, abs=1e-6)


def test_asymmetric_cell_per_lobe_right_iid_wrong():
    # the example: pooled sigma ~58 mV and a negative 5-sigma SNM under the iid model;
    # the per-lobe model puts the 5-sigma point ~5 sigma_L below the low lobe, as it must
    (mh, sh), (ml, sl) = ASYM
    n = 4000
    h, l = pairs(n, 0.0, 8, (mh, ml), (sh, sl))
    m = TailModel.from_samples(h, l)
    assert m.pooled.sigma > 0.05
    assert m.quantile_sigma_iid(5) < 0
    # exact answer for the true parameters: the high lobe is 38 sigma away, so F_min ~ F_L
    exact = ml + sl * norm.ppf(norm.cdf(-5))
    se = sl * np.sqrt((1 + 25 / 2) / n)      # std error of mu - 5 sigma from n samples
    assert m.quantile_sigma(5) == pytest.approx(exact, abs=5 * se)
    assert m.quantile_sigma(5) > 0.15


@pytest.mark.parametrize("mu,sig", [((0.25, 0.22), (0.02, 0.012)), ((0.20, 0.20), (0.010, 0.020))])
def test_per_lobe_quantile_against_empirical(mu, sig):
    # 200k independent, unequal pairs: empirical quantile of min at Phi(-2.5) and Phi(-3)
    n = 200_000
    h, l = pairs(n, 0.0, 5, mu, sig)
    m = TailModel.from_samples(h, l)
    snm = np.sort(np.minimum(h, l))
    for k in (2.5, 3.0):
        p = norm.cdf(-k)
        lo, hi = band(snm, p)
        assert lo <= m.quantile_min(p) <= hi, (lo, m.quantile_min(p), hi)


def test_planted_fault_iid_model_misses_unequal_lobes():
    # the checker above, fed the iid model on unequal lobes, must reject it: it is the fault
    n = 200_000
    h, l = pairs(n, 0.0, 5, (0.25, 0.22), (0.02, 0.012))
    m = TailModel.from_samples(h, l)
    snm = np.sort(np.minimum(h, l))
    p = norm.cdf(-3)
    lo, hi = band(snm, p)
    assert not (lo <= m.quantile_min_iid(p) <= hi)


def test_identical_lobes_models_agree():
    h, l = pairs(200_000, 0.0, 6)
    m = TailModel.from_samples(h, l)
    assert m.quantile_sigma(5) == pytest.approx(m.quantile_sigma_iid(5), abs=3 * SIG / np.sqrt(1000))
    snm = np.sort(np.minimum(h, l))
    lo, hi = band(snm, norm.cdf(-2.5))
    assert lo <= m.quantile_min_iid(norm.cdf(-2.5)) <= hi


def test_model_is_conservative_for_correlated_lobes():
    n = 200_000
    h, l = pairs(n, 0.8, 9)
    m = TailModel.from_samples(h, l)
    p = norm.cdf(-2.5)
    emp = np.quantile(np.minimum(h, l), p)
    assert m.quantile_min(p) < emp and m.quantile_min_iid(p) < emp


def test_quantile_detects_a_shift():
    h, l = pairs(5000, 0.0, 1)
    a = TailModel.from_samples(h, l).quantile_sigma(5)
    b = TailModel.from_samples(h - SIG, l - SIG).quantile_sigma(5)
    assert a - b == pytest.approx(SIG, rel=1e-6)


def test_sigma_from_bits_and_yield():
    # p = 1 - Y^(1/N), k = -Phi^-1(p); the anchors: 256 bits at 99.9 % ~ 4.5, 1 Mbit ~ 6
    assert sigma_for(256, 0.999) == pytest.approx(4.47, abs=0.01)
    assert sigma_for(2 ** 20, 0.999) == pytest.approx(6.0, abs=0.02)
    for n, y in ((1, 0.5), (256, 0.999), (65536, 0.999), (2 ** 20, 0.99)):
        p = pfail_per_bit(n, y)
        assert (1 - p) ** n == pytest.approx(y, rel=1e-9)
        assert norm.cdf(-sigma_for(n, y)) == pytest.approx(p, rel=1e-9)
    assert sigma_for(65536, 0.999) > sigma_for(256, 0.999) > sigma_for(256, 0.9)
    for bad in ((0, 0.999), (-5, 0.999), (256, 0.0), (256, 1.0), (256, 1.5), (2.5, 0.9)):
        with pytest.raises(ValueError):
            sigma_for(*bad)


def test_drv_5sigma_interpolation():
    rows = [{"vdd": v, "snm_5sigma": s} for v, s in
            [(0.1, -0.05), (0.2, -0.01), (0.3, 0.03), (0.4, 0.06)]]
    assert drv_5sigma(rows) == pytest.approx(0.23)
    assert drv_5sigma([{"vdd": 0.1, "snm_5sigma": -1}, {"vdd": 0.2, "snm_5sigma": -1}]) is None
    assert drv_5sigma([{"vdd": 0.1, "snm_5sigma": 0.1}]) == pytest.approx(0.1)
