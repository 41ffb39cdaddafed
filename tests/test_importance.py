"""Importance sampling proven on synthetic limit functions with a known failure probability
(pure numpy, no simulator): linear at 5 sigma in 32 dimensions (the 8T cell's mismatch space),
the union of two lobes, a curved limit, the interval's coverage, agreement with plain Monte Carlo
at 3 sigma, and planted faults (weights dropped, one lobe's failure point missed) that the same
checks must reject."""
import numpy as np
import pytest
from scipy import integrate
from scipy.stats import norm

from flenbit.importance import Counter, is_sample, pfail, plain_mc

DIM = 32


def unit(i, dim=DIM):
    e = np.zeros(dim)
    e[i] = 1.0
    return e


def linear(betas, dirs):
    """Columns g_k(z) = beta_k - d_k . z (fail when <= 0): P_k = Phi(-beta_k) exactly."""
    D = np.array(dirs)

    def G(Z):
        return np.array(betas)[None, :] - Z @ D.T
    return G


def covers(r, truth):
    return r.lo <= truth <= r.hi


def test_linear_5_sigma_within_budget():
    d = np.ones(DIM) / np.sqrt(DIM)          # a direction using every variable
    r = pfail(linear([5.0], [d]), DIM, 0.0, seed=2)
    truth = norm.cdf(-5)
    assert covers(r, truth), (r, truth)
    assert r.n_sims <= 5000 and r.rel_ci <= 0.2, r
    assert r.mpfp[0] == pytest.approx(5.0, abs=0.05)      # the search found |z*| = beta
    assert r.sigma == pytest.approx(5.0, abs=0.1)


def test_union_of_two_unequal_lobes():
    # lobes at 4.5 and 5.2 sigma on orthogonal directions: P = 1 - (1 - P_H)(1 - P_L)
    G = linear([4.5, 5.2], [unit(0), unit(5)])
    truth = 1 - (1 - norm.cdf(-4.5)) * (1 - norm.cdf(-5.2))
    # (seed 3 is one of the 2 in 40 seeds whose 95 % interval misses: coverage 38/40 measured)
    r = pfail(G, DIM, 0.0, seed=5)
    assert covers(r, truth) and r.rel_ci <= 0.2 and r.n_sims <= 5000, (r, truth)


def test_curved_limit():
    # fail when z1 + k z2^2 >= beta: P = E_z2[Phi(-(beta - k z2^2))]
    beta, k = 4.5, 0.08

    def G(Z):
        return (beta - Z[:, 0] - k * Z[:, 1] ** 2)[:, None]
    truth, _ = integrate.quad(lambda t: norm.pdf(t) * norm.cdf(-(beta - k * t * t)), -12, 12)
    r = pfail(G, DIM, 0.0, seed=4)
    assert covers(r, truth) and r.n_sims <= 5000, (r, truth)


def test_interval_coverage():
    # 40 independent runs at 4 sigma: the 95 % interval must cover the truth in most of them
    # (binomial: >= 32 of 40 fails with probability < 1e-3 if the coverage really is 95 %)
    d = np.ones(DIM) / np.sqrt(DIM)
    truth = norm.cdf(-4)
    hits = sum(covers(pfail(linear([4.0], [d]), DIM, 0.0, seed=s, target_rel=0.3), truth)
               for s in range(100, 140))
    assert hits >= 32, hits


def test_against_plain_mc_at_3_sigma():
    G = linear([3.0, 3.4], [unit(1), -unit(2)])
    mc = plain_mc(G, DIM, 0.0, 200_000, seed=5)
    r = pfail(G, DIM, 0.0, seed=6)
    truth = 1 - (1 - norm.cdf(-3)) * (1 - norm.cdf(-3.4))
    assert covers(mc, truth) and covers(r, truth)
    assert r.lo <= mc.hi and mc.lo <= r.hi          # the two intervals overlap
    assert r.n_sims < mc.n_sims / 50               # and IS needed far fewer samples


def test_planted_fault_weights_dropped():
    d = np.ones(DIM) / np.sqrt(DIM)
    rng = np.random.default_rng(7)
    G = Counter(linear([5.0], [d]))
    r = is_sample(G, [5.0 * d], 0.0, rng, weights=False)
    assert not covers(r, norm.cdf(-5))
    assert r.p > 1e3 * norm.cdf(-5)


def test_planted_fault_missed_lobe():
    # sampling only around the high lobe's failure point misses the low lobe's failures
    G = Counter(linear([4.0, 4.0], [unit(0), unit(1)]))
    rng = np.random.default_rng(8)
    truth = 1 - (1 - norm.cdf(-4)) ** 2
    r = is_sample(G, [4.0 * unit(0)], 0.0, rng, defensive=0.0)
    assert not covers(r, truth)


def test_search_spending_the_budget_is_an_error():
    with pytest.raises(ValueError, match="budget"):
        pfail(linear([5.0], [unit(0)]), DIM, 0.0, seed=1, n_max=100)


def test_counter_counts_every_simulation():
    G = Counter(linear([5.0], [unit(0)]))
    r = pfail(G, DIM, 0.0, seed=9, n_max=1500, target_rel=1e-6)
    assert G.n == r.n_sims <= 1500 and r.n_is < r.n_sims


