"""Level 4: the whole macro (8t_1w1r) at transistor level in ngspice - every periphery block
present, trimmed to 4x4 for the functional runs (the replica-tracking check runs on two rows
of the 16x16 product, where the wordline load makes a weak driver visible). Every read is
compared with the behavioural Verilog run in Icarus. Each check is proven by a planted fault:
- no precharge device in one column -> the March/checkerboard test fails;
- sense enable and wordline end taken from the clock instead of the replica -> reads fail at ss;
- one read wordline driver at minimum width -> its row fails the replica-tracking check."""
import os
from concurrent.futures import ThreadPoolExecutor

import pytest

from flenbit.benches import Cond
from flenbit.macro import assembly as A
from flenbit.macro import bench as B

TT = Cond("tt", 1.2, 27)
SS = Cond("ss", 1.08, 125)
TM = B.Timing(period=4e-9)


def _pattern(cond, faults=(), **kw):
    return B.run_pattern(A.build("8t_1w1r", 4, 4, faults=faults, **kw), cond, tm=TM)


def _timing(faults):
    return B.read_timing(A.build("8t_1w1r", 16, 16, faults=faults), SS, tm=TM, rows=(0, 1))


def _retention(v_ret):
    return B.retention(A.build("8t_1w1r", 4, 4), TT, v_ret=v_ret, hold=1e-6, ramp=0.5e-6, tm=TM)


JOBS = {
    "tt": (_pattern, TT),
    "ss": (_pattern, SS),
    "no_precharge": (_pattern, SS, ("no_precharge",)),
    "sae_from_clock": (_pattern, SS, ("sae_from_clock",)),
    "timing": (_timing, ()),
    "timing_weak": (_timing, ("weak_wl_driver",)),
    "retention": (_retention, B.V_RET),
}


@pytest.fixture(scope="module")
def runs():
    workers = max(1, min(3, len(os.sched_getaffinity(0))))
    with ThreadPoolExecutor(workers) as ex:
        futs = {k: ex.submit(f, *args) for k, (f, *args) in JOBS.items()}
        return {k: f.result() for k, f in futs.items()}


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_pattern_matches_verilog(runs, corner):
    r = runs[corner]
    # checkerboard, inverse and March C- on 4 rows: 38 cycles, 37 reads x 4 columns
    assert r["cycles"] == 38 and r["bits_compared"] >= 140
    assert r["mismatches"] == []


def test_planted_missing_precharge_fails(runs):
    r = runs["no_precharge"]
    assert r["mismatches"] and all(col == 1 for _, _, col, _, _ in r["mismatches"])


def test_planted_sae_from_clock_fails_at_ss(runs):
    assert len(runs["sae_from_clock"]["mismatches"]) > 0


def test_replica_tracking(runs):
    good, weak = runs["timing"], runs["timing_weak"]
    assert good["fails"] == [], good["fails"][:3]
    assert 0 < good["t_access"] < 2.0e-9
    # the weakened row (1) and only it breaks the tracking check
    assert weak["fails"] and {row for _, row, _, _ in weak["fails"]} == {1}


def test_retention(runs):
    r = runs["retention"]
    assert r["reads"] == 16 and r["errors"] == []
    assert r["wl_max"] < 0.1            # no wordline rises through the ramps (V)
    assert 0 < r["i_leak_ret"] < r["i_leak_vdd"]
    # Its read-back compare is the pattern test's (proven by the faults above). A supply drop
    # below the DRV is no planted fault for it: the schematic cells kept their data even at
    # 0 V for 5 us (the storage nodes decay far slower than that), see the report.
