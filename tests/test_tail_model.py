"""The Gaussian fits and the min-of-two model on synthetic pairs with known parameters.
Tolerances follow from the sample size (standard errors), not from taste."""
import numpy as np
import pytest
from scipy import integrate
from scipy.stats import binom, norm

from flenbit.mc import TailModel, drv_5sigma, fit_gaussian

MU, SIG = 0.25, 0.02


def pairs(n, rho, seed):
    rng = np.random.default_rng(seed)
    cov = SIG ** 2 * np.array([[1, rho], [rho, 1]])
    xy = rng.multivariate_normal([MU, MU], cov, size=n)
    return xy[:, 0], xy[:, 1]


@pytest.mark.parametrize("rho", [0.0, 0.7])
def test_recovered_parameters(rho):
    n = 4000
    h, l = pairs(n, rho, 11)
    for f in (fit_gaussian(h), fit_gaussian(l)):
        assert abs(f.mu - MU) < 5 * SIG / np.sqrt(n)
        assert abs(f.sigma - SIG) < 5 * SIG / np.sqrt(2 * (n - 1))


def test_model_cdf_matches_closed_form_and_pdf():
    h, l = pairs(2000, 0.0, 3)
    m = TailModel.from_samples(h, l)
    p = m.pooled
    for x in np.linspace(p.mu - 6 * p.sigma, p.mu + 3 * p.sigma, 9):
        F = norm.cdf(x, p.mu, p.sigma)
        assert m.cdf_min(x) == pytest.approx(1 - (1 - F) ** 2, rel=1e-12, abs=1e-300)
        # F_min is the integral of f_min = 2 f (1 - F)
        integ, _ = integrate.quad(m.pdf_min, p.mu - 15 * p.sigma, x)
        assert integ == pytest.approx(m.cdf_min(x), rel=1e-6, abs=1e-12)
    for k in (3, 4, 5):
        q = m.quantile_sigma(k)
        assert m.cdf_min(q) == pytest.approx(norm.cdf(-k), rel=1e-6)
        # iid and independent forms agree when the lobes agree
    assert m.quantile_sigma_indep(5) == pytest.approx(m.quantile_sigma(5), abs=3 * SIG / np.sqrt(1000))


def test_model_quantile_against_empirical_uncorrelated():
    # 200k uncorrelated pairs: empirical quantile of min at p = Phi(-2.5) vs the model
    n = 200_000
    h, l = pairs(n, 0.0, 5)
    m = TailModel.from_samples(h, l)
    p = norm.cdf(-2.5)
    snm = np.sort(np.minimum(h, l))
    # distribution-free band for the empirical quantile: order statistics at +-5 binomial sigma
    k = n * p
    lo_i, hi_i = int(binom.ppf(norm.cdf(-5), n, p)), int(binom.ppf(norm.cdf(5), n, p))
    assert snm[lo_i] <= m.quantile_min(p) <= snm[hi_i], (snm[lo_i], m.quantile_min(p), snm[hi_i], k)


def test_model_is_conservative_for_correlated_lobes():
    # positively correlated lobes fail together less often than independent ones:
    # the iid model then predicts a lower (safer) tail SNM than the sample shows
    n = 200_000
    h, l = pairs(n, 0.8, 9)
    m = TailModel.from_samples(h, l)
    p = norm.cdf(-2.5)
    emp = np.quantile(np.minimum(h, l), p)
    assert m.quantile_min(p) < emp


def test_quantile_detects_a_shift():
    # the model follows the data: a 1-sigma lower mean moves the 5-sigma point by ~sigma
    h, l = pairs(5000, 0.0, 1)
    a = TailModel.from_samples(h, l).quantile_sigma(5)
    b = TailModel.from_samples(h - SIG, l - SIG).quantile_sigma(5)
    assert a - b == pytest.approx(SIG, rel=1e-9)


def test_drv_5sigma_interpolation():
    rows = [{"vdd": v, "snm_5sigma": s} for v, s in
            [(0.1, -0.05), (0.2, -0.01), (0.3, 0.03), (0.4, 0.06)]]
    assert drv_5sigma(rows) == pytest.approx(0.23)
    assert drv_5sigma([{"vdd": 0.1, "snm_5sigma": -1}, {"vdd": 0.2, "snm_5sigma": -1}]) is None
    assert drv_5sigma([{"vdd": 0.1, "snm_5sigma": 0.1}]) == pytest.approx(0.1)