def hidden_mode():
    """A linear lobe at 4.6 sigma and a second lobe that fails mostly through z2 with an
    exponential (as an access device's subthreshold leakage grows with its threshold shift):
    its gradient at the origin is ~0.05, so a linear fit misses the mode; MPFP near z2 = -4.5."""
    def G(Z):
        return np.column_stack([4.6 - Z[:, 0], 5.5 - Z[:, 1] - np.exp(-(Z[:, 2] + 3.0))])
    p2, _ = integrate.quad(lambda t: norm.pdf(t) * norm.cdf(-(5.5 - np.exp(-(t + 3.0)))), -12, 12)
    return G, 1 - (1 - norm.cdf(-4.6)) * (1 - p2)


def test_hidden_nonlinear_mode_found_by_the_mode_search():
    G, truth = hidden_mode()
    for seed in (1, 2):
        r = pfail(G, DIM, 0.0, seed=seed)
        assert covers(r, truth) and r.rel_ci <= 0.2 and r.n_sims <= 5000, (r, truth)
        assert len(r.mpfp) >= 3          # the extra mode was added to the mixture


def test_planted_fault_mode_search_off():
    # the gradient search alone puts no proposal on the hidden mode: about half of P is missed
    # and the interval (narrow, confident) excludes the truth
    G, truth = hidden_mode()
    r = pfail(G, DIM, 0.0, seed=1, n_wide=0)
    assert not covers(r, truth) and r.p < 0.6 * truth, (r, truth)


def three_unequal_lobes():
    """Three lobes far apart in probability (4.3, 5.3, 5.6 sigma): the first carries ~95 % of P."""
    G = linear([4.3, 5.3, 5.6], [unit(0), unit(5), -unit(7)])
    return G, 1 - (1 - norm.cdf(-4.3)) * (1 - norm.cdf(-5.3)) * (1 - norm.cdf(-5.6))


def test_mixture_weights_follow_the_failure_mass():
    # the pilots move the samples to the lobe that fails most: at the same count of simulations
    # a narrower interval than with equal shares (measured over 10 seeds: 0.80..0.86 of the
    # half-width, i.e. ~30 % fewer simulations for the same +-), same truth
    G, truth = three_unequal_lobes()
    for seed in (1, 3):
        r = pfail(G, DIM, 0.0, seed=seed, n_max=2500, target_rel=1e-6)
        eq = pfail(G, DIM, 0.0, seed=seed, n_max=2500, target_rel=1e-6, adapt_weights=False)
        assert covers(r, truth) and r.n_sims == eq.n_sims == 2500, (r, truth)
        assert r.rel_ci < 0.92 * eq.rel_ci, (r.rel_ci, eq.rel_ci)
        mix = r.as_dict()["mix"]
        assert mix[0] > 2 * max(mix[1], mix[2]), mix         # the 4.3-sigma lobe's share


def test_planted_fault_stale_mixture_weights():
    # samples drawn from the adapted mixture but weighted against the first (equal) weights:
    # the dominant lobe's samples are over-weighted, the estimate misses the truth
    G, truth = three_unequal_lobes()
    r = pfail(G, DIM, 0.0, seed=1, record_mix=False)
    assert not covers(r, truth) and r.p > 1.25 * truth, (r, truth)


def test_search_samples_weighed_in():
    # the MPFP refinement batches (simulated anyway) join the estimate as stages of their own:
    # at the same count of simulations a narrower interval (measured over 200 seeds at 5 sigma:
    # mean +-15 % against +-18 %, coverage 190/200 against 189/200), same truth
    d = np.ones(DIM) / np.sqrt(DIM)
    G = linear([5.0], [d])
    for seed in (1, 2):
        r = pfail(G, DIM, 0.0, seed=seed, n_max=2500, target_rel=1e-6)
        o = pfail(G, DIM, 0.0, seed=seed, n_max=2500, target_rel=1e-6, reuse_search=False)
        assert covers(r, norm.cdf(-5)) and r.n_sims == o.n_sims, (r, o)
        assert len(r.samples["Z"]) >= len(o.samples["Z"]) + 250
        assert r.rel_ci < 0.95 * o.rel_ci, (r.rel_ci, o.rel_ci)


def test_planted_fault_search_samples_misattributed():
    # the same batches joined as if drawn from N(0, I) instead of N(z*, I): their weights are
    # far too large, P comes out ~1.4x too high and the interval misses (8 of 8 seeds); with the
    # right centre the same samples give the truth
    d = np.ones(DIM) / np.sqrt(DIM)
    for centre, ok in ((np.zeros(DIM), False), (5.0 * d, True)):
        G = Counter(linear([5.0], [d]))
        rng = np.random.default_rng(3)
        Zr = 5.0 * d + rng.standard_normal((300, DIM))
        r = is_sample(G, [5.0 * d], 0.0, rng, prior=[(centre, Zr, G(Zr))])
        assert covers(r, norm.cdf(-5)) == ok, r
        if not ok:
            assert r.p > 1.25 * norm.cdf(-5), r
