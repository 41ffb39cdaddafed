"""Views: committed files are current, and the xschem schematic is the generator's circuit."""
import shutil

import pytest

from flenbit.cell import VARIANTS, make_cell
from flenbit.generate import CELLS, bench_decks, views
from flenbit.xschem import netlist_sch, parse_spice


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


@pytest.mark.skipif(shutil.which("xschem") is None, reason="xschem not installed")
@pytest.mark.parametrize("variant", list(VARIANTS))
def test_xschem_netlist_matches_generator(variant, tmp_path):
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


@pytest.mark.skipif(shutil.which("xschem") is None, reason="xschem not installed")
def test_xschem_compare_catches_a_changed_size(tmp_path):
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
    from flenbit.cace import CACE_DIR, write_datasheet
    folder = CACE_DIR / variant
    before = {p: p.read_text() for p in folder.rglob("*") if p.is_file()}
    assert before, f"{folder} is not committed: run 'python -m flenbit cace'"
    written = write_datasheet(make_cell(variant))
    stale = [str(p) for p in written if before.get(p) != p.read_text()]
    for p, text in before.items():          # leave the tree as it was
        p.write_text(text)
    assert not stale, f"stale CACE files (run 'python -m flenbit cace' and commit): {stale}"
