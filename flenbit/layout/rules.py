"""Every design rule the bitcell layout uses, by its kit name.

Values come from the kit's sg13g2_tech.json (techParams) where present; the few
rules it does not carry are constants citing the rule text of the kit's DRC deck
(libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc, docs/*_rules.md).
All values in um (areas in um2).
"""
from __future__ import annotations

import json
import os
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = "ihp-sg13g2"
TECH_JSON = PDK_ROOT / PDK / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"

_tp = json.loads(TECH_JSON.read_text())["techParams"]


def _r(name: str) -> float:
    return float(_tp[name])


GRID = _r("grid")            # manufacturing grid
DBU = 0.001                  # GDS database unit (um)

# Activ
Act_a = _r("Act_a")          # min width
Act_b = _r("Act_b")          # min space
Act_c = _r("Act_c")          # min drain/source extension beyond GatPoly
Act_d = _r("Act_d")          # min area
# GatPoly
Gat_a = _r("Gat_a")          # min width
Gat_b = _r("Gat_b")          # min space
Gat_c = _r("Gat_c")          # min extension over Activ (end cap)
Gat_d = _r("Gat_d")          # min space to Activ
Gat_e = _r("Gat_e")          # min area
# Cont
Cnt_a = _r("Cnt_a")          # exact width
Cnt_b = _r("Cnt_b")          # min space
Cnt_c = _r("Cnt_c")          # Activ enclosure
Cnt_d = _r("Cnt_d")          # GatPoly enclosure
Cnt_e = _r("Cnt_e")          # Cont on GatPoly space to Activ
Cnt_f = _r("Cnt_f")          # Cont on Activ space to GatPoly
Cnt_g1 = _r("Cnt_g1")        # pSD space to Cont on nSD-Activ
Cnt_g2 = _r("Cnt_g2")        # pSD overlap of Cont on pSD-Activ
# Metal1
M1_a = _r("M1_a")            # min width
M1_b = _r("M1_b")            # min space
M1_c = _r("M1_c")            # enclosure of Cont
M1_c1 = _r("M1_c1")          # endcap enclosure of Cont
M1_d = _r("M1_d")            # min area
# Via1 / Metal2 / Via2 / Metal3 (Metal(n) and Via(n) rules)
V1_a = _r("V1_a")            # exact Via1 width
V1_b = _r("V1_b")            # min Via1 space
V1_c = _r("V1_c")            # Metal1 enclosure of Via1
V1_c1 = _r("V1_c1")          # Metal1 endcap enclosure of Via1
Vn_a = _r("Vn_a")            # exact Via(n) width (Via2)
Vn_b = _r("Vn_b")            # min Via(n) space
Mn_a = _r("Mn_a")            # min Metal(n) width (Metal2, Metal3)
Mn_b = _r("Mn_b")            # min Metal(n) space
Mn_c = _r("Mn_c")            # Metal(n) enclosure of Via(n-1)  (M2.c, M3.c)
Mn_c1 = _r("Mn_c1")          # Metal(n) endcap enclosure of Via(n-1) (M2.c1)
Mn_d = _r("Mn_d")            # min Metal(n) area
Vn_c = _r("Vn_c")            # Metal(n) enclosure of Via(n) (M2 under Via2)
Vn_c1 = _r("Vn_c1")          # Metal(n) endcap enclosure of Via(n)
# NWell
NW_a = _r("NW_a")            # min width
NW_b = _r("NW_b")            # min space (different potential)
NW_c = _r("NW_c")            # enclosure of P+Activ (not in ThickGateOx)
NW_d = _r("NW_d")            # space to external N+Activ
NW_e = _r("NW_e")            # enclosure of NWell tie (N+Activ)
NW_f = _r("NW_f")            # space to substrate tie (P+Activ)
# pSD
pSD_a = _r("pSD_a")          # min width
pSD_b = _r("pSD_b")          # min space
pSD_c = _r("pSD_c")          # enclosure of P+Activ in NWell
pSD_c1 = _r("pSD_c1")        # enclosure of P+Activ in PWell (substrate tie)
pSD_d = _r("pSD_d")          # space to unrelated N+Activ in PWell
pSD_d1 = _r("pSD_d1")        # space to N+Activ in NWell
pSD_i = _r("pSD_i")          # enclosure of PFET gate
pSD_j = _r("pSD_j")          # space to NFET gate
pSD_k = _r("pSD_k")          # min area

# Not in sg13g2_tech.json: none needed beyond the above (M2.c = Mn_c = 0.005,
# M2.c1 = 0.05, M1.c1 = 0.05, V1.c1 = 0.05 are all present there).

# --- PDK invariants this generator relies on (fail loudly if the kit changes) ---
assert abs(GRID - 0.005) < 1e-12, f"SG13G2 grid expected 5 nm, kit says {GRID}"
assert Cnt_a == 0.16 and V1_a == 0.19 and Vn_a == 0.19, "fixed-size cut widths changed"
assert Mn_a >= M1_a and Mn_b >= M1_b, "Metal(n) rules expected no tighter than Metal1"
assert Cnt_d == Cnt_c, "poly and Activ enclosure of Cont assumed equal"

# GDS layers (layer, datatype) of the kit layer map (libs.tech/klayout/tech/sg13g2.lyp)
L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Via2": (29, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "NWell": (31, 0), "prBoundary": (189, 0),
}


def snap_up(v: float) -> float:
    """Round a distance up to the manufacturing grid."""
    import math
    return round(math.ceil(round(v / GRID, 6)) * GRID, 6)


def on_grid(v: float) -> bool:
    return abs(round(v / GRID) * GRID - v) < 1e-9
