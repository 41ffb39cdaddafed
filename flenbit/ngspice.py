"""Run ngspice decks in batch, one thread per process, with the kit's .spiceinit."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

CORNERS = ("tt", "ff", "ss", "sf", "fs")
ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


class SimError(RuntimeError):
    """A simulation that failed, did not converge or printed no figure."""


def pdk_dir() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError("PDK_ROOT is not set: point it at the folder holding ihp-sg13g2")
    p = Path(root) / "ihp-sg13g2"
    if not (p / "libs.tech/ngspice/models/cornerMOSlv.lib").is_file():
        raise SimError(f"PDK missing: {p}/libs.tech/ngspice/models/cornerMOSlv.lib not found")
    return p


def check_corner(corner: str) -> str:
    if getattr(corner, "placeholder", False):   # a template placeholder (flenbit.benches.Sym)
        return corner
    if corner not in CORNERS:
        raise ValueError(f"corner={corner!r} is unknown; choose one of {CORNERS}")
    return corner


def model_lines(corner: str, mismatch: bool = False) -> str:
    check_corner(corner)
    sect = f"mos_{corner}_mismatch" if mismatch else f"mos_{corner}"
    return f".lib cornerMOSlv.lib {sect}\n"


def _spiceinit(run_dir: Path) -> None:
    src = pdk_dir() / "libs.tech/ngspice/.spiceinit"
    text = src.read_text() + "\nset num_threads=1\n"
    (run_dir / ".spiceinit").write_text(text)


def env() -> dict:
    e = dict(os.environ)
    e["PDK"] = "ihp-sg13g2"
    pdk_dir()
    return e


_FIG = re.compile(r"^FIG\s+(\S+)\s*=\s*(\S+)", re.M)
_MEAS = re.compile(r"^(\w+)\s+=\s+([-+0-9.eE]+)", re.M)
_FATAL = ("no convergence", "timestep too small", "singular matrix", "error:",
          "could not find", "unknown subckt", "fatal")


def run(deck: str, tag: str, timeout: float = 600.0, keep: bool = False) -> tuple[str, Path]:
    """Run a deck in its own folder under build/sim; return (stdout, run_dir).

    Raises SimError naming the cause when ngspice fails or reports a fatal condition.
    """
    base = BUILD / "sim"
    base.mkdir(parents=True, exist_ok=True)
    run_dir = Path(tempfile.mkdtemp(prefix=re.sub(r"[^\w.-]", "_", tag) + "_", dir=base))
    _spiceinit(run_dir)
    (run_dir / "deck.cir").write_text(deck)
    try:
        p = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=run_dir, env=env(),
                           capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as e:
        raise SimError("ngspice not found on PATH") from e
    except subprocess.TimeoutExpired as e:
        raise SimError(f"{tag}: ngspice timed out after {timeout} s") from e
    out = p.stdout + "\n" + p.stderr
    (run_dir / "ngspice.log").write_text(out)
    low = out.lower()
    bad = [f for f in _FATAL if f in low]
    if p.returncode != 0 or bad:
        lines = [ln for ln in out.splitlines() if any(f in ln.lower() for f in _FATAL)][:5]
        raise SimError(f"{tag}: ngspice failed (exit {p.returncode}; {', '.join(bad) or 'no message'}): "
                       f"{' | '.join(lines)} [log: {run_dir / 'ngspice.log'}]")
    return out, run_dir


def figures(out: str, names, tag: str) -> dict:
    """Read `FIG name = value` lines; a missing or non-numeric figure is a SimError."""
    found = {}
    for k, v in _FIG.findall(out):
        try:
            found[k] = float(v)
        except ValueError:
            pass
    missing = [n for n in names if n not in found]
    if missing:
        raise SimError(f"{tag}: ngspice printed no figure for {missing}")
    return {n: found[n] for n in names}


def read_table(path: Path, ncols: int, tag: str):
    """Read an ngspice wrdata file (x y x y ... columns) as a numpy array."""
    import numpy as np
    if not path.is_file():
        raise SimError(f"{tag}: ngspice wrote no data file {path.name}")
    a = np.loadtxt(path, ndmin=2)
    if a.size == 0 or a.shape[1] < ncols:
        raise SimError(f"{tag}: data file {path.name} is empty or short")
    return a


def cleanup(run_dir: Path) -> None:
    shutil.rmtree(run_dir, ignore_errors=True)
