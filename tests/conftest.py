import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
os.environ["PDK"] = "ihp-sg13g2"

import shutil  # noqa: E402

import pytest  # noqa: E402

# A missing tool is a failure naming the tool and how it is installed - never a skip.
HOW = {
    "ngspice": "apt-get install ngspice (make venv does it)",
    "iverilog": "apt-get install iverilog (make venv does it)",
    "vvp": "apt-get install iverilog (make venv does it)",
    "xschem": "apt-get install xschem, or build it from source (the image ships /usr/local/bin/xschem)",
    "openroad": "OpenROAD (the image ships /usr/local/bin/openroad; OpenROAD-flow-scripts)",
    "sta": "OpenSTA (the image ships /usr/local/bin/sta)",
    "kpex": "pip install klayout-pex into .venv (requirements.txt; make venv does it)",
    "cace": "pip install cace into .venv (requirements.txt; make venv does it)",
}


def require(*tools):
    """Fail (not skip) unless every tool is on PATH or in the venv's bin folder."""
    missing = [t for t in tools
               if not shutil.which(t) and not (Path(sys.executable).parent / t).is_file()]
    if missing:
        pytest.fail("missing tool(s): " + "; ".join(f"{t}: {HOW.get(t, 'install it')}"
                                                   for t in missing), pytrace=False)


def require_pdk():
    p = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    for sub in ("libs.tech/klayout/tech/drc/run_drc.py", "libs.tech/klayout/tech/lvs/run_lvs.py",
                "libs.tech/ngspice/models/cornerMOSlv.lib"):
        if not (p / sub).is_file():
            pytest.fail(f"IHP SG13G2 kit incomplete: {p / sub} missing (set PDK_ROOT to the kit)",
                        pytrace=False)
