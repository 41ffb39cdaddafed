"""The command line stops with a message naming the cause and exit code 2."""
import subprocess
import sys

import yaml

from conftest import ROOT


def run(*args, env=None):
    import os
    e = dict(os.environ)
    e.update(env or {})
    return subprocess.run([sys.executable, "-m", "flenbit", *args], cwd=ROOT, env=e,
                          capture_output=True, text=True, timeout=300)


def test_unknown_corner():
    p = run("check", "--corners", "xx")
    assert p.returncode == 2 and "corner='xx' is unknown" in p.stderr


def test_missing_pdk():
    p = run("check", "--corners", "tt", env={"PDK_ROOT": "/nonexistent"})
    assert p.returncode == 2 and "PDK missing" in p.stderr


def test_width_under_minimum(tmp_path):
    d = yaml.safe_load((ROOT / "designs" / "8t_1w1r.yaml").read_text())
    d["devices"]["AX2"]["w"] = 0.12
    f = tmp_path / "bad.yaml"
    f.write_text(yaml.safe_dump(d))
    p = run("check", "--design", str(f), "--corners", "tt")
    assert p.returncode == 2
    assert "device AX2: w=0.12 um is below the minimum width W >= 0.15 um" in p.stderr
