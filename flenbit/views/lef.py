"""LEF 5.8 abstracts of the compact bitcell (CLASS CORE; its tap row is part of the array), the 8x8 array (CLASS BLOCK) and the register-
file macro (CLASS BLOCK, flenbit.views.macro_views), all from one writer (`abstract_lef`).

Read from the drawn layout (klayout.db, in memory; no GDS file needed): SIZE from the
prBoundary, one PIN per label on Metal<n>.text of the top cell with the Metal<n>.pin shapes
of the top cell it lies on, OBS = the rest of Metal1..Metal3 (merged, minus the pin shapes,
split into rectangles). Layer names are the kit's tech-LEF names (Metal1, Metal2, Metal3).
"""
from __future__ import annotations

import klayout.db as kdb

from ..layout import rules as R

METALS = ("Metal1", "Metal2", "Metal3")
# kit GDS layers (sg13g2.lyp): the layout rules' table and the upper metals a macro routes on
LAYERS = {**R.L, "Metal4": (50, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
          "Metal5": (67, 0), "Metal5.pin": (67, 2), "Metal5.text": (67, 25)}


def _layers(ly):
    """name -> layer index of `ly` (None where the layout has no such layer)."""
    return {k: ly.find_layer(*v) for k, v in LAYERS.items()}


def _shapes(cell, li, rec=False):
    if li is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(li) if rec else cell.shapes(li))


def _um(v_dbu, dbu):
    s = f"{v_dbu * dbu:.3f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def _rects(region):
    out = []
    for poly in region.merged().each():
        for t in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            out.append(t.bbox())
    return sorted(out, key=lambda b: (b.bottom, b.left, b.top, b.right))


def _direction(cell, name):
    """INPUT for wordlines and write-only bitlines, OUTPUT for read-only bitlines, INOUT
    for read/write bitlines and the rails."""
    base = name.rsplit("_", 1)[0] if name not in cell.ports else name
    for p in cell.access:
        if base == p.wl:
            return "INPUT"
        if base in (p.bl, p.blb):
            return {"w": "INPUT", "r": "OUTPUT", "rw": "INOUT"}[p.kind]
    return "INOUT"


def read_pins(ly, top, layers=METALS) -> dict:
    """label -> [(layer, Box)] from the labels on <layer>.text of `top` and the <layer>.pin
    shapes of `top` each lies on (a label on no pin shape is an error)."""
    li = _layers(ly)
    pins = {}
    for m in layers:
        polys = _shapes(top, li[m + ".pin"])
        if li[m + ".text"] is None:
            continue
        for s in top.shapes(li[m + ".text"]).each():
            if not s.is_text():
                continue
            t = s.text
            pt = kdb.Point(t.x, t.y)
            hit = [b for b in (polys.merged().each()) if b.inside(pt) or b.bbox().contains(pt)]
            if not hit:
                raise ValueError(f"{top.name}: label {t.string} on {m} lies on no pin shape")
            for poly in hit:
                for r_ in _rects(kdb.Region(poly)):
                    pins.setdefault(t.string, []).append((m, r_))
    return pins


