import json
import os
import sys
from types import SimpleNamespace

import klayout.db as db
import pytest

from furl import compact, density, pcells, template as T
from furl.compact import G, PASS
from furl.layers import LAYERS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# the Razor flop's generator, order search and width study
sys.path.insert(0, os.path.join(ROOT, "cells", "furl_rzdfxtp_1"))
import furl_rzdfxtp_1
import order
import pace_width
import width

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


def test_a_gate_between_a_rail_and_an_output_sits_at_licon_11a_from_both():
    # the pad moves toward the rail, whose li1 stays out of the pad rows
    rc, cell = laid([RAIL, both("A"), ("Y", "Y"), both("Y"), RAIL])
    x = [c.x for c in cell.columns]
    assert x[1] - x[0] == pytest.approx(0.21)
    assert x[2] - x[1] == pytest.approx(0.21)
    assert cell.offsets[(1, "both")] < 0


def test_an_n_gate_and_a_p_gate_of_two_signals_may_share_an_x():
    rc, cell = laid(CHAIN)
    n_gate = next(c for c in cell.columns if isinstance(c.n, G) and c.p == PASS)
    p_gate = next(c for c in cell.columns if isinstance(c.p, G) and c.n == PASS)
    assert p_gate.x - n_gate.x < 0.36


def test_every_routed_terminal_has_an_mcon_under_met1():
    rc, cell = laid(CHAIN)
    assert set(cell.track) == {"clk_n", "clk_p"}
    assert (region(rc.cell, "mcon") - region(rc.cell, "met1")).is_empty()


def test_an_n_diffusion_end_and_a_p_diffusion_start_share_one_contact_column():
    # the n diffusion ends at VGND and the p diffusion starts at VPWR, over the other's gap
    columns = [RAIL, both("A"), ("Y", "Y"), (G("B", 0.42), None), ("VGND", None), (None, "VPWR"),
               (None, G("C", 0.42)), ("Z", "Z"), both("D"), RAIL]
    rc, cell = laid(columns)
    assert [(c.n, c.p) for c in cell.columns if not c.is_gate] == [RAIL, ("Y", "Y"), RAIL, ("Z", "Z"), RAIL]
    x = [c.x for c in cell.columns]
    assert x[5] - x[4] == pytest.approx(0.21)
    assert region(rc.cell, "diff").space_check(270).is_empty()


def test_contact_columns_of_two_nets_in_one_row_keep_a_diffusion_break():
    rc, cell = laid([RAIL, both("A"), ("Y", "Y"), ("W", "Y"), both("B"), RAIL])
    x = [c.x for c in cell.columns]
    assert len(cell.columns) == 6
    assert x[3] - x[2] >= 0.52 - 1e-9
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
    rc = furl_rzdfxtp_1.build()
    texts = {s.text_string for s in rc.cell.shapes(rc.layout.layer(*LAYERS["li1.label"])).each() if s.is_text()}
    assert {"main_q", "shadow", "detect", "detect_lo", "detect_hi"} <= texts
    # the widest gap that the sky130hd platform's taps leave in a row (Furl architecture, section 4)
    assert rc.sites <= 59


def test_the_anneal_ends_no_worse_than_it_starts_and_repeats_with_its_seed():
    start = order.estimate(furl_rzdfxtp_1.ORDER)
    w, found = order.anneal(seed=1, steps=30, wire_cost=0.005)
    assert w <= start
    assert order.anneal(seed=1, steps=30, wire_cost=0.005) == (w, found)
    assert sorted(furl_rzdfxtp_1.form_of(name) for name, *_ in found) == sorted(
        furl_rzdfxtp_1.form_of(name) for name, *_ in furl_rzdfxtp_1.ORDER)


def test_the_estimate_counts_a_diffusion_break():
    joined = [("inv_n", False, False), ("inv_n_finger", False, False)]
    broken = [("inv_n", False, False), ("inv_n_finger", True, False)]
    assert order.estimate(broken) - order.estimate(joined) == pytest.approx(0.52, abs=0.03)


def test_rank_puts_the_narrowest_first_in_either_order(monkeypatch):
    a, b = [("inv_n", False, False)], [("inv_p", False, False)]
    widths = {"inv_n": 30.0, "inv_p": 29.5}
    monkeypatch.setattr(order, "placed_width", lambda trial, *args, **kw: (widths[trial[0][0]], None))
    assert [w for w, _ in order.rank([a, b], workers=1)] == [29.5, 30.0]
    assert [w for w, _ in order.rank([b, a], workers=1)] == [29.5, 30.0]


