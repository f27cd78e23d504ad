import klayout.db as db
import pytest

from furl import pcells
from furl import rules as R
from furl.layers import LAYERS


LAYOUTS = []  # a klayout Cell dies with its Layout, so the tests keep each Layout alive


def new_cell():
    layout = db.Layout()
    layout.dbu = 0.001
    LAYOUTS.append(layout)
    return layout.create_cell("probe")


def boxes(cell, name):
    li = cell.layout().find_layer(*LAYERS[name])
    if li is None:
        return []
    return sorted((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)
                  for b in (p.bbox() for p in db.Region(cell.begin_shapes_rec(li)).merged().each()))


def test_fet_row_draws_the_given_width_length_and_rule_offsets():
    cell = new_cell()
    row = pcells.FetRow(cell, "n", [1.0], 0.235, 0.42, {0: "S", 1: "D"})
    [diff] = boxes(cell, "diff")
    assert diff[3] - diff[1] == pytest.approx(0.42)                    # W as given
    [gate] = boxes(cell, "poly")
    assert gate[2] - gate[0] == pytest.approx(0.15)                    # L, poly.1a
    assert diff[1] - gate[1] == pytest.approx(R.POLY_EXT_GATE)         # poly.8 endcap
    licons = boxes(cell, "licon1")
    assert len(licons) == 2
    assert gate[0] - licons[0][2] == pytest.approx(R.LICON_SPACE_GATE)  # licon.11
    assert licons[1][0] - gate[2] == pytest.approx(R.LICON_SPACE_GATE)
    assert licons[0][0] - diff[0] == pytest.approx(R.DIFF_ENC_LICON)   # licon.5a at the row's end
    assert licons[0][1] - diff[1] >= R.DIFF_ENC_LICON_DIR - 1e-9       # licon.5c above and below
    assert diff[3] - licons[0][3] >= R.DIFF_ENC_LICON_DIR - 1e-9
    li = row.li[0]
    assert li[1] == pytest.approx(licons[0][1] - R.LI_ENC_LICON_DIR)   # li.5 below and above
    assert li[3] == pytest.approx(licons[0][3] + R.LI_ENC_LICON_DIR)


def test_fet_row_stacks_licons_at_licon_2_spacing():
    cell = new_cell()
    pcells.FetRow(cell, "p", [1.0], 1.485, 1.0, {0: "S"})
    licons = boxes(cell, "licon1")
    assert len(licons) == 3
    assert licons[1][1] - licons[0][3] == pytest.approx(R.LICON_SPACE)


@pytest.mark.parametrize("kind", ["n", "p"])
def test_fet_row_takes_the_least_width_and_refuses_just_under_it(kind):
    pcells.FetRow(new_cell(), kind, [1.0], 0.235, 0.42, {0: "S", 1: "D"})
    with pytest.raises(pcells.RuleError, match="diff/tap.2"):
        pcells.FetRow(new_cell(), kind, [1.0], 0.235, 0.415, {0: "S", 1: "D"})


def test_fet_row_refuses_a_gate_length_under_poly_1a():
    with pytest.raises(pcells.RuleError, match="poly.1a"):
        pcells.FetRow(new_cell(), "n", [1.0], 0.235, 0.42, {0: "S"}, l=0.145)


def test_contacted_gate_pitch_at_and_just_under_licon_11():
    pcells.FetRow(new_cell(), "n", [1.0, 1.43], 0.235, 0.42, {0: "S", 1: "D", 2: "S"})
    with pytest.raises(pcells.RuleError, match="licon.11"):
        pcells.FetRow(new_cell(), "n", [1.0, 1.425], 0.235, 0.42, {0: "S", 1: "D", 2: "S"})


def test_series_gate_pitch_at_and_just_under_poly_2():
    pcells.FetRow(new_cell(), "n", [1.0, 1.36], 0.235, 0.42, {0: "S", 2: "D"})
    with pytest.raises(pcells.RuleError, match="poly.2"):
        pcells.FetRow(new_cell(), "n", [1.0, 1.355], 0.235, 0.42, {0: "S", 2: "D"})


def test_fet_row_refuses_an_unknown_kind_and_a_region_outside_the_row():
    with pytest.raises(pcells.RuleError):
        pcells.FetRow(new_cell(), "x", [1.0], 0.235, 0.42, {0: "S"})
    with pytest.raises(pcells.RuleError, match="outside"):
        pcells.FetRow(new_cell(), "n", [1.0], 0.235, 0.42, {2: "S"})


def test_contact_window_too_small_for_a_licon_is_refused():
    assert len(pcells.licon_stack(0.0, 0.17)) == 1
    with pytest.raises(pcells.RuleError, match="licon.1"):
        pcells.licon_stack(0.0, 0.165)
    assert len(pcells.licon_stack(0.0, 0.51)) == 2
    assert len(pcells.licon_stack(0.0, 0.505)) == 1


def test_off_grid_coordinates_are_refused():
    pcells.box(new_cell(), "li1", 0.0, 0.0, 0.175, 0.17)
    with pytest.raises(pcells.RuleError, match="x.1b"):
        pcells.box(new_cell(), "li1", 0.0, 0.0, 0.1752, 0.17)


def test_li_and_poly_straps_at_and_just_under_their_widths():
    pcells.li_strap(new_cell(), 0, 0, 0.17, 1.0)
    with pytest.raises(pcells.RuleError, match="li.1"):
        pcells.li_strap(new_cell(), 0, 0, 0.165, 1.0)
    pcells.poly_strap(new_cell(), 0, 0, 1.0, 0.15)
    with pytest.raises(pcells.RuleError, match="poly.1a"):
        pcells.poly_strap(new_cell(), 0, 0, 1.0, 0.145)


def test_poly_contact_keeps_licon_8_and_li_5():
    cell = new_cell()
    pad = pcells.poly_contact(cell, 1.0, 1.16)
    [licon] = boxes(cell, "licon1")
    [poly] = boxes(cell, "poly")
    assert licon[0] - poly[0] == pytest.approx(R.POLY_ENC_LICON)          # licon.8
    assert licon[1] - poly[1] == pytest.approx(R.POLY_ENC_LICON_DIR)      # licon.8a
    assert licon[1] - pad[1] == pytest.approx(R.LI_ENC_LICON_DIR)         # li.5
    assert (pad[2] - pad[0]) * (pad[3] - pad[1]) >= R.LI_AREA_MIN - 1e-9  # li.6


def test_poly_contact_pad_under_li_6_is_refused():
    with pytest.raises(pcells.RuleError, match="li.6"):
        pcells.poly_contact(new_cell(), 1.0, 1.16, li_down=-0.005)
