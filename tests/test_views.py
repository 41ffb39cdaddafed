"""Views: committed files are current, and the xschem schematic is the generator's circuit."""
import pytest

from flenbit.cell import VARIANTS, make_cell
from flenbit.generate import CELLS, bench_decks, views
from flenbit.xschem import netlist_sch, parse_spice

from conftest import require


@pytest.mark.parametrize("variant", list(VARIANTS))
def test_committed_views_up_to_date(variant):
    cell = make_cell(variant)
    for fn, text in views(cell).items():
        p = CELLS / variant / fn
        assert p.is_file(), f"{p} is not committed: run 'make generate'"
        assert p.read_text() == text, f"{p} is stale: run 'make generate' and commit"
    for fn, text in bench_decks(cell).items():
        p = CELLS / variant / "benches" / fn
        assert p.is_file() and p.read_text() == text, f"{p} missing or stale: run 'make generate'"


@pytest.mark.parametrize("variant", list(VARIANTS))
def test_xschem_netlist_matches_generator(variant, tmp_path):
    require("xschem")
    cell = make_cell(variant)
    v = views(cell)
    for fn in (f"{cell.name}.sch", f"{cell.name}.sym"):
        (tmp_path / fn).write_text(v[fn])
    out = netlist_sch(tmp_path / f"{cell.name}.sch", tmp_path / "net")
    ports_x, devs_x = parse_spice(out.read_text())
    ports_g, devs_g = parse_spice(v[f"{cell.name}.spice"])
    ports_c, devs_c = parse_spice(v[f"{cell.name}.cdl"])
    assert ports_x == ports_g == ports_c == list(cell.ports)
    assert devs_x == devs_g == devs_c
    assert len(devs_x) == len(cell.devices)


def test_xschem_compare_catches_a_changed_size(tmp_path):
    require("xschem")
    # the comparison is able to fail: a schematic with one size changed differs
    cell = make_cell("8t_1w1r")
    v = views(cell)
    other = views(cell.with_size("PD1", w=0.45))
    (tmp_path / f"{cell.name}.sch").write_text(other[f"{cell.name}.sch"])
    (tmp_path / f"{cell.name}.sym").write_text(v[f"{cell.name}.sym"])
    out = netlist_sch(tmp_path / f"{cell.name}.sch", tmp_path / "net")
    assert parse_spice(out.read_text())[1] != parse_spice(v[f"{cell.name}.spice"])[1]


@pytest.mark.parametrize("variant", list(VARIANTS))
def test_committed_cace_datasheets_up_to_date(variant):
    """Rendered in memory for the committed folder and compared; nothing is written."""
    from flenbit.cace import CACE_DIR, datasheet_files
    folder = CACE_DIR / variant
    committed = {p.resolve() for p in folder.rglob("*") if p.is_file()}
    assert committed, f"{folder} is not committed: run 'python -m flenbit cace'"
    _, files, _ = datasheet_files(make_cell(variant))
    stale = [str(p) for p, text in files.items() if not p.is_file() or p.read_text() != text]
    extra = sorted(str(p) for p in committed - set(files))
    assert not stale, f"stale CACE files (run 'python -m flenbit cace' and commit): {stale}"
    assert not extra, f"committed CACE files no generator writes: {extra}"


def test_stale_view_is_detected(tmp_path):
    """The currency checks can fail: a view of another size differs from the committed one."""
    cell = make_cell("8t_1w1r")
    other = views(cell.with_size("PD1", w=0.45))
    name = f"{cell.name}.spice"
    assert other[name] != (CELLS / "8t_1w1r" / name).read_text()
    from flenbit.cace import datasheet_files
    from flenbit.check import load_spec
    spec = load_spec()
    next(r for r in spec["rows"] if r["id"] == "wtv")["limit"] = 0.26
    _, files, _ = datasheet_files(cell, spec=spec)
    assert any(p.is_file() and p.read_text() != t for p, t in files.items())
