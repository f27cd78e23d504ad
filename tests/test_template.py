import os

import klayout.db as db
import pytest

from furl import pcells, template as T
from furl import rules as R
from furl.layers import LAYERS


def region(cell, name):
    li = cell.layout().find_layer(*LAYERS[name])
    return db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).merged()


def um(box):
    return (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


def labels(cell, name):
    li = cell.layout().find_layer(*LAYERS[name])
    return {s.text_string: (s.text_pos.x / 1000, s.text_pos.y / 1000) for s in cell.shapes(li).each() if s.is_text()}


@pytest.fixture
def three_sites():
    return T.RowCell("probe", 3)


def test_outline_is_whole_unithd_sites(three_sites):
    assert um(region(three_sites.cell, "prBoundary").bbox()) == (0, 0, 1.38, 2.72)
    assert um(region(three_sites.cell, "areaid.standardc").bbox()) == (0, 0, 1.38, 2.72)


@pytest.mark.parametrize("sites", [0, 2.5, -1])
def test_a_part_or_no_site_is_refused(sites):
    with pytest.raises(pcells.RuleError, match="whole number"):
        T.RowCell("probe", sites)


def test_rails_are_048_um_met1_on_li1_with_an_mcon_a_site(three_sites):
    c = three_sites.cell
    rails = sorted(um(p.bbox()) for p in region(c, "met1").each())
    assert rails == [(0, -0.24, 1.38, 0.24), (0, 2.48, 1.38, 2.96)]
    li = sorted(um(p.bbox()) for p in region(c, "li1").each())
    assert li == [(0, -0.085, 1.38, 0.085), (0, 2.635, 1.38, 2.805)]
    assert region(c, "mcon").count() == 6
    assert labels(c, "met1.label").keys() == {"VPWR", "VGND"}
    assert labels(c, "met1.label")["VPWR"][1] == 2.72 and labels(c, "met1.label")["VGND"][1] == 0


def test_wells_and_implants(three_sites):
    c = three_sites.cell
    assert um(region(c, "nwell").bbox()) == (-0.19, 1.305, 1.57, 2.91)
    assert um(region(c, "nsdm").bbox()) == (0, -0.19, 1.38, 1.015)
    assert um(region(c, "psdm").bbox()) == (0, 1.355, 1.38, 2.91)
    assert um(region(c, "hvtp").bbox()) == (0, 1.25, 1.38, 2.72)
    assert labels(c, "nwell.label") == {"VPB": (0.23, 2.72)}
    assert labels(c, "pwell.label") == {"VNB": (0.23, 0)}


def test_edges_match_the_kits_hd_cells():
    """Abutment with any hd cell needs the kit's nwell, implant and hvtp heights; read from the kit itself."""
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    kit = os.path.join(pdk_root, "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
    assert os.path.isfile(kit), f"the kit's hd GDS is missing at {kit}"
    layout = db.Layout()
    layout.read(kit)
    inv = layout.cell("sky130_fd_sc_hd__inv_1")
    row = T.RowCell("probe", 3)
    ours = row.cell
    for name in ("nwell", "nsdm", "psdm", "hvtp"):
        theirs = db.Region(inv.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged().bbox()
        assert (region(ours, name).bbox().bottom, region(ours, name).bbox().top) == (theirs.bottom, theirs.top), name
    theirs = db.Region(inv.begin_shapes_rec(layout.layer(*LAYERS["nwell"]))).merged().bbox()
    assert region(ours, "nwell").bbox().left == theirs.left


def test_diffusion_keeps_half_of_diff_tap_3_from_each_side(tmp_path):
    ok = T.RowCell("probe", 3)
    ok.box("diff", T.SIDE_KEEPOUT, 0.3, 1.38 - T.SIDE_KEEPOUT, 0.8)
    ok.write(str(tmp_path / "ok.gds"))
    near = T.RowCell("probe", 3)
    near.box("diff", T.SIDE_KEEPOUT - 0.005, 0.3, 1.0, 0.8)
    with pytest.raises(pcells.RuleError, match="diff/tap.3"):
        near.write(str(tmp_path / "near.gds"))
    far = T.RowCell("probe", 3)
    far.box("diff", 0.5, 0.3, 1.38 - T.SIDE_KEEPOUT + 0.005, 0.8)
    with pytest.raises(pcells.RuleError, match="diff/tap.3"):
        far.write(str(tmp_path / "far.gds"))


def test_pin_puts_a_label_inside_its_li1(three_sites):
    three_sites.box("li1", 0.3, 1.0, 0.6, 1.4)
    three_sites.pin("A", (0.3, 1.0, 0.6, 1.4))
    x, y = labels(three_sites.cell, "li1.label")["A"]
    assert 0.3 < x < 0.6 and 1.0 < y < 1.4
    assert um(region(three_sites.cell, "li1.pin").bbox()) == (0.3, 1.0, 0.6, 1.4)


def test_signal_windows_keep_li_3_to_the_rails():
    assert T.SIGNAL_LI_Y[0] - T.RAIL_LI_HALF == pytest.approx(R.LI_SPACE)
    assert R.ROW_H - T.RAIL_LI_HALF - T.SIGNAL_LI_Y[1] == pytest.approx(R.LI_SPACE)


def test_poly_keeps_half_of_poly_2_from_each_side(tmp_path):
    ok = T.RowCell("probe", 3)
    ok.box("poly", 0.105, 0.1, 1.38 - 0.105, 0.25)
    ok.write(str(tmp_path / "ok.gds"))
    for x0, x1 in ((0.10, 0.4), (1.0, 1.38 - 0.10)):
        near = T.RowCell("probe", 3)
        near.box("poly", x0, 0.1, x1, 0.25)
        with pytest.raises(pcells.RuleError, match="poly.2"):
            near.write(str(tmp_path / "near.gds"))
