"""Bad input and failed simulations stop with a message naming the cause."""
import pytest

from flenbit import benches as b
from flenbit import ngspice as ng
from flenbit.cell import make_cell


def test_unknown_corner():
    with pytest.raises(ValueError, match="corner='xx' is unknown"):
        b.Cond("xx")


def test_bad_vdd_and_temp():
    with pytest.raises(ValueError, match="vdd=2.5"):
        b.Cond("tt", 2.5)
    with pytest.raises(ValueError, match="temp=300"):
        b.Cond("tt", 1.2, 300)


def test_missing_pdk(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ng.SimError, match="PDK missing"):
        b.leakage(make_cell("8t_1w1r"), b.Cond())
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ng.SimError, match="PDK_ROOT is not set"):
        ng.pdk_dir()


def test_ngspice_error_is_reported():
    deck = "* broken\n" + ng.model_lines("tt") + "X1 a b c d no_such_model w=1u l=1u\n.end\n"
    with pytest.raises(ng.SimError, match="ngspice failed"):
        ng.run(deck, "broken")


def test_missing_figure_is_an_error():
    deck = "* no figure\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho FIG other = 1\n.endc\n.end\n"
    out, rd = ng.run(deck, "nofig")
    with pytest.raises(ng.SimError, match=r"printed no figure for \['wanted'\]"):
        ng.figures(out, ["wanted"], "nofig")
    assert ng.figures(out, ["other"], "nofig") == {"other": 1.0}


def test_no_swing_crossing_is_a_failure():
    # a read port that never discharges: meas fails -> no figure -> SimError (never a pass)
    cell = make_cell("8t_1w1r").with_size("RA", l=10.0).with_size("RD", l=10.0, w=0.15)
    c = b.Cond("ss", 0.8)
    deck = b.read_swing_deck(cell, c, cell.read_ports[0], t_end=1.6e-9)
    with pytest.raises(ng.SimError, match="tsw"):
        out, _ = ng.run(deck, "noswing")
        ng.figures(out, ["tsw"], "noswing")
