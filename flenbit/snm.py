"""Butterfly and N-curve geometry (pure numpy, unit-tested on synthetic curves).

Butterfly: curve 1 is QB = f1(Q) (Q forced), curve 2 is Q = f2(QB) (QB forced).
Both are rotated by 45 degrees, u = (x - y)/sqrt2, v = (x + y)/sqrt2, with x = Q, y = QB.
The largest square in a lobe has its diagonal along v, so its side is max|dv|/sqrt2.
The lobes are split at the metastable crossing, the crossing whose loop gain
|f1'| * |f2'| exceeds 1; without such a crossing the cell is monostable and SNM = 0.
SNM-high is the lobe where Q > QB (the cell holds 1), SNM-low the other.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

S2 = np.sqrt(2.0)


@dataclass(frozen=True)
class Butterfly:
    snm_high: float
    snm_low: float
    bistable: bool
    meta: tuple | None   # (Q, QB) of the metastable point

    @property
    def snm(self) -> float:
        return min(self.snm_high, self.snm_low)


def butterfly_snm(vin1, out1, vin2, out2, npts: int = 4001) -> Butterfly:
    """vin1 -> out1 is QB = f1(Q); vin2 -> out2 is Q = f2(QB). Arrays in volts."""
    x1, y1 = np.asarray(vin1, float), np.asarray(out1, float)
    y2, x2 = np.asarray(vin2, float), np.asarray(out2, float)
    if min(len(x1), len(x2)) < 5:
        raise ValueError("butterfly: fewer than 5 points per curve")
    u1, v1 = (x1 - y1) / S2, (x1 + y1) / S2
    u2, v2 = (x2 - y2) / S2, (x2 + y2) / S2
    o1, o2 = np.argsort(u1), np.argsort(u2)
    u1, v1, x1, y1 = u1[o1], v1[o1], x1[o1], y1[o1]
    u2, v2, x2, y2 = u2[o2], v2[o2], x2[o2], y2[o2]
    lo, hi = max(u1[0], u2[0]), min(u1[-1], u2[-1])
    if hi <= lo:
        return Butterfly(0.0, 0.0, False, None)
    u = np.linspace(lo, hi, npts)
    dv = np.interp(u, u1, v1) - np.interp(u, u2, v2)
    # slopes dy/dx of curve 1 and dx/dy of curve 2 along the common grid
    g1 = np.gradient(y1, x1) if np.all(np.diff(x1) != 0) else np.gradient(y1)
    g2 = np.gradient(x2, y2) if np.all(np.diff(y2) != 0) else np.gradient(x2)
    # sign changes between consecutive non-zero samples (a symmetric cell gives dv == 0
    # exactly at its metastable point)
    nz = np.where(np.abs(dv) > 1e-12)[0]
    metas = []
    for i, j in zip(nz[:-1], nz[1:]):
        if dv[i] * dv[j] >= 0:
            continue
        t = dv[i] / (dv[i] - dv[j])
        uc = u[i] + t * (u[j] - u[i])
        gain = abs(np.interp(uc, u1, g1)) * abs(np.interp(uc, u2, g2))
        if gain > 1.0:
            metas.append((abs(uc), uc))
    if not metas:
        return Butterfly(0.0, 0.0, False, None)
    uc = min(metas)[1]           # the metastable crossing nearest the centre
    vc = np.interp(uc, u1, v1)
    left, right = u < uc, u > uc
    a = np.max(np.abs(dv[left])) / S2 if left.any() else 0.0
    b = np.max(np.abs(dv[right])) / S2 if right.any() else 0.0
    # right lobe: u > 0 side -> Q > QB -> holds 1
    return Butterfly(float(b), float(a), True, ((uc + vc) / S2, (vc - uc) / S2))


@dataclass(frozen=True)
class NCurve:
    svnm: float   # V_B - V_A
    sinm: float   # peak current between A and B
    wtv: float    # V_C - V_B
    wti: float    # peak (negative) current between B and C


def ncurve_metrics(v, i) -> NCurve:
    """v: forced voltage on Q (rising), i: current injected into Q by the source.

    A: first - to + zero crossing, B: next + to -, C: next - to + (or the sweep end)."""
    v, i = np.asarray(v, float), np.asarray(i, float)

    def cross(k0, up):
        for k in range(k0, len(i) - 1):
            if (up and i[k] <= 0 < i[k + 1]) or (not up and i[k] >= 0 > i[k + 1]):
                t = i[k] / (i[k] - i[k + 1])
                return k, v[k] + t * (v[k + 1] - v[k])
        return None, None

    ka, va = cross(0, True)
    if ka is None:
        if i[0] > 0:
            ka, va = 0, v[0]
        else:
            raise ValueError("N-curve: no point A (current never rises through zero)")
    kb, vb = cross(ka + 1, False)
    if kb is None:
        raise ValueError("N-curve: no point B (current never falls through zero): cell monostable")
    kc, vc = cross(kb + 1, True)
    if kc is None:
        kc, vc = len(i) - 1, v[-1]
    return NCurve(svnm=float(vb - va), sinm=float(np.max(i[ka:kb + 2])),
                  wtv=float(vc - vb), wti=float(np.min(i[kb:kc + 2])))
