"""Rules the compact bitcell style needs beyond `flenbit.layout.rules`, by their kit names.

Values are read from the kit: `sg13g2_tech.json` (through `rules`) where it carries them,
else the DRC deck's own rule table `libs.tech/klayout/tech/drc/rule_decks/
sg13g2_tech_default.json` (the values the deck checks), with the deck's rule text cited.
PDK invariants are checked with exceptions (not assert), so they hold under `python -O`.
"""
from __future__ import annotations

import json

from . import rules as R

DECK_JSON = R.PDK_ROOT / R.PDK / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class PDKInvariantError(RuntimeError):
    """The kit's rules differ from what the compact generator was written for."""


def _deck() -> dict:
    d = json.loads(DECK_JSON.read_text())
    return d.get("drc_rules", d)


_d = _deck()


def _rule(name: str) -> float:
    if name not in _d:
        raise PDKInvariantError(f"rule {name} missing from {DECK_JSON}")
    return float(_d[name])


# Re-exported from the tech json (rules.py) for one import site
Gat_c = R.Gat_c          # Gat.c  min GatPoly extension over Activ (end cap)
Act_c = R.Act_c          # Act.c  min Activ extension beyond GatPoly (unequal-width series node)
Cnt_f = R.Cnt_f          # Cnt.f  min Cont on Activ space to GatPoly
NW_b = R._r("NW_b")      # NW.b   min NWell space or notch (same net)

# From the DRC deck's rule table
# 7.2 LU.a "Max. space from any portion of P+Activ inside NWell to an nSD-NWell tie = 20.00"
LU_a = _rule("LU_a")
# 7.2 LU.b "Max. space from any portion of N+Activ inside PWell to an pSD-PWell tie is 20.00 um"
LU_b = _rule("LU_b")
# 5.1 NW.b1 "Min. PWell width between NWell regions (different net)" 1.8
NW_b1 = _rule("NW_b1")

# GDS layers (layer, datatype) of the kit layer map (libs.tech/klayout/tech/sg13g2.lyp)
L = dict(R.L)

# --- invariants the compact arrangement relies on ---
if abs(R.GRID - 0.005) > 1e-12:
    raise PDKInvariantError(f"SG13G2 grid expected 5 nm, kit says {R.GRID}")
if not (R.Cnt_d == R.Cnt_c):
    raise PDKInvariantError("poly and Activ enclosure of Cont assumed equal (square heads)")
if not (R.Vn_a == R.V1_a):
    raise PDKInvariantError("Via1 and Via2 assumed the same size (stacked bars)")
if not (LU_a > 0 and LU_b > 0):
    raise PDKInvariantError("latch-up distances must be positive")
for k in ("Via2", "Metal3", "Metal3.pin", "Metal3.text", "Metal2.pin", "Metal2.text"):
    if k not in L:
        raise PDKInvariantError(f"layer {k} missing from the layer map")
