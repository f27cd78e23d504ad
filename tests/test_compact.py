import json
import os
import sys

import klayout.db as db
import pytest

from furl import compact, pcells, template as T
from furl.compact import G, PASS
from furl.layers import LAYERS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RAIL = ("VGND", "VPWR")


def both(signal, wn=0.42, wp=0.42, l=0.15):
    return (G(signal, wn, l), G(signal, wp, l))


# two inverters and a clocked inverter whose clocks are an n-only and a p-only gate
CHAIN = [("clk_n", "clk_n"), both("CLK", wp=0.64), RAIL, both("clk_n", wp=0.64), ("clk_p", "clk_p"),
         RAIL, (G("clk_n", 0.42), PASS), (PASS, G("clk_p", 0.42)), both("D"), ("Q", "Q")]


def laid(columns, sites=40):
    rc = T.RowCell("probe", sites, pad_rows=2)
    cell = compact.CompactCell(rc, columns)
    cell.route()
    cell.place()
    cell.draw_into(rc)
    return rc, cell


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*LAYERS[name]))).merged()


def test_a_gate_between_a_rail_and_an_output_sits_at_licon_11_from_both():
    # the pad moves toward the rail, whose li1 stays out of the pad rows
    rc, cell = laid([RAIL, both("A"), ("Y", "Y"), both("Y"), RAIL])
    x = [c.x for c in cell.columns]
    assert x[1] - x[0] == pytest.approx(0.215)
    assert x[2] - x[1] == pytest.approx(0.215)
    assert cell.offsets[(1, "both")] == pytest.approx(-0.125)


def test_an_n_gate_and_a_p_gate_of_two_signals_may_share_an_x():
    rc, cell = laid(CHAIN)
    n_gate = next(c for c in cell.columns if isinstance(c.n, G) and c.p == PASS)
    p_gate = next(c for c in cell.columns if isinstance(c.p, G) and c.n == PASS)
    assert p_gate.x - n_gate.x < 0.36


def test_every_routed_terminal_has_an_mcon_under_met1():
    rc, cell = laid(CHAIN)
    assert set(cell.track) == {"clk_n", "clk_p"}
    assert (region(rc.cell, "mcon") - region(rc.cell, "met1")).is_empty()


def test_a_diffusion_ends_and_the_other_row_starts_beside_it_without_a_break():
    # the p diffusion ends at Y, the n diffusion at the next VGND, and each starts again over the other's gap
    columns = [RAIL, both("A"), ("Y", "Y"), (G("B", 0.42), None), ("VGND", None), (None, "VPWR"),
               (None, G("C", 0.42)), ("Z", "Z"), both("D"), RAIL]
    rc, cell = laid(columns)
    x = [c.x for c in cell.columns]
    assert x[5] - x[4] < 0.52
    assert x[5] - x[2] >= 0.52 - 1e-9
    assert x[7] - x[4] >= 0.52 - 1e-9
    assert region(rc.cell, "diff").space_check(270).is_empty()


def test_columns_drawn_into_a_narrower_row_cell_fail():
    cell = compact.CompactCell(T.RowCell("probe", 1, pad_rows=2), CHAIN)
    cell.route()
    cell.place()
    with pytest.raises(pcells.RuleError, match="cannot take"):
        cell.draw_into(T.RowCell("probe", cell.sites() - 1, pad_rows=2))
    cell.draw_into(T.RowCell("probe", cell.sites(), pad_rows=2))


def test_two_pad_rows_move_psdm_and_npc():
    rc = T.RowCell("probe", 4, pad_rows=2)
    assert region(rc.cell, "psdm").bbox().bottom / 1000 == pytest.approx(T.PSDM_TWO_ROWS)
    npc = region(rc.cell, "npc").bbox()
    assert (npc.bottom / 1000, npc.top / 1000) == pytest.approx(T.NPC_TWO_ROWS)


def test_a_template_with_three_pad_rows_fails():
    with pytest.raises(pcells.RuleError, match="one or two rows"):
        T.RowCell("probe", 4, pad_rows=3)


def test_a_template_with_one_pad_row_fails():
    with pytest.raises(pcells.RuleError, match="two pad rows"):
        compact.CompactCell(T.RowCell("probe", 10), CHAIN)


@pytest.mark.parametrize("column, message", [
    (both("A", wn=0.65), "outside 0.42 to 0.42"),
    (both("A", wp=0.74), "outside 0.42 to 0.64"),
    ((G("A", 0.42), G("B", 0.42)), "shared gate"),
])
def test_a_column_the_pad_rows_cannot_take_fails(column, message):
    with pytest.raises(pcells.RuleError, match=message):
        compact.CompactCell(T.RowCell("probe", 10, pad_rows=2), [RAIL, column, ("Y", "Y")])


def test_seven_crossing_nets_fail_and_six_fit():
    def columns(count):
        nets = [f"n{i}" for i in range(count)]
        return [RAIL] + [both(n) for n in nets] + [("mid", "mid")] + [both(n) for n in nets] + [RAIL]
    laid(columns(6), sites=80)
    with pytest.raises(compact.RouteError, match="finds no met1 track"):
        laid(columns(7), sites=80)


def test_the_razor_flop_builds_with_its_probed_nodes():
    sys.path.insert(0, os.path.join(ROOT, "cells", "furl_rzdfxtp_1"))
    import furl_rzdfxtp_1
    rc = furl_rzdfxtp_1.build()
    texts = {s.text_string for s in rc.cell.shapes(rc.layout.layer(*LAYERS["li1.label"])).each() if s.is_text()}
    assert {"main_q", "shadow", "detect", "detect_lo", "detect_hi"} <= texts
    # 64 sites keep every diffusion within the 15 um of LU.2 and LU.3 from the taps beside the cell
    assert rc.sites <= 64


def test_the_order_search_keeps_the_drawn_order_unless_it_finds_a_narrower_one(capsys):
    sys.path.insert(0, os.path.join(ROOT, "cells", "furl_rzdfxtp_1"))
    import furl_rzdfxtp_1
    import order
    drawn = order.width(furl_rzdfxtp_1.ORDER)
    order.main(seed=1, restarts=1, steps=3)
    found = [line for line in capsys.readouterr().out.splitlines() if line]
    assert found
    assert json.loads(found[-1])["width_um"] <= drawn


def test_an_order_that_does_not_route_has_no_width():
    sys.path.insert(0, os.path.join(ROOT, "cells", "furl_rzdfxtp_1"))
    import order
    jammed = [(name, False) for name in ("shadow", "error", "mux", "detector", "select", "output", "master",
                                         "clock", "compare", "slave")]
    assert order.width(jammed) == float("inf")