def test_single_moves_change_one_chain_or_swap_two_neighbours():
    start = [("error", False, False), ("inv_n", True, False), ("inv_p", False, True)]
    moves = order.single_moves(start)
    # mirror and swap for each chain, the other form of error, and two neighbour swaps
    assert len(moves) == 3 * 2 + 1 + 2
    assert [("error_rail", False, False), ("inv_n", True, False), ("inv_p", False, True)] in moves
    assert all(sum(m != s for m, s in zip(move, start)) in (1, 2) for move in moves)


def test_an_order_that_does_not_route_has_no_width():
    jammed = [(name, False, False) for name in (
        "shadow_in", "error", "mux_master", "inv_n", "select_in", "output_a", "master_in", "clk_inv", "compare",
        "slave_gate", "shadow_keep", "inv_p", "mux_shadow", "select_keep", "output_b", "master_fb", "clk_del_inv",
        "slave_fb", "shadow_inv", "inv_n_finger", "detect_gate", "master_inv", "select_inv",
        "slave_inv", "detect_hi_inv", "shadow_nx_inv")]
    assert order.placed_width(jammed) == (float("inf"), None)


def test_the_drawn_choices_belong_to_the_drawn_order(tmp_path):
    tracks, pads = furl_rzdfxtp_1.choices()
    assert set(tracks) >= {"main_q", "slave_n", "CLK"}
    with open(furl_rzdfxtp_1.CHOICES) as f:
        saved = json.load(f)
    saved["order"] = saved["order"][::-1]
    other = tmp_path / "choices.json"
    other.write_text(json.dumps(saved))
    with pytest.raises(pcells.RuleError, match="another order"):
        furl_rzdfxtp_1.build(path=str(other))


@pytest.mark.parametrize("change", ["a width", "a net", "no columns"])
def test_choices_saved_for_other_columns_are_refused_in_the_same_order(tmp_path, change):
    # a change that keeps the chains' names and order keeps the wires, so the order alone would replay stale pads
    with open(furl_rzdfxtp_1.CHOICES) as f:
        saved = json.load(f)
    if change == "a width":
        gate = next(col for col in saved["columns"] if isinstance(col[0], list))
        gate[0][1] = 0.5
    elif change == "a net":
        contact = next(col for col in saved["columns"] if col[0] == "master")
        contact[0] = "master_n"
    else:
        del saved["columns"]
    other = tmp_path / "choices.json"
    other.write_text(json.dumps(saved))
    with pytest.raises(pcells.RuleError, match="other columns"):
        furl_rzdfxtp_1.build(path=str(other))


@pytest.mark.parametrize("spans", [{"a": (0, 1), "b": (1, 2), "c": (4, 4)}, {"a": (4, 4), "b": (2, 3), "c": (3, 4)}])
def test_the_tracks_in_use_are_counted_at_the_busiest_x(spans):
    # two wires meet at one x and the third is alone, the busy x first or last; two wires on one track count once
    c = SimpleNamespace(columns=[None] * 5, track={"a": 0, "b": 3, "c": 5}, span=spans)
    assert width.tracks_in_use(c) == 2
    c.track = {"a": 3, "b": 3, "c": 3}
    assert width.tracks_in_use(c) == 1


def test_the_least_pitch_of_two_columns_follows_their_rules():
    gate, contact = compact.Column(*both("A")), compact.Column("Y", "Y")
    n_gate, p_gate = compact.Column(G("A", 0.42), PASS), compact.Column(PASS, G("B", 0.42))
    assert compact.least_pitch(gate, contact) == pytest.approx(0.21)
    assert compact.least_pitch(contact, compact.Column("Z", "Z")) == pytest.approx(0.52)
    assert compact.least_pitch(gate, compact.Column(*both("B", l=0.3))) == pytest.approx(0.435)
    assert compact.least_pitch(n_gate, p_gate) == 0.0


@pytest.mark.parametrize("spans, cuts", [
    ({"a": (0, 4), "b": (1, 3), "c": (5, 7)}, {2: "x", 6: "y"}),
    ({"a": (4, 8), "b": (5, 7), "c": (1, 3)}, {6: "x", 2: "y"}),
])
def test_the_busiest_cut_is_found_first_or_last(spans, cuts):
    # two nets pass the busier cut and one the other, the busier first in the row or last
    assert order.most_across(spans, cuts, 9) == (2, 2)


