"""Design validation: a bad size stops with the device and the rule named."""
import pytest

from flenbit.cell import VARIANTS, load_design, make_cell


def sizes(variant, **over):
    cell = make_cell(variant)
    s = {d.name: {"w": d.w, "l": d.l, "ng": d.ng} for d in cell.devices}
    for dev, kw in over.items():
        s[dev].update(kw)
    return s


@pytest.mark.parametrize("variant", list(VARIANTS))
def test_defaults_load(variant):
    cell = make_cell(variant)
    assert cell.variant == variant
    assert set(d.name for d in cell.devices) == set(VARIANTS[variant]["topology"])
    assert {"VDD", "VSS"} <= set(cell.ports)


@pytest.mark.parametrize("over,match", [
    ({"PD1": {"w": 0.10}}, r"device PD1: w=0.1 um is below the minimum width W >= 0.15"),
    ({"AX1": {"l": 0.12}}, r"device AX1: l=0.12 um is below the minimum length L >= 0.13"),
    ({"RD": {"w": 0.25, "ng": 2}}, r"device RD: w/ng=0.125 um is below the minimum finger width"),
    ({"PU1": {"w": 0.151}}, r"device PU1: w/ng=0.151 um is off the 0.005 um manufacturing grid"),
    ({"RA": {"l": 0.1325}}, r"device RA: l=0.1325 um is off the 0.005 um"),
    ({"PU2": {"ng": 0}}, r"device PU2: ng=0 must be an integer >= 1"),
    ({"PD2": {"l": 11.0}}, r"device PD2: l=11.0 um is above the model range"),
])
def test_bad_size_names_device_and_rule(over, match):
    with pytest.raises(ValueError, match=match):
        make_cell("8t_1w1r", sizes("8t_1w1r", **over))


def test_unknown_variant_and_devices():
    with pytest.raises(ValueError, match="variant='9t' is unknown"):
        make_cell("9t", {})
    s = sizes("8t_2rw")
    del s["AX1B"]
    with pytest.raises(ValueError, match=r"sizes missing for device\(s\) \['AX1B'\]"):
        make_cell("8t_2rw", s)
    s = sizes("8t_2rw", )
    s["XX"] = {"w": 1, "l": 1}
    with pytest.raises(ValueError, match="unknown device"):
        make_cell("8t_2rw", s)


def test_design_file_errors(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        load_design(tmp_path / "nope.yaml")
    f = tmp_path / "bad.yaml"
    f.write_text("variant: 8t_1w1r\ndevices:\n  PU1: {w: 0.1, l: 0.13}\n")
    with pytest.raises(ValueError, match="sizes missing"):
        load_design(f)


def test_user_design_changes_netlist(tmp_path):
    from flenbit.netlist import spice_subckt
    src = (make_cell.__globals__["DESIGNS_DIR"] / "8t_1w1r.yaml").read_text()
    f = tmp_path / "wide.yaml"
    f.write_text(src.replace("RA:  {w: 0.30", "RA:  {w: 0.90"))
    cell = load_design(f)
    assert cell.device("RA").w == pytest.approx(0.9)
    assert "XRA RBL RWL RN VSS sg13_lv_nmos w=0.9u l=0.13u ng=1" in spice_subckt(cell)


def test_with_size_revalidates():
    cell = make_cell("8t_1w1r")
    with pytest.raises(ValueError, match="device RA"):
        cell.with_size("RA", w=0.05)
