import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

from furl import density
from furl.layers import LAYERS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DFXTP = "sky130_fd_sc_hd__dfxtp_1"


def um(value):
    return round(value * 1000)


def draw(path, shapes, width=4.6, name="probe", boundary=True):
    """A GDS at PATH with cell NAME: a gate at the left, the rails, and each (layer, x0, y0, x1, y1) of SHAPES."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    rails = [("met1", 0, -0.24, width, 0.24), ("met1", 0, 2.48, width, 2.96),
             ("li1", 0, -0.085, width, 0.085), ("li1", 0, 2.635, width, 2.805)]
    gate = [("diff", 0.1, 0.3, 0.6, 0.8), ("poly", 0.28, 0.15, 0.43, 0.95)]
    outline = [("prBoundary", 0, 0, width, 2.72)] if boundary else []
    for layer, *box in rails + gate + outline + list(shapes):
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(*(um(v) for v in box)))
    layout.write(str(path))
    return str(path)


def row(path, lef=None):
    return density.measure(path, "probe", lef)


def test_a_probe_cell_reports_its_width_in_sites_and_its_gate(tmp_path):
    figures = row(draw(tmp_path / "probe.gds", [], width=1.38))
    assert (figures["width_um"], figures["sites"], figures["gates"], figures["um_per_gate"]) == (1.38, 3, 1, 1.38)
    # the rails alone are neither tracks nor crossings
    assert (figures["met1_tracks"], figures["crossings"]) == (0, 0)


@pytest.mark.parametrize("start, count", [(2.0, 2), (2.005, 1)])
def test_a_run_of_0_25_um_to_one_side_crosses_and_0_245_does_not(tmp_path, start, count):
    # li1 passes only x <= 2.25, poly only x >= start + 0.25
    path = draw(tmp_path / "probe.gds", [("li1", 1.0, 1.0, 2.5, 1.17), ("poly", start, 1.5, 4.0, 1.65)])
    figures = row(path)
    assert figures["crossings"] == count
    if count == 2:
        assert (figures["crossings_x_um"], figures["li1"], figures["poly"]) == (2.25, 1, 1)


@pytest.mark.parametrize("length, count", [(0.5, 1), (0.49, 0)])
def test_a_run_of_0_5_um_crosses_at_its_middle_and_0_49_nowhere(tmp_path, length, count):
    figures = row(draw(tmp_path / "probe.gds", [("poly", 2.0, 1.5, 2.0 + length, 1.65)]))
    assert (figures["crossings"], figures["poly"]) == (count, count)
    assert figures["crossings_x_um"] == (2.25 if count else None)


@pytest.mark.parametrize("bottom, top, tracks", [
    (0.10, 0.24, 0), (0.10, 0.245, 1), (0.245, 0.40, 1), (2.48, 2.62, 0), (2.475, 2.62, 1), (2.32, 2.475, 1),
    (0.0, 0.60, 1),     # merged with the rail, its part above the band is a track
])
def test_met1_within_the_rail_bands_is_left_out_and_just_outside_them_is_a_track(tmp_path, bottom, top, tracks):
    figures = row(draw(tmp_path / "probe.gds", [("met1", 1.0, bottom, 3.0, top)]))
    assert figures["met1_tracks"] == tracks
    assert figures["crossings"] == figures["met1"] == tracks


@pytest.mark.parametrize("busy, quiet", [(1.0, 3.0), (3.0, 1.0)])
def test_the_busiest_x_is_found_first_or_last(tmp_path, busy, quiet):
    # three met1 straps over one x and two over another, the busier first in the row or last
    straps = [("met1", busy, y, busy + 1.0, y + 0.14) for y in (0.8, 1.2, 1.6)]
    straps += [("met1", quiet, y, quiet + 1.0, y + 0.14) for y in (1.0, 1.4)]
    figures = row(draw(tmp_path / "probe.gds", straps))
    assert (figures["met1_tracks"], figures["tracks_x_um"]) == (3, busy)
    assert (figures["crossings"], figures["crossings_x_um"], figures["met1"]) == (3, busy + 0.25, 3)


def test_the_leftmost_of_two_equally_busy_xs_is_reported(tmp_path):
    straps = [("met1", x, y, x + 1.0, y + 0.14) for x in (1.0, 3.0) for y in (1.0, 1.4)]
    figures = row(draw(tmp_path / "probe.gds", straps))
    assert (figures["met1_tracks"], figures["tracks_x_um"], figures["crossings_x_um"]) == (2, 1.0, 1.25)


def test_a_shape_whose_two_arms_pass_one_x_crosses_once(tmp_path):
    arms = [("li1", 1.0, 0.6, 3.0, 0.77), ("li1", 1.0, 1.6, 3.0, 1.77), ("li1", 2.83, 0.6, 3.0, 1.77)]
    figures = row(draw(tmp_path / "probe.gds", arms))
    assert (figures["crossings"], figures["li1"]) == (1, 1)


def test_a_missing_layout_a_missing_cell_and_a_garbled_file_fail(tmp_path):
    with pytest.raises(density.MeasureError, match="no such layout"):
        density.measure(str(tmp_path / "none.gds"), "probe")
    path = draw(tmp_path / "probe.gds", [])
    with pytest.raises(density.MeasureError, match="no cell other"):
        density.measure(path, "other")
    whole = open(path, "rb").read()
    for name, text in (("cut.gds", whole[:len(whole) // 2]), ("noise.gds", b"not a layout\n")):
        (tmp_path / name).write_bytes(text)
        with pytest.raises(density.MeasureError, match="unreadable layout"):
            density.measure(str(tmp_path / name), "probe")


def test_the_command_fails_on_a_missing_layout_and_prints_no_row(tmp_path):
    run = subprocess.run([sys.executable, "-m", "furl.density", str(tmp_path / "none.gds"), "probe"], cwd=ROOT,
                         capture_output=True, text=True, env={**os.environ, "PYTHONPATH": ROOT})
    assert run.returncode != 0 and run.stdout == ""
    assert "no such layout" in run.stderr


def test_a_cell_without_a_boundary_or_a_gate_fails(tmp_path):
    path = draw(tmp_path / "probe.gds", [], boundary=False)
    with pytest.raises(density.MeasureError, match="no prBoundary and no LEF"):
        row(path)
    layout = db.Layout()
    layout.create_cell("probe").shapes(layout.layer(*LAYERS["prBoundary"])).insert(db.Box(0, 0, 1380, 2720))
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(density.MeasureError, match="has no gate"):
        row(str(tmp_path / "empty.gds"))


def write_lef(path, body):
    path.write_text(f"MACRO probe\n{body}END probe\n")
    return str(path)


def test_the_width_is_read_from_the_lef_where_the_cell_has_no_boundary(tmp_path):
    gds = draw(tmp_path / "probe.gds", [], width=1.38, boundary=False)
    lef = write_lef(tmp_path / "probe.lef", "  ORIGIN 0.000 0.000 ;\n  SIZE 1.380 BY 2.720 ;\n")
    assert (row(gds, lef)["width_um"], row(gds, lef)["sites"]) == (1.38, 3)
    shifted = write_lef(tmp_path / "shifted.lef", "  ORIGIN 0.100 0.000 ;\n  SIZE 1.380 BY 2.720 ;\n")
    with pytest.raises(density.MeasureError, match="not 0 0"):
        row(gds, shifted)
    with pytest.raises(density.MeasureError, match="no SIZE for macro nokit_cell"):
        density.lef_size(lef, "nokit_cell")


def gate_layout(path, poly_xs):
    """A cell 'probe' with n and p diffusion across 3 um and poly at each (x0, x1, rows) of POLY_XS, in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    diff, poly = layout.layer(*LAYERS["diff"]), layout.layer(*LAYERS["poly"])
    rows = {"n": (235, 655), "p": (1825, 2465)}
    for y0, y1 in rows.values():
        top.shapes(diff).insert(db.Box(0, y0, 3000, y1))
    for x0, x1, on in poly_xs:
        for side in on:
            y0, y1 = rows[side]
            top.shapes(poly).insert(db.Box(x0, y0 - 130, x1, y1 + 130))
    layout.write(str(path))
    return str(path)


