import importlib.util
import os
import re

import klayout.db as db
import pytest

from furl import lef
from furl.layers import LAYERS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
CELLS = ["furl_clkdel_1", "furl_errcmb4_1"]


def generator(cell):
    path = os.path.join(ROOT, "cells", cell, f"{cell}.py")
    spec = importlib.util.spec_from_file_location(cell, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def cdl(cell):
    return os.path.join(ROOT, "cells", cell, f"{cell}.cdl")


def built(tmp_path, cell, edit=None):
    """CELL drawn by its generator into tmp_path, after EDIT(RowCell) if given."""
    rc = generator(cell).build()
    if edit:
        edit(rc)
    path = str(tmp_path / f"{cell}.gds")
    rc.write(path)
    return path


def parse_pins(text):
    """{pin: [(x0, y0, x1, y1), ...]} of the LEF text."""
    pins = {}
    for m in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S):
        pins[m.group(1)] = [tuple(map(float, r.groups()))
                            for r in re.finditer(r"RECT (\S+) (\S+) (\S+) (\S+) ;", m.group(2))]
    return pins


@pytest.mark.parametrize("cell", CELLS)
def test_pins_equal_the_layout_labels(tmp_path, cell):
    gds = built(tmp_path, cell)
    out = tmp_path / f"{cell}.lef"
    lef.write_lef(gds, cdl(cell), str(out))
    pins = parse_pins(out.read_text())
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell)
    li_labels = {s.text_string: s.text_pos for s in top.shapes(layout.layer(*LAYERS["li1.label"])).each()}
    ports, _ = lef.read_pininfo(cdl(cell), cell)
    assert set(pins) == set(ports)
    assert set(pins) - {"VPWR", "VGND", "VPB", "VNB"} == set(li_labels)
    for name, pos in li_labels.items():
        x, y = pos.x / 1000, pos.y / 1000
        assert any(x0 <= x <= x1 and y0 <= y <= y1 for x0, y0, x1, y1 in pins[name]), name
    assert pins["VPWR"] == [(0.0, 2.48, pytest.approx(top.bbox().width() / 1000 - 0.38), 2.96)]
    assert list(pins) == ports      # the schematic's order, which LVS compares


def test_antenna_areas_equal_a_hand_calculation(tmp_path):
    a = lef.Abstract(built(tmp_path, "furl_clkdel_1"), "furl_clkdel_1", cdl("furl_clkdel_1"))
    # CLK reaches gates of 0.60 + 1.0 + 1.0 um at L = 0.15 um
    assert a.antenna["CLK"] == ("ANTENNAGATEAREA", pytest.approx((0.60 + 1.0 + 1.0) * 0.15 * 1e6))
    # CLK_DEL: the n drain from the gate to the end of the diffusion (0.265 um by 0.60 um) and the p drain
    # between the two gates (0.28 um by 1.0 um)
    assert a.antenna["CLK_DEL"] == ("ANTENNADIFFAREA", pytest.approx((0.265 * 0.60 + 0.28 * 1.0) * 1e6))
    b = lef.Abstract(built(tmp_path, "furl_errcmb4_1"), "furl_errcmb4_1", cdl("furl_errcmb4_1"))
    for pin in ("E0_L", "E1_L", "E2_L", "E3_L"):
        assert b.antenna[pin] == ("ANTENNAGATEAREA", pytest.approx((0.65 + 0.74) * 0.15 * 1e6))


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no such layout"):
        lef.write_lef(str(tmp_path / "nothing.gds"), cdl("furl_clkdel_1"), str(tmp_path / "x.lef"), "furl_clkdel_1")


def test_a_garbled_layout_fails(tmp_path):
    with pytest.raises(lef.LefError, match="unreadable layout"):
        lef.Abstract(os.path.join(CASES, "garbled_layout.bin"), "furl_clkdel_1", cdl("furl_clkdel_1"))


