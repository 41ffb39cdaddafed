"""Read-1 droop of 8t_2rw: schematic vs extracted variants. Scratch: build/droop/.
Run: cd /work/main && PYTHONPATH=/work/main .venv/bin/python docs/droop_2rw.py [corner ...]"""
import re, subprocess, sys, os, shutil
from dataclasses import replace
from pathlib import Path
from flenbit.cell import make_cell
from flenbit import benches as b, ngspice as ng, pex

D = Path(__file__).resolve().parent.parent / "build" / "droop"
D.mkdir(parents=True, exist_ok=True)
cell = make_cell("8t_2rw")
xc = pex.extracted_cell(cell, out_dir=D / "pex")      # own kpex copy, not build/pex
XP = Path(xc.extracted)

def variant(name, edit):
    """Write a modified extracted netlist; edit(card_line) -> line or None (drop)."""
    out = D / f"pex_{name}.spice"
    lines = []
    for ln in XP.read_text().splitlines():
        r = edit(ln) if ln[:1] in "RC" else ln
        if r is not None:
            lines.append(r)
    out.write_text("\n".join(lines) + "\n")
    return replace(cell, extracted=str(out))

def base(n): return n.split("__")[0]
def nets(ln): t = ln.split(); return base(t[1]), base(t[2])

VARIANTS = {
    "schematic": lambda: cell,
    "extracted": lambda: xc,
    "R_shorted": lambda: variant("rshort", lambda l: re.sub(r"\S+$", "1m", l) if l[0] == "R" else l),
    "no_C": lambda: variant("noc", lambda l: None if l[0] == "C" else l),
    "C_only_nonBL": lambda: None,   # filled below
}

def ccut(pred, name):
    return variant(name, lambda l: None if l[0] == "C" and pred(*nets(l)) else l)

VARIANTS["noC_WL_BL"] = lambda: ccut(lambda a, c: {a, c} & {"WLA", "WLB"} and {a, c} & {"BLA", "BLB", "BLBA", "BLBB"}, "nowlbl")
VARIANTS["noC_QQB_BL"] = lambda: ccut(lambda a, c: {a, c} & {"Q", "QB"} and {a, c} & {"BLA", "BLB", "BLBA", "BLBB"}, "noqbl")
VARIANTS["noC_QQB_WL"] = lambda: ccut(lambda a, c: {a, c} & {"Q", "QB"} and {a, c} & {"WLA", "WLB"}, "noqwl")
del VARIANTS["C_only_nonBL"]

def no_geom():
    """extracted R/C but device cards without as/ad/ps/pd (junction caps/leak as schematic)"""
    out = D / "pex_nogeom.spice"
    out.write_text(re.sub(r" (as|ad|ps|pd)=\S+", "", XP.read_text()))
    return replace(cell, extracted=str(out))
VARIANTS["extracted_no_asadpspd"] = no_geom
VARIANTS["noC_BL_BLcompl"] = lambda: ccut(lambda a, c: {a, c} in ({"BLA", "BLBA"}, {"BLB", "BLBB"}), "noblpair")
VARIANTS["onlyC_BLB_BLBB"] = lambda: variant("onlypair", lambda l: l if l[0] == "R" or {*nets(l)} == {"BLB", "BLBB"} else None)
VARIANTS["extracted+ic_all"] = lambda: xc
VARIANTS["extracted+blb_held"] = lambda: xc
VARIANTS["schematic+blb_held"] = lambda: cell
VARIANTS["extracted+array_nbr"] = lambda: xc

PROBE = "c1r0_q c1r0_qb c1r1_q c1r1_qb c0r0_q"

def ic_all(deck):
    """also .ic every Q/QB subnode of every cell to its net's value (hypothesis: subnodes start at 0)"""
    subs = sorted(set(re.findall(r"\b(c[01]r\d+_qb?)__\w+", deck)))
    ics = re.search(r"^\.ic (.*)$", deck, re.M).group(1)
    val = dict(re.findall(r"v\((\S+?)\)=(\S+)", ics))
    add = " ".join(f"v({s})={val[s.split('__')[0]]}" for s in subs)
    return deck.replace(".ic " + ics, ".ic " + ics + " " + add)

def blb_held(deck):
    """complementary bitline of the read-1 column held at VDD by a source (no BLB swing)"""
    return re.sub(r"^XPCHB_c1 .*$", "VHOLDB c1_blb vdd 0", deck, flags=re.M)

def array_nbr(deck):
    """array context estimate (port A): in the mirrored 8x8 extraction BLA of column j faces BLA of
    column j+1 at 0.311 fF/cell (build/pex_array). Model the neighbour as the read-0 column c0."""
    return deck.replace("\n.ic ", "\nCNBR c1_bl c0_bl {:.4g}f\n.ic ".format(16 * 0.311), 1)

