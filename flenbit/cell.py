"""One description of each bitcell: topology (in code) + sizes (design YAML).

Every view (SPICE, CDL, xschem, benches, later layout) is written from a `Cell`
returned by `make_cell`; no view re-declares a device or a size.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

# Device limits of sg13_lv_nmos / sg13_lv_pmos (model range, kit grid), in um.
L_MIN = 0.13
L_MAX = 10.0
W_MIN = 0.15
W_MAX = 10.0
GRID = 0.005

MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}

# Topologies: device -> (kind, drain, gate, source, bulk).
_CORE = {
    "PU1": ("p", "Q", "QB", "VDD", "VDD"),
    "PD1": ("n", "Q", "QB", "VSS", "VSS"),
    "PU2": ("p", "QB", "Q", "VDD", "VDD"),
    "PD2": ("n", "QB", "Q", "VSS", "VSS"),
}


def _write_pair(wl, bl, blb, sfx=""):
    return {
        f"AX1{sfx}": ("n", bl, wl, "Q", "VSS"),
        f"AX2{sfx}": ("n", blb, wl, "QB", "VSS"),
    }


def _read_stack(rwl, rbl, sfx="", gate="QB"):
    # driver gate on QB: RBL discharges when Q = 0 (QB = 1); on Q: when Q = 1
    return {
        f"RD{sfx}": ("n", f"RN{sfx}", gate, "VSS", "VSS"),
        f"RA{sfx}": ("n", rbl, rwl, f"RN{sfx}", "VSS"),
    }


@dataclass(frozen=True)
class Port:
    """A wordline with its bitline(s).

    kind 'rw': access pair, bl on Q and blb on QB (reads and writes).
    kind 'r' : decoupled read stack, rbl discharges when Q = 0.
    """
    wl: str
    bl: str
    blb: str | None
    kind: str


VARIANTS = {
    "8t_1w1r": {
        "ports": ["WWL", "WBL", "WBLB", "RWL", "RBL", "VDD", "VSS"],
        "topology": {**_CORE, **_write_pair("WWL", "WBL", "WBLB"), **_read_stack("RWL", "RBL")},
        "access": [Port("WWL", "WBL", "WBLB", "w"), Port("RWL", "RBL", None, "r")],
    },
    "10t_1w2r": {
        "ports": ["WWL", "WBL", "WBLB", "RWL0", "RBL0", "RWL1", "RBL1", "VDD", "VSS"],
        "topology": {**_CORE, **_write_pair("WWL", "WBL", "WBLB"),
                     **_read_stack("RWL0", "RBL0", "0"), **_read_stack("RWL1", "RBL1", "1", gate="Q")},
        "access": [Port("WWL", "WBL", "WBLB", "w"), Port("RWL0", "RBL0", None, "r"),
                   Port("RWL1", "RBL1", None, "r")],
    },
    "8t_2rw": {
        "ports": ["WLA", "BLA", "BLBA", "WLB", "BLB", "BLBB", "VDD", "VSS"],
        "topology": {**_CORE, **_write_pair("WLA", "BLA", "BLBA", "A"),
                     **_write_pair("WLB", "BLB", "BLBB", "B")},
        "access": [Port("WLA", "BLA", "BLBA", "rw"), Port("WLB", "BLB", "BLBB", "rw")],
    },
}

DESIGNS_DIR = Path(__file__).resolve().parent.parent / "designs"


@dataclass(frozen=True)
class Device:
    name: str
    kind: str          # 'n' or 'p'
    d: str
    g: str
    s: str
    b: str
    w: float           # um, total width
    l: float           # um
    ng: int = 1

    @property
    def model(self) -> str:
        return MODELS[self.kind]

    @property
    def pins(self):
        return (self.d, self.g, self.s, self.b)


@dataclass(frozen=True)
class Cell:
    name: str
    variant: str
    ports: tuple
    devices: tuple
    access: tuple = field(default=())
    # path of an extracted (post-layout) subcircuit written by flenbit.pex; when set,
    # netlist.flat_instance emits that body instead of the schematic devices
    extracted: str | None = None
    # name of a DUT subcircuit defined outside the bench (CACE's `CACE{DUT_name}`, included
    # from `CACE{DUT_path}`: the schematic or the extracted netlist); when set,
    # netlist.flat_instance instantiates it and reaches Q/QB as hierarchical nodes
    dut: str | None = None

    def device(self, name: str) -> Device:
        for d in self.devices:
            if d.name == name:
                return d
        raise KeyError(name)

    @property
    def write_ports(self):
        return [p for p in self.access if p.kind in ("w", "rw")]

    @property
    def read_ports(self):
        return [p for p in self.access if p.kind in ("r", "rw")]

    @property
    def internal_nets(self):
        nets = []
        for d in self.devices:
            for n in d.pins:
                if n not in self.ports and n not in nets:
                    nets.append(n)
        return nets

    def with_size(self, device: str, **kw) -> "Cell":
        """A copy with one device re-sized (used by the planted faults); validated."""
        sizes = {d.name: {"w": d.w, "l": d.l, "ng": d.ng} for d in self.devices}
        if device not in sizes:
            raise ValueError(f"{self.name}: no device {device!r}")
        sizes[device].update(kw)
        return make_cell(self.variant, sizes, name=self.name)


def _on_grid(v: float) -> bool:
    return abs(round(v / GRID) * GRID - v) < 1e-9


def validate_size(dev: str, w, l, ng) -> None:
    """Raise ValueError naming the device and the rule it breaks."""
    for k, v in (("w", w), ("l", l)):
        if not isinstance(v, (int, float)) or isinstance(v, bool):
            raise ValueError(f"device {dev}: {k}={v!r} is not a number (um)")
    if not isinstance(ng, int) or isinstance(ng, bool) or ng < 1:
        raise ValueError(f"device {dev}: ng={ng!r} must be an integer >= 1")
    if l < L_MIN - 1e-9:
        raise ValueError(f"device {dev}: l={l} um is below the minimum length L >= {L_MIN} um")
    if l > L_MAX + 1e-9:
        raise ValueError(f"device {dev}: l={l} um is above the model range L <= {L_MAX} um")
    if w < W_MIN - 1e-9:
        raise ValueError(f"device {dev}: w={w} um is below the minimum width W >= {W_MIN} um")
    if w / ng < W_MIN - 1e-9:
        raise ValueError(f"device {dev}: w/ng={w / ng:.4g} um is below the minimum finger width "
                         f"W/ng >= {W_MIN} um")
    if w / ng > W_MAX + 1e-9:
        raise ValueError(f"device {dev}: w/ng={w / ng:.4g} um is above the model range W/ng <= {W_MAX} um")
    if not _on_grid(l):
        raise ValueError(f"device {dev}: l={l} um is off the {GRID} um manufacturing grid")
    if not _on_grid(w / ng):
        raise ValueError(f"device {dev}: w/ng={w / ng:.6g} um is off the {GRID} um manufacturing grid")


NAME_RE = re.compile(r"[A-Za-z_][A-Za-z0-9_]{0,63}")


def check_name(name) -> str:
    """A design name becomes a subcircuit, a GDS cell and folder names: an identifier only."""
    if not isinstance(name, str) or not NAME_RE.fullmatch(name):
        raise ValueError(f"design name={name!r} is not an identifier (letters, digits and _, "
                         "not starting with a digit, at most 64 characters)")
    return name


def make_cell(variant: str = "8t_1w1r", sizes: dict | None = None, name: str | None = None) -> Cell:
    """Build a validated cell. `sizes` maps device -> {w, l, ng} in um (default: designs/<variant>.yaml)."""
    if variant not in VARIANTS:
        raise ValueError(f"variant={variant!r} is unknown; choose one of {sorted(VARIANTS)}")
    spec = VARIANTS[variant]
    if sizes is None:
        return load_design(DESIGNS_DIR / f"{variant}.yaml")
    name = f"flenbit_{variant}" if name is None else name
    check_name(name)
    topo = spec["topology"]
    if not isinstance(sizes, dict):
        raise ValueError(f"{variant}: devices must be a mapping device -> {{w, l, ng}}, "
                         f"got {type(sizes).__name__}")
    missing = [d for d in topo if d not in sizes]
    extra = [d for d in sizes if d not in topo]
    if extra:
        raise ValueError(f"{variant}: unknown device(s) {extra}; the topology has {list(topo)}")
    if missing:
        raise ValueError(f"{variant}: sizes missing for device(s) {missing}")
    devs = []
    for dname, (kind, d, g, s, b) in topo.items():
        sz = sizes[dname] or {}
        if not isinstance(sz, dict):
            raise ValueError(f"device {dname}: sizes must be a mapping {{w, l, ng}}, got {sz!r}")
        for k in sz:
            if k not in ("w", "l", "ng"):
                raise ValueError(f"device {dname}: unknown size key {k!r} (use w, l, ng)")
        if "w" not in sz or "l" not in sz:
            raise ValueError(f"device {dname}: both w and l must be given (um)")
        w, l, ng = sz["w"], sz["l"], sz.get("ng", 1)
        validate_size(dname, w, l, ng)
        devs.append(Device(dname, kind, d, g, s, b, float(w), float(l), int(ng)))
    return Cell(name, variant, tuple(spec["ports"]), tuple(devs),
                tuple(spec["access"]))


def load_design(path) -> Cell:
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"design file {path} does not exist")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        mark = getattr(e, "problem_mark", None)
        where = f" at line {mark.line + 1}, column {mark.column + 1}" if mark else ""
        what = getattr(e, "problem", None) or type(e).__name__
        raise ValueError(f"design file {path}: not valid YAML{where}: {what}") from None
    except (OSError, UnicodeDecodeError) as e:
        raise ValueError(f"design file {path}: cannot be read: {e}") from None
    if not isinstance(data, dict) or "variant" not in data or "devices" not in data:
        raise ValueError(f"design file {path}: needs keys 'variant' and 'devices'")
    unknown = sorted(set(data) - {"variant", "devices", "name"})
    if unknown:
        raise ValueError(f"design file {path}: unknown key(s) {unknown} (use variant, name, devices)")
    try:
        return make_cell(data["variant"], data["devices"], name=data.get("name"))
    except ValueError as e:
        raise ValueError(f"design file {path}: {e}") from None
