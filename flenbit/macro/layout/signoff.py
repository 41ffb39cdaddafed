"""Sign-off of the whole macro layout in one call (issue 11): layout + route, kit DRC (full deck,
--antenna, density/fill of a finished tile set aside), kit LVS against the generator's CDL, the
planted decoder-output short and a planted open power stripe (LVS must fail), KLayout-PEX 2.5D RC of the flat macro, a PNG.

    from flenbit.macro.layout.signoff import signoff
    res = signoff("8t_1w1r", 16, 16, "build/macro/8t_1w1r_16x16", png="reports/macro_8t_1w1r.png")

Everything is written under out_dir (build/, never committed) except the optional PNG; the
result dict is also written to out_dir/signoff.json. At most 3 kit processes run at once (DRC,
LVS, kpex), fewer on fewer cores; DRC threads = the cores left for it.
"""
from __future__ import annotations

import json
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ...cpu import cores
from ...verify import run_drc, run_lvs
from .macro import layout_macro, open_power_stripe, short_decoder_outputs
from .pex import extract_macro

MAX_KIT_JOBS = 3          # shared machine: DRC, LVS, kpex at most at once
PNG_WIDTH = 1400          # px of the committed report picture (layout part)


def signoff(variant="8t_1w1r", rows=4, cols=4, out_dir=None, pex=True, fault=True, png=None,
            log=print) -> dict:
    """Returns {'variant', 'rows', 'cols', 'top', 'layout': {seconds, width, height, area_um2,
    area_per_bit_um2, gds, cdl}, 'drc': {errors, rules, seconds}, 'lvs': {match, seconds,
    details}, 'power': {VDD, VSS: every stripe joined to its strap}, 'fault_lvs': {caught,
    seconds} and 'fault_pwr': {caught} (top VDD stripe opened) (fault=True), 'pex': {devices, resistors,
    capacitors, seconds, netlist} (pex=True), 'png', 'ok', 'seconds'}.
    'ok' is DRC 0, LVS match, power stripes joined (and both planted faults caught, and kpex ran, when asked)."""
    t0 = time.time()
    out_dir = Path(out_dir or f"build/macro/{variant}_{rows}x{cols}")
    gds, cdl, info = layout_macro(variant, rows, cols, out_dir / "layout", log=log)
    top = info["top"]
    w, h = info["width"], info["height"]
    res = {"variant": variant, "rows": rows, "cols": cols, "top": top,
           "layout": {"seconds": round(info["seconds"], 1), "width": round(w, 3),
                      "height": round(h, 3), "area_um2": round(w * h, 1),
                      "area_per_bit_um2": round(w * h / (rows * cols), 2),
                      "pwr_stripes": info["pwr_stripes"], "blocks": info.get("blocks", []),
                      "gds": str(gds), "cdl": str(cdl)}}
    log(f"{top}: layout {w:.2f} x {h:.2f} um ({res['layout']['area_per_bit_um2']} um2/bit) "
        f"in {info['seconds']:.1f} s")
    n_jobs = max(1, min(MAX_KIT_JOBS, cores()))
    drc_threads = max(1, cores() - (n_jobs - 1))
    with ThreadPoolExecutor(n_jobs) as ex:
        jobs = {"drc": ex.submit(run_drc, gds, top, out_dir / "drc", drc_threads),
                "power": ex.submit(power_pins_connected, gds, info),
                "lvs": ex.submit(run_lvs, gds, cdl, top, out_dir / "lvs")}
        if pex:
            jobs["pex"] = ex.submit(extract_macro, gds, cdl, top, out_dir / "pex")
        if fault:
            bad = short_decoder_outputs(gds, info, out_dir / "fault" / f"{top}.gds")
            jobs["fault"] = ex.submit(run_lvs, bad, cdl, top, out_dir / "fault" / "lvs")
            opn = open_power_stripe(gds, info, out_dir / "fault_pwr" / f"{top}.gds")
            jobs["fault_pwr"] = ex.submit(power_pins_connected, opn, info)
        res["power"] = jobs["power"].result()
        log(f"{top}: power stripes joined to the straps: {res['power']}")
        d = jobs["drc"].result()
        res["drc"] = {"errors": d["errors"], "rules": d["rules"], "seconds": round(d["seconds"], 1)}
        log(f"{top}: DRC {d['errors']} errors {d['rules']} ({d['seconds']:.0f} s)")
        v = jobs["lvs"].result()
        res["lvs"] = {"match": v["match"], "seconds": round(v["seconds"], 1),
                      "details": v["details"][:20] if isinstance(v["details"], list) else v["details"]}
        log(f"{top}: LVS {'match' if v['match'] else 'MISMATCH'} ({v['seconds']:.0f} s)")
        if fault:
            f = jobs["fault"].result()
            res["fault_lvs"] = {"caught": not f["match"], "seconds": round(f["seconds"], 1)}
            log(f"{top}: planted decoder-output short {'caught' if not f['match'] else 'NOT caught'}")
            f = jobs["fault_pwr"].result()
            res["fault_pwr"] = {"caught": not f["VDD"]}
            log(f"{top}: planted open VDD stripe {'caught' if not f['VDD'] else 'NOT caught'}")
        if pex:
            try:
                net, pi = jobs["pex"].result()
                res["pex"] = dict(pi, netlist=str(net))
                log(f"{top}: kpex {pi['devices']} devices, {pi['resistors']} R, "
                    f"{pi['capacitors']} C ({pi['seconds']:.0f} s)")
            except RuntimeError as e:          # kpex failed or was stopped: reported, not ok
                res["pex"] = {"error": str(e), "devices": 0}
                log(f"{top}: kpex FAILED: {e}")
    if png:
        res["png"] = str(save_png(gds, png, width_px=PNG_WIDTH, blocks=info.get("blocks")))
    res["ok"] = (res["drc"]["errors"] == 0 and res["lvs"]["match"]
                 and res.get("fault_lvs", {}).get("caught", True)
                 and res.get("fault_pwr", {}).get("caught", True) and all(res["power"].values())
                 and (not pex or res["pex"]["devices"] > 0))
    res["seconds"] = round(time.time() - t0, 1)
    (out_dir / "signoff.json").write_text(json.dumps(res, indent=1, default=str))
    return res


