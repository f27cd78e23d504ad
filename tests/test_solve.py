import klayout.db as db
import pytest

from furl import compact, solve, template as T
from furl.compact import G, PASS
from furl.layers import LAYERS

RAIL = ("VGND", "VPWR")


def both(signal, wn=0.42, wp=0.42, l=0.15):
    return (G(signal, wn, l), G(signal, wp, l))


# a clocked inverter whose clocks are an n-only and a p-only gate, two inverters and a keeper, so that wires
# cross and pads crowd
CHAIN = [("clk_n", "clk_n"), both("CLK", wp=0.64), RAIL, both("clk_n", wp=0.64), ("clk_p", "clk_p"),
         RAIL, (G("clk_n", 0.42), PASS), (PASS, G("clk_p", 0.42)), both("D"), ("Q", "Q"), both("Q"),
         ("Qn", "Qn"), (G("clk_p", 0.42), PASS), (PASS, G("clk_n", 0.42)), both("Qn"), RAIL]


def heuristic(columns):
    c = compact.CompactCell(T.RowCell("probe", 1, pad_rows=2), columns)
    c.route()
    c.place()
    return c


def region(rc, name):
    return db.Region(rc.cell.begin_shapes_rec(rc.layout.layer(*LAYERS[name]))).merged()


@pytest.mark.parametrize("any_row", [False, True])
def test_the_chosen_tracks_and_pads_replay_to_the_models_width_no_wider_than_the_compactors(any_row):
    c = heuristic(CHAIN)
    model = solve.Model(c, any_row=any_row)
    model.hint(c)
    tracks, pads, x_last = model.solve(workers=1, conflicts=200000)
    replay = compact.CompactCell(T.RowCell("probe", 1, pad_rows=2), CHAIN)
    replay.route(tracks=tracks)
    replay.place(fixed=pads)
    assert replay.columns[-1].x <= x_last + 1e-9
    assert replay.right <= c.right + 1e-9


def test_the_short_nets_span_no_more_at_the_same_sites():
    c = heuristic(CHAIN)
    spans = {}
    for short in ((), ("Q",)):
        model = solve.Model(c)
        model.hint(c)
        tracks, pads, x_last = model.solve(workers=1, conflicts=200000, short=short)
        replay = compact.CompactCell(T.RowCell("probe", 1, pad_rows=2), CHAIN)
        replay.route(tracks=tracks)
        replay.place(fixed=pads)
        xs = [replay.columns[t.column].x for t in replay.wires["Q"]]
        spans[short] = (replay.sites(), max(xs) - min(xs))
    assert spans[("Q",)][0] == spans[()][0]
    assert spans[("Q",)][1] <= spans[()][1] + 1e-9


@pytest.mark.parametrize("tracks, message", [
    ({"clk_n": 0}, "tracks are given for"),
    (None, "does not fit"),
])
def test_tracks_that_leave_out_a_wire_or_share_a_track_fail(tracks, message):
    c = heuristic(CHAIN)
    if tracks is None:
        # two wires whose spans meet, on one track
        tracks = dict(c.track)
        tracks["clk_p"] = tracks["clk_n"]
    again = compact.CompactCell(T.RowCell("probe", 1, pad_rows=2), CHAIN)
    with pytest.raises(compact.RouteError, match=message):
        again.route(tracks=tracks)


def test_a_shared_gate_of_two_lengths_steps_at_its_pad():
    columns = [RAIL, (G("A", 0.42), G("A", 0.42, 0.6)), ("Y", "Y"), both("Y"), RAIL]
    c = heuristic(columns)
    rc = T.RowCell("probe", c.sites(), pad_rows=2)
    c.draw_into(rc)
    poly = region(rc, "poly")
    x = c.columns[1].x
    n_band = db.Box(*(round(v * 1000) for v in (x - 0.5, T.NDIFF_Y[0], x + 0.5, T.NDIFF_Y[0] + 0.42)))
    p_band = db.Box(*(round(v * 1000) for v in (x - 0.5, T.PDIFF_Y[1] - 0.42, x + 0.5, T.PDIFF_Y[1])))
    assert (poly & db.Region(n_band)).bbox().width() == 150
    assert (poly & db.Region(p_band)).bbox().width() == 600
    # one poly shape from the n gate through the pad to the p gate, and poly.1a and poly.2 hold
    assert len([p for p in (poly & db.Region(db.Box(round((x - 0.5) * 1000), 0, round((x + 0.5) * 1000),
                                                         2720))).each()]) == 1
    assert poly.width_check(150).is_empty()
    assert poly.space_check(210).is_empty()


@pytest.mark.parametrize("row, y", [("n", T.PAD_ROWS[1]), ("p", T.PAD_ROWS[0])])
def test_an_n_gate_may_take_the_high_pad_row_and_a_p_gate_the_low(row, y):
    gate = (G("A", 0.42), PASS) if row == "n" else (PASS, G("A", 0.42))
    columns = [RAIL, gate, both("B"), ("Y", "Y")]
    c = compact.CompactCell(T.RowCell("probe", 1, pad_rows=2), columns)
    c.route()
    c.place(fixed={(1, row): 0.0, (1, "row"): y, (2, "both"): 0.0})
    rc = T.RowCell("probe", c.sites(), pad_rows=2)
    c.draw_into(rc)
    licon = region(rc, "licon1")
    x = round(c.columns[1].x * 1000)
    pad = [b for b in licon.each() if b.bbox().center().x == x and b.bbox().center().y == round(y * 1000)]
    assert len(pad) == 1
    # the pad keeps licon.14 from the n diffusion and licon.9 with psd.5a from the p diffusion
    assert (licon & db.Region(pad[0])).separation_check(region(rc, "diff"), 190).is_empty()
    assert region(rc, "poly").space_check(210).is_empty()
