"""Planted spec-level faults: each must make its row FAIL, or the checker is broken."""
from __future__ import annotations

from .cell import W_MIN, make_cell
from .check import Plan, characterise, evaluate, load_spec

# (description, variant, {device: new size}, bench, spec row id)
FAULTS = [
    ("8t_2rw pull-downs narrowed to the minimum width", "8t_2rw",
     {"PD1": {"w": W_MIN}, "PD2": {"w": W_MIN}}, "read", "read_snm_2rw"),
    ("8t_1w1r read access device RA lengthened to 10 um", "8t_1w1r",
     {"RA": {"l": 10.0}}, "read_swing", "read_swing"),
    # port 1 (stack on Q): proves the slowest-port logic of the bench. A driver (RD)
    # lengthened instead is masked at 100 mV: its channel charge shares with the bitline.
    ("10t_1w2r read access device RA1 lengthened to 10 um", "10t_1w2r",
     {"RA1": {"l": 10.0}}, "read_swing", "read_swing"),
]


def faulty_cell(variant, changes, name=None):
    cell = make_cell(variant)
    for dev, kw in changes.items():
        cell = cell.with_size(dev, **kw)
    if name:
        from dataclasses import replace
        cell = replace(cell, name=name)
    return cell


def run_faults(corners=("tt", "ff", "ss"), plan=Plan(), log=print) -> bool:
    """Every fault's bench at every corner in one parallel run; each must make its row FAIL."""
    spec = load_spec()
    cells, benches = [], set()
    for k, (desc, variant, changes, bench, row_id) in enumerate(FAULTS, 1):
        cells.append(faulty_cell(variant, changes, name=f"fault{k}_{variant}"))
        benches.add(bench)
        log(f"planted fault {k}/{len(FAULTS)}: {desc}: bench '{bench}' at {', '.join(corners)}, "
            f"row {row_id} must FAIL")
    # only the bench each fault needs runs on its cell
    res = characterise(cells, corners, plan, benches=benches,
                       log=lambda m: log("    " + m), only=dict(
                           (c.name, f[3]) for c, f in zip(cells, FAULTS)))
    all_caught = True
    for cell, (desc, variant, changes, bench, row_id) in zip(cells, FAULTS):
        rows = [r for r in evaluate(spec, {cell.name: res[cell.name]})
                if r["id"] == row_id and r["counts"]]
        fails = [r for r in rows if r["status"] == "FAIL"]
        caught = bool(fails)
        all_caught &= caught
        detail = ", ".join(f"{r['corner']}: {r['measured']!r}" for r in rows)
        log(f"planted fault: {desc} -> row {row_id} "
            f"{'FAILS at ' + ','.join(r['corner'] for r in fails) + ' (caught)' if caught else 'PASSES (NOT caught)'}"
            f" [{detail}]")
    return all_caught
