import os
import sys

import klayout.db as db
import pytest

from furl import pcells, stick, template as T
from furl import rules as R
from furl.layers import LAYERS
from furl.stick import G, PASS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RAIL = ("VGND", "VPWR")


def both(signal, wn=0.42, wp=0.42, l=0.15):
    return (G(signal, wn, l), G(signal, wp, l))


# two inverters and a clocked inverter with a split clock, as the Razor flop's latches are drawn
CHAIN = [("clk_n", "clk_n"), both("CLK", wp=0.64), RAIL, both("clk_n", wp=0.64), ("clk_p", "clk_p"),
         RAIL, (G("clk_n", 0.42), PASS), (PASS, G("clk_p", 0.42)), both("D"), ("Q", "Q")]


def drawn(columns, sites=40):
    rc = T.RowCell("probe", sites)
    sc = stick.StickCell(rc, columns)
    sc.draw()
    return rc, sc


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*LAYERS[name]))).merged()


def test_columns_keep_the_contact_and_riser_spacing():
    sc = stick.StickCell(T.RowCell("probe", 40), CHAIN)
    x = [c.x for c in sc.columns]
    # signal contact to gate: the riser keeps li.3 to the strap
    assert x[1] - x[0] == pytest.approx(0.34)
    # gate to gate: poly pads keep poly.2
    assert x[7] - x[6] == pytest.approx(0.48)
    # two contact columns: diff/tap.3 between their islands
    assert x[5] - x[4] == pytest.approx(0.52)
    assert x[0] == pytest.approx(T.SIDE_KEEPOUT + R.LICON / 2 + R.DIFF_ENC_LICON)


def test_a_long_gate_widens_its_neighbours():
    cols = [RAIL, both("A", l=0.6), ("Y", "Y")]
    sc = stick.StickCell(T.RowCell("probe", 10), cols)
    assert sc.columns[2].x - sc.columns[1].x == pytest.approx(0.3 + 0.055 + 0.085)


def test_the_chain_routes_each_net_on_one_track():
    rc, sc = drawn(CHAIN)
    assert set(sc.chosen) == {"clk_n", "clk_p"}
    met1 = region(rc.cell, "met1")
    mcons = region(rc.cell, "mcon")
    # every routed terminal has its mcon under the met1 track
    assert (mcons - met1).is_empty()
    assert mcons.count() >= 2 * rc.sites + 5


def test_the_probe_cell_was_drawn_inside_its_outline():
    rc, sc = drawn(CHAIN)
    diff = region(rc.cell, "diff").bbox()
    assert diff.left / 1000 >= T.SIDE_KEEPOUT - 1e-6
    assert sc.right <= rc.width


def test_too_many_nets_for_the_tracks_fail():
    # six nets that all cross the middle of the cell, one more than the five met1 tracks
    nets = [f"n{i}" for i in range(6)]
    cols = [RAIL] + [both(n) for n in nets] + [("mid", "mid")] + [both(n) for n in nets] + [RAIL]
    with pytest.raises(stick.RouteError, match="finds no met1 track"):
        drawn(cols, sites=80)


def test_five_crossing_nets_fit():
    nets = [f"n{i}" for i in range(5)]
    cols = [RAIL] + [both(n) for n in nets] + [("mid", "mid")] + [both(n) for n in nets] + [RAIL]
    rc, sc = drawn(cols, sites=60)
    assert sorted(sc.chosen.values()) == [0, 1, 2, 3, 4]


def test_an_island_that_ends_in_a_gate_fails():
    with pytest.raises(pcells.RuleError, match="contact columns"):
        stick.StickCell(T.RowCell("probe", 10), [RAIL, both("A")])


def test_mixed_widths_on_one_island_fail():
    cols = [RAIL, both("A"), ("Y", "Y"), both("B", wn=0.65), RAIL]
    with pytest.raises(pcells.RuleError, match="FET widths"):
        drawn(cols)


def test_a_shared_gate_with_two_signals_fails():
    cols = [RAIL, (G("A", 0.42), G("B", 0.42)), ("Y", "Y")]
    with pytest.raises(pcells.RuleError, match="shared gate"):
        stick.StickCell(T.RowCell("probe", 10), cols)


def test_a_gate_column_with_a_contact_fails():
    cols = [RAIL, (G("A", 0.42), "Y"), ("Y", "Y")]
    with pytest.raises(pcells.RuleError, match="also holds a contact"):
        drawn(cols)


def test_an_nfet_under_the_model_bin_fails():
    cols = [RAIL, both("A", wn=0.36), ("Y", "Y")]
    with pytest.raises(pcells.RuleError, match="diff/tap.2"):
        drawn(cols)


def test_the_razor_flop_floorplan_routes():
    sys.path.insert(0, os.path.join(ROOT, "cells", "furl_rzdfxtp_1"))
    import furl_rzdfxtp_1
    rc = furl_rzdfxtp_1.build()
    texts = {s.text_string for s in rc.cell.shapes(rc.layout.layer(*LAYERS["li1.label"])).each() if s.is_text()}
    assert {"main_q", "shadow", "detect", "detect_lo", "detect_hi"} <= texts


def test_an_n_strap_routes_below_the_p_strap_of_its_column():
    sys.path.insert(0, os.path.join(ROOT, "cells", "furl_rzdfxtp_1"))
    import furl_rzdfxtp_1
    sc = stick.StickCell(T.RowCell("probe", 120), furl_rzdfxtp_1.columns())
    sc.draw()
    mixed = [(c.n, c.p) for c in sc.columns if not c.is_gate and c.n in sc.chosen and c.p in sc.chosen
             and c.n != c.p]
    assert mixed
    for n_net, p_net in mixed:
        assert sc.chosen[n_net] < sc.chosen[p_net]
