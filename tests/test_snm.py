"""SNM and N-curve geometry on synthetic curves with known answers."""
import numpy as np
import pytest
from scipy.special import expit

from flenbit.snm import butterfly_snm, ncurve_metrics


def step(x, trip, width=1e-4, vdd=1.0):
    # a very steep inverter: VDD below the trip point, 0 above
    return vdd * expit(-(x - trip) / width)


def test_known_rectangles():
    # inverter 1 trips at 0.4, inverter 2 at 0.7 (VDD = 1): lobes are 0.6 x 0.7 and 0.4 x 0.3
    x = np.linspace(0, 1, 4001)
    bf = butterfly_snm(x, step(x, 0.4), x, step(x, 0.7))
    assert bf.bistable
    assert bf.snm_high == pytest.approx(0.6, abs=2e-3)
    assert bf.snm_low == pytest.approx(0.3, abs=2e-3)
    assert bf.snm == pytest.approx(0.3, abs=2e-3)


def test_symmetric_square():
    x = np.linspace(0, 1.2, 801)
    bf = butterfly_snm(x, step(x, 0.6, vdd=1.2), x, step(x, 0.6, vdd=1.2))
    assert bf.snm_high == pytest.approx(0.6, abs=3e-3)
    assert bf.snm_low == pytest.approx(bf.snm_high, abs=1e-9)
    assert bf.meta[0] == pytest.approx(0.6, abs=3e-3)


def test_monostable_pair_gives_zero():
    # shallow inverters (gain 0.5): one crossing, a stable one -> SNM 0, not the naive lobe size
    x = np.linspace(0, 1, 401)
    f = 1 - 0.5 * x
    bf = butterfly_snm(x, f, x, f)
    assert not bf.bistable
    assert bf.snm == 0.0


def test_monostable_skewed_pair_gives_zero():
    # steep but shifted so that the curves cross only once (a cell that lost state)
    x = np.linspace(0, 1, 2001)
    f1 = np.clip(1.6 - 2 * x, 0, 1)          # trips high
    f2 = np.clip(0.4 - 2 * x, 0, 1)          # trips low
    bf = butterfly_snm(x, f1, x, f2)
    assert bf.snm == 0.0


def test_tanh_high_gain_symmetric():
    x = np.linspace(0, 1.2, 1201)
    f = 0.6 - 0.6 * np.tanh(8 * (x - 0.6))
    bf = butterfly_snm(x, f, x, f)
    assert bf.bistable
    assert 0.2 < bf.snm < 0.6
    assert bf.snm_high == pytest.approx(bf.snm_low, rel=1e-6)


def test_ncurve_cubic():
    # i(v) = k (v - a)(v - b)(v - c) with A=0.1, B=0.55, C=1.2
    v = np.linspace(0, 1.2, 1201)
    a, b, c = 0.1, 0.55, 1.2
    i = 1e-4 * (v - a) * (v - b) * (v - c)
    n = ncurve_metrics(v, i)
    assert n.svnm == pytest.approx(b - a, abs=2e-3)
    assert n.wtv == pytest.approx(c - b, abs=2e-3)
    seg = (v > a) & (v < b)
    assert n.sinm == pytest.approx(i[seg].max(), rel=1e-3)
    assert n.wti == pytest.approx(i[(v > b)].min(), rel=1e-3)
    assert n.wti < 0 < n.sinm


def test_ncurve_monostable_raises():
    v = np.linspace(0, 1, 101)
    with pytest.raises(ValueError, match="no point B"):
        ncurve_metrics(v, v - 0.2)
