"""The one list of figures not yet met.

Every row of spec/spec.yaml, for every variant it applies to and every counted corner, is
held against the brief's figure (and the limit in force). A row lands in the list when

- it was not measured (no figures file, no figure, or a `pending` row: its reason), or
- the measured figure misses the brief (even where a written revision of the limit lets it
  pass: the brief is what the users asked for), or misses the limit in force.

`.ci/run` prints the list at the end of every run; `make release` refuses while it holds a
row. Cell rows read the spec check's figures (name -> corner -> figures, `_variant`), macro
rows (`scope: macro`) read the macro's figures (variant -> corner -> figures, with
`_source`: a macro row counts only when measured on the extracted macro, `extracted`)."""
from __future__ import annotations

import json
import sys
from pathlib import Path

from .cell import VARIANTS
from .check import ROOT, load_spec

CELL_FIGURES = ROOT / "reports" / "figures_corners.json"
MACRO_FIGURES = ROOT / "reports" / "figures_macro.json"

_OPS = {">=": lambda v, x: v >= x, "<=": lambda v, x: v <= x, ">": lambda v, x: v > x,
        "<": lambda v, x: v < x}
_SCALE = {"V": (1e3, "mV"), "A": (1e12, "pA"), "s": (1e9, "ns"), "m2": (1e12, "um2"),
          "J": (1e12, "pJ"), "bits": (1, "bits")}


def fmt(v, unit) -> str:
    k, u = _SCALE[unit]
    return f"{v * k:.4g} {u}"


def _pick(val, variant, corner):
    if isinstance(val, dict):
        return val.get(corner, val.get(variant))
    return val


def load_figures(path: Path) -> tuple[dict | None, str]:
    """variant -> corner -> figures (the default design of each variant), and a note."""
    path = Path(path)
    if not path.is_file():
        return None, f"no figures file {path}"
    try:
        raw = json.loads(path.read_text())
    except (OSError, ValueError) as e:
        return None, f"figures file {path} unreadable: {e}"
    out = {}
    for key, by_corner in raw.items():
        variant = next((f.get("_variant") for f in by_corner.values()
                        if isinstance(f, dict) and f.get("_variant")), key)
        if key not in (variant, f"flenbit_{variant}"):
            continue                           # another design: not the product's row
        out[variant] = by_corner
    return out, str(path)


def unmet(cell_figures: Path = CELL_FIGURES, macro_figures: Path = MACRO_FIGURES,
          spec: dict | None = None) -> list[dict]:
    spec = spec or load_spec()
    must = spec["must_pass"]
    sources = {"cell": load_figures(cell_figures), "macro": load_figures(macro_figures)}
    rows = []
    for r in spec["rows"]:
        scope = r.get("scope", "cell")
        figs, src = sources[scope]
        for variant in r.get("variants", list(VARIANTS)):
            for corner in [c for c in r.get("corners", must) if c in must]:
                limit = _pick(r["limit"], variant, corner)
                brief = _pick(r["brief"], variant, corner)
                base = {"id": r["id"], "label": r["label"], "variant": variant, "corner": corner,
                        "scope": scope}
                f = (figs or {}).get(variant, {}).get(corner)
                val = None if f is None else f.get(r["figure"])
                if val is None:
                    if "pending" in r and figs is None:
                        why = r["pending"]
                    elif f is None:
                        why = (f"not measured: {src}" if figs is None else
                               f"not measured: {src} holds no {variant} at {corner}")
                    else:
                        err = "; ".join(f"{k}: {v}" for k, v in f.get("_errors", {}).items())
                        why = f"not measured: no figure {r['figure']} in {src}" + (
                            f" ({err[:200]})" if err else "")
                    rows.append({**base, "why": why})
                    continue
                if scope == "macro" and f.get("_source") != "extracted":
                    rows.append({**base, "why": f"measured on the {f.get('_source', 'unknown')} "
                                 f"netlist only ({fmt(val, r['unit'])}); the row counts "
                                 "post-extraction"})
                    continue
                op = _OPS[r["op"]]
                if not op(val, limit):
                    rows.append({**base, "why": f"FAILS the limit in force: measured "
                                 f"{fmt(val, r['unit'])}, limit {r['op']} {fmt(limit, r['unit'])}"})
                elif not op(val, brief):
                    reason = " ".join(r.get("reason", "").split())
                    rows.append({**base, "why": f"brief {r['op']} {fmt(brief, r['unit'])} not met: "
                                 f"measured {fmt(val, r['unit'])}; limit in force "
                                 f"{r['op']} {fmt(limit, r['unit'])} ({reason})"})
    return rows


def render(rows: list[dict], out=sys.stdout) -> None:
    print(f"\nFIGURES NOT YET MET: {len(rows)} row(s)", file=out)
    for r in rows:
        print(f"  - {r['id']} [{r['variant']} {r['corner']}] {r['label']}: {r['why']}", file=out)


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="flenbit unmet")
    ap.add_argument("--cells", type=Path, default=CELL_FIGURES,
                    help="spec-check figures JSON (flenbit check --json)")
    ap.add_argument("--macro", type=Path, default=MACRO_FIGURES, help="macro figures JSON")
    ap.add_argument("--release", action="store_true",
                    help="exit 1 while the list holds a row (make release)")
    a = ap.parse_args(argv)
    rows = unmet(a.cells, a.macro)
    render(rows)
    if a.release:
        if rows:
            print(f"RELEASE REFUSED: {len(rows)} figure(s) not yet met: "
                  + ", ".join(sorted({f"{r['id']}/{r['variant']}/{r['corner']}" for r in rows})))
            return 1
        print("RELEASE: every figure met")
    return 0