@pytest.mark.parametrize("last, across", [(2, 0), (3, 1)])
def test_a_net_is_across_a_cut_only_past_it(last, across):
    # a net whose last terminal is on the cut itself does not pass it; one column further, it does
    assert order.most_across({"a": (0, last)}, {2: "x"}, 5)[0] == across


def test_a_cut_is_not_crossed_by_its_own_net():
    assert order.most_across({"a": (0, 4)}, {2: "a"}, 5) == (0, 1)


def test_the_drawn_order_has_as_many_nets_across_its_busiest_column_as_tracks_in_use():
    # a second count of the same figure: the spans of the compactor's wires, against the tracks that it drew
    assert order.crossings(furl_rzdfxtp_1.columns())[1] == width.tracks_in_use(width.placed()) == 6


def test_the_drawn_layout_has_as_many_met1_tracks_at_its_busiest_x_as_the_compactors_wires():
    # a second count: met1 in the GDS that make builds, against the tracks of the compactor's wires
    gds = os.path.join(ROOT, "build", "gds", "furl_rzdfxtp_1.gds")
    assert density.measure(gds, "furl_rzdfxtp_1")["met1_tracks"] == width.tracks_in_use(width.placed()) == 6


def test_crossings_of_columns_that_are_no_cell_fail():
    with pytest.raises(pcells.RuleError, match="starts and ends with contact columns"):
        order.crossings([both("A"), ("Y", "Y")])


def test_the_lef_width_is_the_drawn_width():
    lef = os.path.join(ROOT, "lef", "furl_rzdfxtp_1.lef")
    assert density.lef_size(lef, "furl_rzdfxtp_1")[0] == pytest.approx(furl_rzdfxtp_1.build().width)


def test_the_drawn_chains_count_as_many_gates_as_the_drawn_layout():
    # the chains' gates, each form once, against poly over diffusion in the GDS that make builds
    gds = os.path.join(ROOT, "build", "gds", "furl_rzdfxtp_1.gds")
    assert pace_width.devices(furl_rzdfxtp_1.chains()) == density.measure(gds, "furl_rzdfxtp_1")["gates"] == 78


def widths(chain, row, signal):
    side = 0 if row == "n" else 1
    return round(sum(col[side].w for col in chain if isinstance(col[side], G) and col[side].signal == signal), 3)


def test_the_width_study_draws_at_least_dfxtp_1s_widths_with_six_gates_more():
    # dfxtp_1's master forward inverter is 0.64/0.75 um and its slave's 0.65/1.0 um (the kit's CDL), and the
    # study's fingers add up to 0.84/0.84 and 0.84/1.0 um; a second clock inverter takes CLK's place
    parts = pace_width.pace_chains()
    assert (widths(parts["master_inv"], "n", "master_n"), widths(parts["master_inv"], "p", "master_n")) == (0.84, 0.84)
    assert (widths(parts["slave_inv"], "n", "main_q"), widths(parts["slave_inv"], "p", "main_q")) == (0.84, 1.0)
    assert pace_width.devices(parts) == pace_width.devices(furl_rzdfxtp_1.chains()) + 6
    latches = ("master_in", "master_fb", "slave_gate", "slave_fb")
    assert not any(isinstance(g, G) and g.signal == "CLK" for name in latches for col in parts[name] for g in col)
    assert [name for name, *_ in pace_width.START].count("clk_buf") == 1


def test_the_width_study_refuses_an_order_that_does_not_route(tmp_path, monkeypatch):
    monkeypatch.setattr(order, "placed_width", lambda trial, *args, **kw: (float("inf"), None))
    with pytest.raises(compact.RouteError, match="does not route"):
        pace_width.draw(pace_width.START, str(tmp_path / "study.gds"))


def test_a_pin_net_without_li1_fails_and_the_leftmost_box_comes_first():
    _, cell = laid(CHAIN)
    boxes = cell.li1_all("clk_n", gate=True)
    assert len(boxes) == 2 and cell.li1("clk_n", gate=True) == boxes[0] == min(boxes)
    for find in (cell.li1_all, cell.li1):
        with pytest.raises(pcells.RuleError, match="net absent has no li1 on a gate column"):
            find("absent", gate=True)