DECK_EDITS = {"array_nbr": array_nbr, "ic_all": ic_all, "blb_held": blb_held}

def run(cellv, corner, p, tag, extra_ctl="", edit=None):
    deck = b.read_swing_deck(cellv, b.Cond(corner, 0.8), p)
    if edit: deck = edit(deck)
    ctl = ("meas tran q1a FIND v(c1r0_q) AT=1.5n\nmeas tran q1b FIND v(c1r0_q) AT=21.5n\n"
           "meas tran qb1a FIND v(c1r0_qb) AT=1.5n\nmeas tran qb1b FIND v(c1r0_qb) AT=21.5n\n"
           "meas tran v1pch FIND v(c1_bl) AT=1.0n\nmeas tran v1wl FIND v(c1_bl) AT=1.6n\n"
           "meas tran v1_3n FIND v(c1_bl) AT=3.5n\n"
           "meas tran bb1 FIND v(c1_blb) AT=1.5n\nmeas tran bb2 FIND v(c1_blb) AT=21.5n\nmeas tran qs0 FIND v(c1r0_q__p2_nsd) AT=0\nmeas tran qbs0 FIND v(c1r0_qb__p0_psd) AT=0\n"
           "echo FIG bb1 = $&bb1\necho FIG bb2 = $&bb2\necho FIG qs0 = $&qs0\necho FIG qbs0 = $&qbs0\n"
           "echo FIG q1a = $&q1a\necho FIG q1b = $&q1b\necho FIG qb1a = $&qb1a\necho FIG qb1b = $&qb1b\n"
           "echo FIG v1pch = $&v1pch\necho FIG v1wl = $&v1wl\necho FIG v13 = $&v1_3n\necho FIG v1 = $&v1\necho FIG v1end = $&v1end\n"
           f"wrdata wave.dat v(c1_bl) v(c1r0_q) v(c1r0_qb) v(c1_wl) v(c1r1_q)\n" + extra_ctl)
    if "c1r0_q__p2_nsd" not in deck:      # schematic: no subnodes, probe the nets themselves
        ctl = ctl.replace("c1r0_q__p2_nsd", "c1r0_q").replace("c1r0_qb__p0_psd", "c1r0_qb")
    deck = deck.replace("wrdata swing.dat", ctl + "wrdata swing.dat")
    rd = D / "runs" / tag
    if rd.exists(): shutil.rmtree(rd)
    rd.mkdir(parents=True)
    ng._spiceinit(rd)
    (rd / "deck.cir").write_text(deck)
    pr = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=rd, env=ng.env(), capture_output=True, text=True)
    (rd / "ngspice.log").write_text(pr.stdout + pr.stderr)
    return ng.figures(pr.stdout, ["tsw", "droop", "q1a", "q1b", "qb1a", "qb1b", "v1pch", "v1wl", "v13", "v1", "v1end", "bb1", "bb2", "qs0", "qbs0"], tag)

if __name__ == "__main__":
    corners = sys.argv[1:] or ["tt"]
    names = os.environ.get("VARIANTS", ",".join(VARIANTS)).split(",")
    print(f"{'variant':24s} {'corner':4s} {'port':4s} {'tsw ps':>7s} {'droop mV':>8s} {'BL@1.0n':>8s} {'BL@1.5n':>8s} {'BL@1.6n':>8s} {'BL@3.5n':>8s} {'BL@21.5n':>8s} {'Q@1.5n':>7s} {'Q@21.5n':>7s} {'QB@1.5n':>7s} {'QB@21.5n':>7s} {'BLc@1.5n':>8s} {'BLc@21.5':>8s} {'Qsub@0':>7s} {'QBsub@0':>7s}")
    for corner in corners:
        for nm in names:
            cv = VARIANTS[nm]()
            ports = [q for q in cv.read_ports if q.bl in os.environ.get("PORTS", "BLA,BLB").split(",")]
            for p in ports:
                f = run(cv, corner, p, f"{nm}_{corner}_{p.bl}", edit=DECK_EDITS.get(nm.split("+")[-1]))
                print(f"{nm:24s} {corner:4s} {p.bl:4s} {f['tsw']*1e12:7.1f} {f['droop']*1e3:8.2f} {f['v1pch']:8.4f} {f['v1']:8.4f} {f['v1wl']:8.4f} {f['v13']:8.4f} {f['v1end']:8.4f} "
                      f"{f['q1a']:7.4f} {f['q1b']:7.4f} {f['qb1a']:7.4f} {f['qb1b']:7.4f} {f['bb1']:8.4f} {f['bb2']:8.4f} {f['qs0']:7.4f} {f['qbs0']:7.4f}", flush=True)