def test_a_layout_without_the_cell_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no cell"):
        lef.Abstract(built(tmp_path, "furl_clkdel_1"), "furl_nokit_1", cdl("furl_clkdel_1"))


@pytest.mark.parametrize("case, message", [("no_pininfo.cdl", "no \\*.PININFO"),
                                           ("bad_direction.cdl", "no direction"),
                                           ("pininfo_mismatch.cdl", "ports and \\*.PININFO differ")])
def test_a_garbled_schematic_fails(tmp_path, case, message):
    with pytest.raises(lef.LefError, match=message):
        lef.Abstract(built(tmp_path, "furl_clkdel_1"), "furl_clkdel_1", os.path.join(CASES, case))


def test_a_missing_schematic_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no such schematic"):
        lef.Abstract(built(tmp_path, "furl_clkdel_1"), "furl_clkdel_1", str(tmp_path / "none.cdl"))


def test_a_label_on_no_li1_fails(tmp_path):
    gds = built(tmp_path, "furl_clkdel_1", lambda rc: rc.label("li1.label", "CLK_DEL", 1.30, 1.90))
    with pytest.raises(lef.LefError, match="on no li1 shape"):
        lef.Abstract(gds, "furl_clkdel_1", cdl("furl_clkdel_1"))


def test_a_pin_label_that_is_no_port_fails(tmp_path):
    def add(rc):
        rc.box("li1.pin", 0.6, 0.9, 0.77, 1.1)
        rc.label("li1.label", "NOKIT", 0.69, 1.0)
    gds = built(tmp_path, "furl_clkdel_1", add)
    with pytest.raises(lef.LefError, match="no port"):
        lef.Abstract(gds, "furl_clkdel_1", cdl("furl_clkdel_1"))


def test_an_inner_node_label_stays_out_of_the_pins(tmp_path):
    gds = built(tmp_path, "furl_clkdel_1", lambda rc: rc.label("li1.label", "inner", 0.26, 0.5))
    abstract = lef.Abstract(gds, "furl_clkdel_1", cdl("furl_clkdel_1"))
    assert set(abstract.pins) == {"CLK", "CLK_DEL"}
    assert "PIN inner" not in abstract.text()


def drop_labels(rc, layer, text):
    shapes = rc.cell.shapes(rc.layout.layer(*LAYERS[layer]))
    for s in list(shapes.each()):
        if s.is_text() and s.text_string == text:
            shapes.erase(s)


def test_a_port_without_a_label_fails(tmp_path):
    gds = built(tmp_path, "furl_clkdel_1", lambda rc: drop_labels(rc, "li1.label", "CLK"))
    with pytest.raises(lef.LefError, match=r"signal ports \['CLK'\] have no li1 label"):
        lef.Abstract(gds, "furl_clkdel_1", cdl("furl_clkdel_1"))


def test_a_rail_without_its_label_fails(tmp_path):
    gds = built(tmp_path, "furl_clkdel_1", lambda rc: drop_labels(rc, "met1.label", "VPWR"))
    with pytest.raises(lef.LefError, match="met1 labels"):
        lef.Abstract(gds, "furl_clkdel_1", cdl("furl_clkdel_1"))


def test_an_outline_off_the_site_grid_fails(tmp_path):
    def widen(rc):
        shapes = rc.cell.shapes(rc.layout.layer(*LAYERS["prBoundary"]))
        shapes.clear()
        shapes.insert(db.Box(0, 0, 1400, 2720))
    gds = built(tmp_path, "furl_clkdel_1", widen)
    with pytest.raises(lef.LefError, match="whole unithd sites"):
        lef.Abstract(gds, "furl_clkdel_1", cdl("furl_clkdel_1"))


def test_the_command_line_reports_an_error_and_exits_1(tmp_path, capsys):
    assert lef.main(["lef", str(tmp_path / "none.gds"), cdl("furl_clkdel_1"), str(tmp_path / "x.lef")]) == 1
    assert "no such layout" in capsys.readouterr().err
    assert lef.main(["lef"]) == 2
