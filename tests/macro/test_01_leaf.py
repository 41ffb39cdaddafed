"""Level 1: leaf cells of the macro periphery. Each leaf's logic function is proven at switch
level from its own transistor list (the list the SPICE, the CDL and the layout are written
from), the views are checked against that list, and a planted wiring fault must fail."""
import itertools
from dataclasses import replace

import pytest

from flenbit.macro import leaf as L
from flenbit.macro.logic import evaluate


def _table(leaf, ins, fn, state=None):
    bad = []
    for bits in itertools.product((0, 1), repeat=len(ins)):
        v = dict(zip(ins, bits))
        got = evaluate(leaf, v, state)
        for out, exp in fn(**v).items():
            if got.get(out) != exp:
                bad.append((v, out, got.get(out), exp))
    return bad


def pre_fn(bits, en):
    def f(**v):
        a = sum(v[f"A{i}"] << i for i in range(bits))
        e = v.get("EN", 1)
        return {f"P{k}": int(a == k and e == 1) for k in range(1 << bits)}
    return f


@pytest.mark.parametrize("bits,en", [(1, False), (1, True), (2, False), (2, True)])
def test_predecoder(bits, en):
    lf = L.predec(bits, en)
    ins = [f"A{i}" for i in range(bits)] + (["EN"] if en else [])
    assert _table(lf, ins, pre_fn(bits, en)) == []


def test_rowdrv():
    assert _table(L.rowdrv(), ["A", "B"], lambda A, B: {"WL": A & B}) == []
    assert L.rowdrv().kind == "row"


def test_wdrv():
    # WE low: both bitlines held at VDD (conditioning); WE high: BL = D, BLB = !D
    fn = lambda D, WE: {"BL": D if WE else 1, "BLB": (1 - D) if WE else 1}
    assert _table(L.wdrv(), ["D", "WE"], fn) == []


def test_rdet_rpch():
    assert _table(L.rdet(), ["BL"], lambda BL: {"DONE": 1 - BL}) == []
    assert evaluate(L.rpch(), {"PCHB": 0})["BL"] == 1
    assert evaluate(L.rpch(), {"PCHB": 1})["BL"] == "Z"


def test_sense_transparent_and_hold():
    lf = L.sense()
    # SAE high: Q follows the bitline
    for bl in (0, 1):
        assert evaluate(lf, {"BL": bl, "SAE": 1})["Q"] == bl
    # SAE low: the keeper holds either value whatever the bitline does
    for q in (0, 1):
        for bl in (0, 1):
            v = evaluate(lf, {"BL": bl, "SAE": 0}, state={"Q": q, "L": 1 - q})
            assert v["Q"] == q and v["L"] == 1 - q


def test_sense_inverting():
    lf = L.sense(invert=True)
    for bl in (0, 1):
        assert evaluate(lf, {"BL": bl, "SAE": 1})["Q"] == 1 - bl


def test_wlload_matches_cell():
    from flenbit.cell import make_cell
    cell = make_cell("8t_1w1r")
    lf = L.wlload(cell, "RWL", 15)
    ra = cell.device("RA")
    assert len(lf.devices) == 15 and all((d.w, d.l) == (ra.w, ra.l) for d in lf.devices)


def test_views_follow_the_device_list():
    for lf in (L.predec(2, True), L.rowdrv(), L.wdrv(), L.rpch(), L.sense(), L.rdet()):
        sp, cd = L.spice(lf), L.cdl(lf)
        assert sp.splitlines()[0].split()[2:] == list(lf.pins)
        assert sum(1 for ln in sp.splitlines() if ln.startswith("X")) == len(lf.devices)
        assert sum(1 for ln in cd.splitlines() if ln.startswith("M")) == len(lf.devices)


def test_planted_wiring_fault_fails():
    # write driver with the BL NAND fed from D instead of DB: must fail its table
    lf = L.wdrv()
    devs = tuple(replace(d, g="D") if d.g == "DB" else d for d in lf.devices)
    bad = replace(lf, devices=devs)
    fn = lambda D, WE: {"BL": D if WE else 1, "BLB": (1 - D) if WE else 1}
    assert _table(bad, ["D", "WE"], fn) != []
    # row driver with one NAND NMOS in parallel instead of in series: WL = A | B
    lf = L.rowdrv()
    devs = tuple(replace(d, s="VSS") if d.name == "MNG_0" else d for d in lf.devices)
    assert _table(replace(lf, devices=devs), ["A", "B"], lambda A, B: {"WL": A & B}) != []