def save_png(gds, png, width_px=PNG_WIDTH, blocks=None):
    """Render a GDS to PNG (klayout.lay.LayoutView, the kit's layer properties, texts hidden)
    with axes in um and, when given, the floor-plan blocks [(label, (x1, y1, x2, y2))] outlined
    and named (matplotlib), so the picture reads without a layout viewer."""
    import tempfile
    import klayout.db as kdb
    import klayout.lay as klay
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from ...layout import rules as R
    gds, png = Path(gds), Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    lyp = R.PDK_ROOT / R.PDK / "libs.tech/klayout/tech/sg13g2.lyp"
    view = klay.LayoutView()
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    if lyp.is_file():
        view.load_layer_props(str(lyp))
    view.max_hier()
    bb = view.cellview(0).layout().top_cell().dbbox()
    h_px = max(200, int(width_px * bb.height() / max(bb.width(), 1e-9)))
    view.zoom_box(bb)
    with tempfile.TemporaryDirectory() as td:
        raw = Path(td) / "raw.png"
        view.save_image_with_options(str(raw), width_px, h_px, 0, 0, 0, bb, False)
        img = plt.imread(str(raw))
    dpi = 100
    fig = plt.figure(figsize=(width_px / dpi + 1.0, h_px / dpi + 0.8), dpi=dpi)
    ax = fig.add_axes([0.6 / (width_px / dpi + 1.0), 0.5 / (h_px / dpi + 0.8),
                       width_px / dpi / (width_px / dpi + 1.0), h_px / dpi / (h_px / dpi + 0.8)])
    ax.imshow(img, extent=(bb.left, bb.right, bb.bottom, bb.top), interpolation="lanczos")
    for label, (x1, y1, x2, y2) in blocks or ():
        ax.add_patch(plt.Rectangle((x1, y1), x2 - x1, y2 - y1, fill=False, lw=1.2, ls="--",
                                   ec="white"))
        ax.text((x1 + x2) / 2, (y1 + y2) / 2, label, ha="center", va="center", fontsize=9,
                color="black", bbox=dict(boxstyle="round,pad=0.2", fc="white", ec="none", alpha=0.85))
    ax.set_xlim(bb.left, bb.right)
    ax.set_ylim(bb.bottom, bb.top)
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"{gds.stem}: {bb.width():.2f} x {bb.height():.2f} um", fontsize=10)
    fig.savefig(str(png), dpi=dpi)
    plt.close(fig)
    from PIL import Image                # matplotlib's own dependency: a 256-colour PNG
    Image.open(png).convert("RGB").quantize(colors=256).save(png, optimize=True)
    return png


def power_pins_connected(gds, info) -> dict:
    """{net: every Metal5 power stripe of `net` is on one metal net (Metal1-Metal5 and vias)
    with the net's Metal1 strap}. The kit LVS cannot tell: a stripe that floats has no device
    and is purged from the extracted netlist, and its label joins nothing."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(info["top"])
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
    names = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]
    gds_ln = {"Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
              "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
              "Metal5": (67, 0)}
    lay = {n: l2n.make_layer(ly.layer(*gds_ln[n]), n) for n in names}
    for n in names:
        l2n.connect(lay[n])
    for a, b in zip(names, names[1:]):
        l2n.connect(lay[a], lay[b])
    l2n.extract_netlist()

    def net_at(layer, x, y):
        n = l2n.probe_net(lay[layer], kdb.DPoint(x, y))
        return None if n is None else (n.circuit().name, n.cluster_id)

    out = {}
    for net, (xs, y1, y2) in info["straps"].items():
        ref = net_at("Metal1", xs, (y1 + y2) / 2)
        st = [b for n, b in info["pwr_stripes"] if n == net]
        out[net] = bool(st) and ref is not None and all(
            net_at("Metal5", (b[0] + b[2]) / 2, (b[1] + b[3]) / 2) == ref for b in st)
    return out


def main(argv=None):
    """python -m flenbit.macro.layout.signoff --variant V --rows R --cols C [--out D] [--png P]
    [--no-pex] [--no-fault]; exit 1 unless signed off."""
    import argparse
    ap = argparse.ArgumentParser(prog="flenbit.macro.layout.signoff")
    ap.add_argument("--variant", default="8t_1w1r")
    ap.add_argument("--rows", type=int, default=16)
    ap.add_argument("--cols", type=int, default=16)
    ap.add_argument("--out", default=None)
    ap.add_argument("--png", default=None)
    ap.add_argument("--no-pex", action="store_true")
    ap.add_argument("--no-fault", action="store_true")
    a = ap.parse_args(argv)
    r = signoff(a.variant, a.rows, a.cols, a.out, pex=not a.no_pex, fault=not a.no_fault,
                png=a.png)
    print(json.dumps({k: v for k, v in r.items() if k != "lvs"}, indent=1, default=str))
    return 0 if r["ok"] else 1


if __name__ == "__main__":
    raise SystemExit(main())
