"""CACE datasheets drive the same benches: the default 8t_2rw design passes at tt, ff, ss
and the planted fault (2RW pull-downs at minimum width, via a design file) exits 2."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

pytest.importorskip("cace")

from flenbit.cace import write_datasheet  # noqa: E402
from flenbit.cell import W_MIN, load_design, make_cell  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CACE = str(Path(sys.executable).parent / "cace") if (Path(sys.executable).parent / "cace").exists() \
    else shutil.which("cace")


def _run(ds: Path, *params):
    args = [CACE, ds.name, "--no-plot", "--no-progress-bar"]
    if params:
        args += ["-p", *params]
    env = dict(os.environ, PDK="ihp-sg13g2")
    return subprocess.run(args, cwd=ds.parent, env=env, capture_output=True, text=True, timeout=1200)


def test_default_passes_tt_ff_ss(tmp_path):
    cell = make_cell("8t_2rw")
    out = tmp_path / "8t_2rw"
    write_datasheet(cell, out)
    # the counted rows at tt/ff/ss (sf/fs twins and reported-only benches skipped for time)
    p = _run(out / "8t_2rw.yaml", "hold_snm_tt_ff_ss", "read_snm_tt_ff_ss", "ncurve_tt_ff_ss",
             "leakage_tt_ss", "leakage_ff")
    assert p.returncode == 0, p.stdout[-3000:]


def test_planted_fault_exits_2(tmp_path):
    design = tmp_path / "pd_min.yaml"
    d = make_cell("8t_2rw")
    sizes = {x.name: {"w": x.w, "l": x.l, "ng": x.ng} for x in d.devices}
    sizes["PD1"]["w"] = sizes["PD2"]["w"] = W_MIN
    import yaml
    design.write_text(yaml.safe_dump({"variant": "8t_2rw", "name": d.name, "devices": sizes}))
    out = tmp_path / "fault"
    write_datasheet(load_design(design), out)
    p = _run(out / "8t_2rw.yaml", "read_snm_tt_ff_ss")
    assert p.returncode == 2, p.stdout[-3000:]
