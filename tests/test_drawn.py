import os
import subprocess
import sys

import klayout.db as db
import pytest

from furl import pcells, section as S, template as T
from furl import rules as R
from furl.layers import LAYERS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GENERATOR = os.path.join(ROOT, "cells", "furl_sync2_1", "furl_sync2_1.py")


def region(cell, name):
    li = cell.layout().find_layer(*LAYERS[name])
    return db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).merged()


def boxes(cell, name):
    return sorted((p.bbox().left / 1000, p.bbox().bottom / 1000, p.bbox().right / 1000, p.bbox().top / 1000)
                  for p in region(cell, name).each())


def inner(cell, name):
    """The merged shapes of NAME off the rails along the row's edges."""
    rows = db.Region(db.Box(-1000, 250, 100000, 2470))
    return [p for p in region(cell, name).each() if not (db.Region(p) & rows).is_empty()]


def labels(cell, name):
    li = cell.layout().find_layer(*LAYERS[name])
    return {s.text_string for s in cell.shapes(li).each() if s.is_text()}


@pytest.fixture
def drawn():
    return T.RowCell("probe", 8, drawn=True)


# PRIMITIVES

def test_diffusion_hangs_from_the_row_edges(drawn):
    pcells.diffusion(drawn.cell, "n", 0.5, 1.0, 0.42)
    pcells.diffusion(drawn.cell, "p", 0.5, 1.0, 1.0)
    assert boxes(drawn.cell, "diff") == [(0.5, 0.235, 1.0, 0.655), (0.5, 1.485, 1.0, 2.485)]


def test_two_widths_make_one_stepped_diffusion(drawn):
    pcells.diffusion(drawn.cell, "n", 0.5, 1.0, 0.42)
    pcells.diffusion(drawn.cell, "n", 1.0, 1.5, 0.65)
    [step] = list(region(drawn.cell, "diff").each())
    assert step.num_points() == 6


@pytest.mark.parametrize("kind, width, ok", [("n", 0.42, True), ("n", 0.415, False),
                                             ("p", 0.42, True), ("p", 0.415, False)])
def test_diffusion_refuses_a_width_just_under_the_model_bin(drawn, kind, width, ok):
    if ok:
        pcells.diffusion(drawn.cell, kind, 0.5, 1.0, width)
    else:
        with pytest.raises(pcells.RuleError, match="diff/tap.2"):
            pcells.diffusion(drawn.cell, kind, 0.5, 1.0, width)


def test_diffusion_refuses_an_unknown_kind(drawn):
    with pytest.raises(pcells.RuleError, match="neither"):
        pcells.diffusion(drawn.cell, "q", 0.5, 1.0, 0.42)


def test_gate_refuses_a_length_just_under_poly_1a(drawn):
    pcells.gate(drawn.cell, 1.0, 0.1, 2.6, l=0.15)
    with pytest.raises(pcells.RuleError, match="poly.1a"):
        pcells.gate(drawn.cell, 2.0, 0.1, 2.6, l=0.145)


@pytest.mark.parametrize("wide, size", [("x", (0.33, 0.27)), ("y", (0.27, 0.33))])
def test_poly_pad_encloses_its_licon_by_licon_8a_across_the_wide_side(drawn, wide, size):
    pad = pcells.poly_pad(drawn.cell, 1.0, 1.2, wide=wide)
    assert (round(pad[2] - pad[0], 3), round(pad[3] - pad[1], 3)) == size
    [licon] = boxes(drawn.cell, "licon1")
    assert licon == (0.915, 1.115, 1.085, 1.285)


def test_li_path_joins_its_jog_with_square_ends(drawn):
    pcells.li_path(drawn.cell, [(0.5, 0.5), (1.5, 0.5), (1.5, 1.5)])
    [wire] = inner(drawn.cell, "li1")
    assert wire.bbox() == db.Box(415, 415, 1585, 1585)
    assert wire.num_points() == 6


def test_li_path_refuses_a_diagonal_a_lone_point_and_a_thin_wire(drawn):
    with pytest.raises(pcells.RuleError, match="neither horizontal nor vertical"):
        pcells.li_path(drawn.cell, [(0.5, 0.5), (1.0, 1.0)])
    with pytest.raises(pcells.RuleError, match="two points"):
        pcells.li_path(drawn.cell, [(0.5, 0.5)])
    with pytest.raises(pcells.RuleError, match="li.1"):
        pcells.li_path(drawn.cell, [(0.5, 0.5), (1.5, 0.5)], w=0.165)
    pcells.li_path(drawn.cell, [(0.5, 0.5), (1.5, 0.5)], w=0.17)


@pytest.mark.parametrize("to_x, span", [(None, (0.865, 1.135)), (1.3, (0.865, 1.3)), (0.7, (0.7, 1.135))])
def test_poly_pad_stretches_to_a_gate_on_either_side(drawn, to_x, span):
    pad = pcells.poly_pad(drawn.cell, 1.0, 1.2, wide="y", to_x=to_x)
    assert (pad[0], pad[2]) == span