@pytest.mark.parametrize("start, positions", [(1250, 3), (1255, 4)])
def test_gates_and_their_positions_are_counted(tmp_path, start, positions):
    # a shared gate; an n and a p gate that overlap in x; an n gate that starts where the p gate ends (one
    # position with it), or 5 nm past it (a position of its own); a shared gate: seven gates
    path = gate_layout(tmp_path / "probe.gds", [(300, 450, "np"), (1000, 1150, "n"), (1100, 1250, "p"),
                                                 (start, start + 150, "n"), (2000, 2150, "np")])
    layout = density.read(path)
    assert density.gates(density.cell_of(layout, path, "probe")) == (7, positions)


def test_the_kit_files_need_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(density.MeasureError, match="PDK_ROOT is not set"):
        density.kit_file("gds", "sky130_fd_sc_hd.gds")


def test_the_kit_flop_has_as_many_gates_as_its_schematic_has_fets_and_16_sites():
    # a second count: sky130_fd_sc_hd__dfxtp_1's FETs in the kit's CDL, against its gates in the kit's GDS
    text = open(density.kit_file("cdl", "sky130_fd_sc_hd.cdl")).read()
    body = text[text.index(f".SUBCKT {DFXTP} "):]
    body = body[:body.index(".ENDS")]
    fets = sum(1 for line in body.splitlines() if line.startswith("M"))
    figures = density.kit_rows(("dfxtp_1",))[0]
    assert fets == figures["gates"] == 24
    assert (figures["width_um"], figures["sites"]) == (7.36, 16)