def abstract_lef(ly, top, klass, direction, layers=METALS, obs="shapes", name=None,
                 at_origin=True, order=None, pin_clearance=0.0) -> str:
    """The one LEF MACRO writer (bitcell, array, register-file macro).

    SIZE from the prBoundary; one PIN per label (read_pins), `direction(label)` ->
    INPUT/OUTPUT/INOUT, `name(label)` -> LEF pin name (default the label); VDD/VSS are
    POWER/GROUND (SHAPE ABUTMENT for a CORE cell). OBS per layer of `layers`: 'shapes' = the
    merged metal less the pin shapes, 'bbox' = the metal's bounding box less the pin shapes (a
    block abstract). With at_origin the prBoundary must start at (0, 0); otherwise every
    coordinate is moved so that it does, and FOREIGN carries the prBoundary's lower left corner
    in the GDS cell's frame: KLayout's LEF/DEF reader places the GDS cell at the macro's
    placement point minus that point, which puts the prBoundary on the LEF box. pin_clearance (um): OBS keeps that far from
    the pins (the macro's own metal is at least one spacing away from them)."""
    dbu = ly.dbu
    li = _layers(ly)
    bb = _shapes(top, li["prBoundary"], rec=True).bbox()
    if at_origin and (bb.left != 0 or bb.bottom != 0):
        raise ValueError(f"{top.name}: prBoundary must start at the origin, not {bb}")
    sh = kdb.Trans(-bb.left, -bb.bottom)
    pins = {k: [(m, r_.transformed(sh)) for m, r_ in v] for k, v in read_pins(ly, top, layers).items()}
    pin_shapes = {m: kdb.Region() for m in layers}
    for v in pins.values():
        for m, r_ in v:
            pin_shapes[m].insert(r_)
    name = name or (lambda n: n)
    u = lambda v: _um(v, dbu)   # noqa: E731
    fx, fy = u(bb.left), u(bb.bottom)
    L = [f"MACRO {top.name}", f"  CLASS {klass} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {top.name} {fx} {fy} ;",
         f"  SIZE {u(bb.width())} BY {u(bb.height())} ;", "  SYMMETRY X Y ;"]
    key = order or (lambda n: (n in ("VDD", "VSS"), _natural(n)))
    for lab in sorted(pins, key=key):
        use = {"VDD": "POWER", "VSS": "GROUND"}.get(lab, "SIGNAL")
        L += [f"  PIN {name(lab)}", f"    DIRECTION {direction(lab)} ;", f"    USE {use} ;"]
        if use != "SIGNAL" and klass == "CORE":
            L.append("    SHAPE ABUTMENT ;")
        L.append("    PORT")
        cur = None
        for m, r_ in pins[lab]:
            if m != cur:
                L.append(f"      LAYER {m} ;")
                cur = m
            L.append(f"        RECT {u(r_.left)} {u(r_.bottom)} {u(r_.right)} {u(r_.top)} ;")
        L += ["    END", f"  END {name(lab)}"]
    L.append("  OBS")
    for m in layers:
        reg = _shapes(top, li[m], rec=True).merged().transformed(sh) - pin_shapes[m]
        if obs == "bbox":
            # abstract: the metal bounding box less the pins, not every shape of the block
            keep = pin_shapes[m].sized(round(pin_clearance / dbu)) if pin_clearance else pin_shapes[m]
            reg = (kdb.Region(reg.bbox()) - keep) if not reg.is_empty() else reg
        rects = _rects(reg)
        if rects:
            L.append(f"    LAYER {m} ;")
            L += [f"      RECT {u(r_.left)} {u(r_.bottom)} {u(r_.right)} {u(r_.top)} ;" for r_ in rects]
    L += ["  END", f"END {top.name}"]
    return "\n".join(L) + "\n"


def macro_lef(cell, ly, top, klass="CORE") -> str:
    """Bitcell (CORE) or bare array (BLOCK) abstract, pins named by the cell's ports."""
    return abstract_lef(ly, top, klass, lambda n: _direction(cell, n),
                        obs="bbox" if klass == "BLOCK" else "shapes")


def _natural(n):
    import re
    return [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", n)]


def _header():
    return ('VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n')


def cell_lef(cell) -> str:
    from ..layout.compact import draw_cell
    ly = kdb.Layout()
    ly.dbu = R.DBU
    top = ly.create_cell(cell.name)
    draw_cell(cell, ly, top)
    return (f"# {cell.name}: Flenbit {cell.variant} bitcell abstract (generated by flenbit views)\n"
            + _header() + macro_lef(cell, ly, top, "CORE") + "\nEND LIBRARY\n")


def array_lef(cell) -> str:
    from ..layout.array import draw_array
    ly = kdb.Layout()
    ly.dbu = R.DBU
    top, _ = draw_array(cell, ly)
    return (f"# {top.name}: Flenbit {cell.variant} 8x8 array abstract (generated by flenbit views)\n"
            + _header() + macro_lef(cell, ly, top, "BLOCK") + "\nEND LIBRARY\n")


def lef_views(cell) -> dict:
    return {f"{cell.name}.lef": cell_lef(cell), f"{cell.name}_array8x8.lef": array_lef(cell)}


def array_size(cell) -> tuple[float, float]:
    """(width, height) um of the 8x8 array's prBoundary."""
    from ..layout.array import draw_array
    ly = kdb.Layout()
    ly.dbu = R.DBU
    top, _ = draw_array(cell, ly)
    bb = kdb.Region(top.shapes(ly.find_layer(*R.L["prBoundary"]))).bbox()
    return bb.width() * ly.dbu, bb.height() * ly.dbu


def write_lefs(cell, outdir=None) -> list:
    from pathlib import Path
    from ..generate import CELLS
    outdir = Path(outdir or CELLS / cell.variant)
    outdir.mkdir(parents=True, exist_ok=True)
    paths = []
    for fn, text in lef_views(cell).items():
        p = outdir / fn
        p.write_text(text)
        paths.append(p)
    return paths