# DRAWN IMPLANTS

def test_drawn_cell_has_no_implant_bands_until_they_are_drawn(drawn):
    assert region(drawn.cell, "psdm").is_empty() and region(drawn.cell, "npc").is_empty()
    with pytest.raises(pcells.RuleError, match="drawn=True"):
        T.RowCell("plain", 3).drawn_implants()


def test_psdm_covers_each_p_diffusion_by_psd_5a_and_runs_to_both_sides(drawn):
    pcells.diffusion(drawn.cell, "p", 0.5, 1.0, 1.0)
    drawn.drawn_implants()
    psdm = region(drawn.cell, "psdm")
    diff = region(drawn.cell, "diff")
    assert (diff.sized(125) - psdm).is_empty()
    assert psdm.bbox() == db.Box(0, 1360, 3680, 2910)


@pytest.mark.parametrize("gap, merged", [(0.265, True), (0.27, False)])
def test_npc_pieces_just_under_npc_2_apart_are_bridged(drawn, gap, merged):
    # two poly contacts side by side whose npc (licon.15, 0.1 around each) ends GAP apart
    pcells.poly_pad(drawn.cell, 1.0, 1.2)
    pcells.poly_pad(drawn.cell, R.snap(1.0 + 0.37 + gap), 1.2)
    drawn.drawn_implants()
    npc = list(region(drawn.cell, "npc").each())
    assert len(npc) == (1 if merged else 2)


@pytest.mark.parametrize("first", ["low", "high"])
def test_a_diagonal_npc_bridge_keeps_npc_1_at_its_neck(drawn, first):
    low, high = (1.0, 0.93), (1.46, 1.325)
    for x, y in ([low, high] if first == "low" else [high, low]):
        pcells.poly_pad(drawn.cell, x, y)
    drawn.drawn_implants()
    [npc] = list(region(drawn.cell, "npc").each())
    assert region(drawn.cell, "npc").width_check(270).is_empty()
    assert npc.bbox().width() < 1000


def test_npc_near_a_side_runs_to_it(drawn):
    pcells.poly_pad(drawn.cell, 0.3, 1.2)
    drawn.drawn_implants()
    assert region(drawn.cell, "npc").bbox().left == 0


# THE SECTION AND THE CELL

def test_section_length_is_its_two_halves():
    assert S.LENGTH == pytest.approx(S.MASTER["out"] + S.SLAVE["out"])
    assert S.MASTER["out"] + S.SLAVE["out"] == pytest.approx(5.645)


def test_section_labels_its_four_storage_nodes(drawn):
    names = dict(master="m", master_n="mn", slave="s", slave_n="sn")
    out = S.master_slave(drawn, 0.4, names)
    assert out == pytest.approx(0.4 + S.LENGTH)
    assert {"m", "mn", "s", "sn"} <= labels(drawn.cell, "li1.label")


def test_section_puts_two_clock_tracks_on_met1_and_nothing_else(drawn):
    S.master_slave(drawn, 0.4, dict(master="m", master_n="mn", slave="s", slave_n="sn"))
    assert inner(drawn.cell, "met1") == []
    mcons = boxes(drawn.cell, "mcon")
    assert {round((b[1] + b[3]) / 2, 3) for b in mcons if 0.3 < b[1] < 2.4} == {S.CLK_P_Y, S.CLK_N_Y}


def test_the_generator_writes_a_32_site_cell_with_its_pins_and_probes(tmp_path):
    gds = tmp_path / "furl_sync2_1.gds"
    subprocess.run([sys.executable, GENERATOR, str(gds)], check=True, env=dict(os.environ, PYTHONPATH=ROOT))
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("furl_sync2_1")
    assert cell.bbox_per_layer(layout.find_layer(235, 4)).width() == 32 * 460
    assert {"CLK", "D", "Q", "stage1_master", "stage1_master_n", "stage1_slave",
            "stage1_slave_n"} <= labels(cell, "li1.label")


# RENDERING

def test_render_draws_a_cell_beside_the_kit_flop(tmp_path):
    from furl import render
    gds = tmp_path / "probe.gds"
    cell = T.RowCell("probe", 3)
    cell.write(str(gds))
    kit = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")
    out = tmp_path / "probe.png"
    render.render(str(out), [(str(gds), "probe"), (kit, "sky130_fd_sc_hd__dfxtp_1")])
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_render_fails_on_a_missing_layout_or_cell(tmp_path):
    from furl import render
    gds = tmp_path / "probe.gds"
    T.RowCell("probe", 3).write(str(gds))
    with pytest.raises(render.RenderError, match="no such layout"):
        render.render(str(tmp_path / "a.png"), [(str(tmp_path / "none.gds"), "probe")])
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"no layout here")
    with pytest.raises(render.RenderError, match="unreadable layout"):
        render.render(str(tmp_path / "a.png"), [(str(garbled), "probe")])
    with pytest.raises(render.RenderError, match="no cell nokit"):
        render.render(str(tmp_path / "a.png"), [(str(gds), "nokit")])