def lef_obs_met1(path, name):
    """The met1 rectangles (x0, y0, x1, y1) in um of macro NAME's OBS in the LEF at PATH."""
    text = open(path).read()
    macro = text[text.index(f"MACRO {name}\n"):text.index(f"END {name}\n")]
    obs = macro[macro.index("\n  OBS"):]
    layers = re.split(r"^\s*LAYER (\S+) ;", obs, flags=re.M)
    return [tuple(map(float, rect)) for layer, block in zip(layers[1::2], layers[2::2]) if layer == "met1"
            for rect in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", block)]


def test_the_kit_flops_met1_tracks_match_the_straps_of_its_lef():
    # a second count: the met1 of dfxtp_1's OBS (its rails are pins, not OBS), joined where rectangles touch
    rects = lef_obs_met1(density.kit_file("lef", "sky130_fd_sc_hd.lef"), DFXTP)
    groups = [[rect] for rect in rects]
    joined = True
    while joined:
        joined = False
        for a in range(len(groups)):
            for b in range(a + 1, len(groups)):
                if any(p[0] <= q[2] and q[0] <= p[2] and p[1] <= q[3] and q[1] <= p[3]
                       for p in groups[a] for q in groups[b]):
                    groups[a] += groups.pop(b)
                    joined = True
                    break
            if joined:
                break
    spans = [(min(r[0] for r in g), max(r[2] for r in g)) for g in groups]
    most = max(sum(left <= x <= right for left, right in spans) for x, _ in spans)
    assert len(groups) == most == density.kit_rows(("dfxtp_1",))[0]["met1_tracks"] == 2


def test_the_makefile_cells_are_read_and_a_makefile_without_cells_fails(tmp_path):
    (tmp_path / "Makefile").write_text("CELLS    := furl_a_1 \\\n            furl_b_1\nGDS := x\n")
    assert density.makefile_cells(str(tmp_path / "Makefile")) == ["furl_a_1", "furl_b_1"]
    (tmp_path / "Makefile").write_text("GDS := x\n")
    with pytest.raises(density.MeasureError, match="no CELLS"):
        density.makefile_cells(str(tmp_path / "Makefile"))


def test_the_table_aligns_its_rows_under_the_header(tmp_path):
    lines = density.table([row(draw(tmp_path / "probe.gds", []))]).splitlines()
    assert lines[0].split() == list(density.COLUMNS)
    assert lines[1].split()[:3] == ["probe", "4.6", "10"] and lines[1].split()[8] == "-"
    assert len(lines[0]) == len(lines[1])
