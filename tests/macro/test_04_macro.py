"""Level 4: the whole macro (8t_1w1r) at transistor level in ngspice - every periphery block
present, trimmed to 4x4 (the CI form; the 16x16 product runs in `make macro`). Every read is
compared with the behavioural Verilog run in Icarus. Each check is proven by a planted fault:
- no precharge device in one column -> the checkerboard/March test fails (in that column);
- sense enable and wordline end taken from the clock instead of the replica -> reads fail at ss;
- one read wordline driver at minimum width -> its row fails the replica-tracking check. A
  4-row macro hides it (4 cells on a wordline), so the tracking check runs on a 4x4 macro whose
  read wordlines carry the gate load of 16 cells (`wl_load_cols=16`: the product's wordline);
- the write port's enables not gated by CLK -> the retention check fails (inputs left busy
  while CLK is stopped write the row they address).
The 2RW macro (8t_2rw) runs its two-port cycles at tt (the full March is `make macro`'s), its
read timing with replica tracking at ss through both ports (each read beside a write of the
other port), and retention with its own planted fault (write enables of both ports ungated).
The faults run only the part of the pattern that is needed to show them (the checkerboard)."""
from concurrent.futures import ThreadPoolExecutor

import pytest

from flenbit import cpu
from flenbit.benches import Cond
from flenbit.macro import assembly as A
from flenbit.macro import bench as B

TT = Cond("tt", 1.2, 27)
SS = Cond("ss", 1.08, 125)
TM = B.Timing(period=4e-9)


def _pattern(cond, faults=(), elements=B.ELEMENTS, variant="8t_1w1r"):
    m = A.build(variant, 4, 4, faults=faults)
    return B.run_pattern(m, cond, cycles=B.patterns(m, elements), tm=TM, tag="ci")


def _tracking(faults, variant="8t_1w1r", rows=(0, 1), load=16):
    m = A.build(variant, 4, 4, faults=faults, wl_load_cols=load)
    return B.read_timing(m, SS, tm=TM, rows=rows, energy=False, tag="ci")


def _retention(faults, variant="8t_1w1r"):
    return B.retention(A.build(variant, 4, 4, faults=faults), TT, hold=0.2e-6, ramp=0.2e-6,
                       tm=TM, tag="ci")


CB = ("checkerboard",)
JOBS = {                                          # longest first
    "tt": (_pattern, TT),
    "ss": (_pattern, SS),
    "2rw_tt": (_pattern, TT, (), ("checkerboard", "inverse", "dual"), "8t_2rw"),
    "retention": (_retention, ()),
    "2rw_retention": (_retention, (), "8t_2rw"),
    "2rw_retention_wen_not_clocked": (_retention, ("wen_not_clocked",), "8t_2rw"),
    "2rw_tracking": (_tracking, (), "8t_2rw", (0, 3), None),
    "retention_wen_not_clocked": (_retention, ("wen_not_clocked",)),
    "tracking": (_tracking, ()),
    "tracking_weak": (_tracking, ("weak_wl_driver",)),
    "no_precharge": (_pattern, SS, ("no_precharge",), CB),
    "sae_from_clock": (_pattern, SS, ("sae_from_clock",), CB),
}


@pytest.fixture(scope="module")
def runs():
    with ThreadPoolExecutor(cpu.workers(cap=3)) as ex:
        futs = {k: ex.submit(f, *args) for k, (f, *args) in JOBS.items()}
        return {k: f.result() for k, f in futs.items()}


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_pattern_matches_verilog(runs, corner):
    r = runs[corner]
    # checkerboard, inverse and March C- on 4 rows: 38 cycles, 37 reads x 4 columns
    assert r["cycles"] == 38 and r["bits_compared"] >= 140
    assert r["mismatches"] == []


def test_2rw_pattern_matches_verilog(runs):
    r = runs["2rw_tt"]
    # checkerboard written through A and read through B, inverse the other way round (each
    # read beside a write of the other port), both ports writing two rows in one cycle, both
    # reading one row, both writing the same row with the same data: 18 cycles
    assert r["cycles"] == 18 and r["bits_compared"] >= 100
    assert r["mismatches"] == []


def test_planted_missing_precharge_fails(runs):
    r = runs["no_precharge"]
    assert r["cycles"] == 5 and r["bits_compared"] == 16
    assert r["mismatches"] and all(col == 1 for _, _, col, _, _ in r["mismatches"])


def test_planted_sae_from_clock_fails_at_ss(runs):
    assert len(runs["sae_from_clock"]["mismatches"]) > 0


def test_replica_tracking(runs):
    good, weak = runs["tracking"], runs["tracking_weak"]
    assert good["fails"] == [], good["fails"][:3]
    assert good["n_access"] >= 4 and 0 < good["t_access"] < 2.0e-9
    # the weakened row (1) and only it breaks the tracking check; row 0 of the same netlist
    # (a normal driver) passes
    assert weak["fails"] and {row for _, row, _, _ in weak["fails"]} == {1}
    assert all("bitline at" in why for *_, why in weak["fails"])


def test_retention(runs):
    r = runs["retention"]
    assert r["reads"] == 16 and r["errors"] == []
    assert r["wl_max"] < 0.1            # no wordline rises through the stop and the ramps (V)
    assert 0 < r["i_leak_ret"] < r["i_leak_vdd"]


def test_planted_unclocked_write_enable_fails_retention(runs):
    r = runs["retention_wen_not_clocked"]
    assert r["wl_max"] > 0.5            # a write wordline rose while CLK was stopped
    rows_hit = {k for k, *_ in r["errors"]}
    assert len(r["errors"]) >= 4 and len(rows_hit) >= 2, r["errors"]


def test_2rw_read_timing_and_tracking(runs):
    # A writes while B reads rows 0 and 3 (3 = the replica's far row), then B writes while A
    # reads: every discharging bitline no later than the port's replica, every Q right
    r = runs["2rw_tracking"]
    assert r["fails"] == [], r["fails"][:3]
    assert r["n_access"] >= 8 and 0 < r["t_access"] < 2.0e-9


def test_2rw_retention(runs):
    r = runs["2rw_retention"]
    assert r["reads"] == 32 and r["errors"] == []     # 4 rows x 4 columns x ports A and B
    assert r["wl_max"] < 0.1
    assert 0 < r["i_leak_ret"] < r["i_leak_vdd"]


def test_2rw_planted_unclocked_write_enable_fails_retention(runs):
    # a write wordline rises while CLK is stopped: the wordline check of test_2rw_retention
    # fails. (The data may survive here: with CLK low the 2RW's bitline precharge is on and
    # fights the write driver, unlike the 1W1R's separate write port.)
    r = runs["2rw_retention_wen_not_clocked"]
    assert r["wl_max"] > 0.5, r
