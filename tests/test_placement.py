import os
import re
import shutil
from collections import Counter

import pytest

from conftest import listed_miss
from furl import routed

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "tests", "placement.tcl")
LEF_DIR = os.path.join(ROOT, "lef")
CELLS = sorted(name[:-len(".lef")] for name in os.listdir(LEF_DIR) if name.endswith(".lef"))
FLOP = "furl_rzdfxtp_1"
WIDE_LEF = os.path.join(CASES, f"{FLOP}_wide.lef")
GRIDS = ("platform", "openlane")
OPENLANE = os.path.join("sky130A", "libs.tech", "openlane")
TIMEOUT = 300       # s, a hang guard only

LINES = {
    "site": r"site (\d+) (\d+)",
    "row": r"row (\S+) (-?\d+) (-?\d+) (-?\d+)",
    "inst": r"inst (\S+) (\S+) (\d+) (NONE|UNPLACED|SUGGESTED|PLACED|LOCKED|FIRM|COVER) (-?\d+) (-?\d+)",
    "detailed_placement": r"detailed_placement (pass|fail \S+)",
    "check_placement": r"check_placement (pass|fail \S+)",
}

# the values of OpenLane's set-up, each in the config file that sets it
OPENLANE_VALUES = {
    "FP_TAPCELL_DIST": ("config.tcl", r"\d+(?:\.\d+)?"),
    "FP_WELLTAP_CELL": (os.path.join("sky130_fd_sc_hd", "config.tcl"), r"\w+"),
    "FP_ENDCAP_CELL": (os.path.join("sky130_fd_sc_hd", "config.tcl"), r"\w+"),
}


PlacementError = routed.RoutedError


def tap_cell():
    """The tap master named by the platform's config.mk."""
    return routed.platform_settings()["TAP_CELL_NAME"]


def openlane_taps():
    """The tap distance, tap master and endcap master that the kit's OpenLane config files set."""
    if not os.environ.get("PDK_ROOT"):
        raise PlacementError("PDK_ROOT is not set")
    values = {}
    for name, (config, pattern) in OPENLANE_VALUES.items():
        shown = os.path.join(OPENLANE, config)
        path = os.path.join(os.environ["PDK_ROOT"], shown)
        if not os.path.isfile(path):
            raise PlacementError(f"no OpenLane config {shown}")
        with open(path) as f:
            settings = re.findall(rf"^[ \t]*set[ \t]+::env\({name}\)(.*)$", f.read(), re.M)
        if len(settings) != 1:
            raise PlacementError(f"{shown} sets {name} {len(settings)} times")
        match = re.fullmatch(rf'\s+(?:"({pattern})"|({pattern}))\s*(?:;\s*#.*)?', settings[0])
        if not match:
            raise PlacementError(f"{name} in {shown} not understood: {settings[0]!r}")
        values[name] = match.group(1) or match.group(2)
    return values


def tap_grid(grid):
    """The variables that set GRID up in placement.tcl, and the masters that no cell can be placed over."""
    if grid == "platform":
        tap = tap_cell()
        return {"TAP_CELL_NAME": tap}, {tap}
    if grid == "openlane":
        values = openlane_taps()
        return values, {values["FP_WELLTAP_CELL"], values["FP_ENDCAP_CELL"]}
    raise PlacementError(f"no tap grid {grid}")


def abstracts(cases=None):
    """The committed abstracts, with CASES (cell: LEF) in place of the cells' own."""
    cases = cases or {}
    return [str(cases.get(cell, os.path.join(LEF_DIR, f"{cell}.lef"))) for cell in CELLS]


def scaled_copy(cell, factor, path):
    """A copy of CELL's committed abstract with its width and every x scaled by FACTOR, written to PATH."""
    with open(os.path.join(LEF_DIR, f"{cell}.lef")) as f:
        lines = f.read().splitlines()
    text = "\n".join(lines[1:] if lines[0].startswith("#") else lines) + "\n"
    if "POLYGON" in text or len(re.findall(r"^\s*SIZE ", text, re.M)) != 1:
        raise PlacementError(f"{cell}'s abstract has polygons or not one SIZE, which the copy cannot scale")

    def scale(x):
        return f"{float(x) * factor:.3f}"

    text = re.sub(r"SIZE (\S+) BY", lambda m: f"SIZE {scale(m[1])} BY", text)
    text = re.sub(r"RECT (\S+) (\S+) (\S+) (\S+) ;", lambda m: f"RECT {scale(m[1])} {m[2]} {scale(m[3])} {m[4]} ;",
                  text)
    width = re.search(r"SIZE (\S+) BY", text)[1]
    with open(path, "w") as f:
        f.write(f"# Test case: {cell} scaled in x to {width} um, made by tests/test_placement.py from "
                f"lef/{cell}.lef.\n" + text)
    return path


class Placement:
    """A parsed report: the site, the rows by y, the instances and the two placement verdicts."""

    def __init__(self, text):
        found = routed.parse_report(text, "the report", LINES)
        for key in ("site", "detailed_placement", "check_placement"):
            if len(found[key]) != 1:
                raise PlacementError(f"the report has {len(found[key])} {key} lines")
        if not found["row"] or not found["inst"]:
            raise PlacementError("the report has no rows or no instances")
        self.site = int(found["site"][0][0])
        self.rows = {int(y): (int(x0), int(x1)) for _, x0, y, x1 in found["row"]}
        if len(self.rows) != len(found["row"]):
            raise PlacementError("two rows at one y")
        self.insts = [(name, master, int(width), status, int(x), int(y))
                      for name, master, width, status, x, y in found["inst"]]
        self.detailed = found["detailed_placement"][0][0]
        self.check = found["check_placement"][0][0]

    def sites(self, length):
        if length % self.site:
            raise PlacementError(f"{length} dbu is not a whole number of sites")
        return length // self.site

    def width(self, master):
        """MASTER's width in sites."""
        widths = {width for _, name, width, *_ in self.insts if name == master}
        if not widths:
            raise PlacementError(f"the report has no {master}")
        if len(widths) != 1:
            raise PlacementError(f"the report has {master} at {len(widths)} widths")
        return self.sites(widths.pop())

    def spans(self, blockers):
        """{row y: (free spans between consecutive BLOCKERS, free spans at the two row ends)} in sites, where
        BLOCKERS are the tap and endcap masters."""
        taken = {y: [] for y in self.rows}
        for _, master, width, _, x, y in self.insts:
            if master in blockers:
                if y not in taken:
                    raise PlacementError(f"a tap or endcap at y {y} is on no row")
                taken[y].append((x, x + width))
        spans = {}
        for y, (x0, x1) in self.rows.items():
            row = sorted(taken[y])
            if not row:
                raise PlacementError(f"the row at y {y} has no tap")
            edges = [x0] + [x for box in row for x in box] + [x1]
            if edges != sorted(edges):
                raise PlacementError(f"taps or endcaps overlap or leave the row at y {y}")
            between = [self.sites(b[0] - a[1]) for a, b in zip(row, row[1:])]
            spans[y] = (between, [self.sites(row[0][0] - x0), self.sites(x1 - row[-1][1])])
        return spans

    def widest_gap(self, blockers, inner_rows=True):
        """The widest span between consecutive taps or endcaps in the inner rows, or in the first and last rows."""
        ys = sorted(self.rows)
        edge = {ys[0], ys[-1]}
        gaps = [g for y, (between, _) in self.spans(blockers).items() if (y not in edge) == inner_rows
                for g in between]
        if not gaps:
            raise PlacementError("no two taps share a row")
        return max(gaps)

    def placed(self):
        return sum(status in ("PLACED", "FIRM", "LOCKED") for *_, status, _, _ in self.insts)

    def masters(self):
        return Counter(master for _, master, *_ in self.insts)


def run_placement(folder, grid="platform", lefs=None, openroad="openroad", script=SCRIPT, timeout=TIMEOUT):
    """OpenROAD's placement of the test netlist on GRID with the abstracts LEFS, run in FOLDER, as its report
    reads."""
    report = os.path.join(folder, "placement.rpt")
    variables, _ = tap_grid(grid)
    env = dict(FURL_LEF=" ".join(os.path.abspath(lef) for lef in lefs or abstracts()),
               PLACEMENT_REPORT=report, PLACEMENT_TAPS=grid, **variables)
    routed.openroad(script, folder, env, timeout=timeout, binary=openroad)
    if not os.path.exists(report):
        raise PlacementError("openroad wrote no report")
    with open(report) as f:
        return Placement(f.read())


@pytest.fixture(scope="module")
def placements(tmp_path_factory):
    """Each grid's placement of the netlist with the committed abstracts, run once."""
    runs = {}

    def placement(grid):
        if grid not in runs:
            runs[grid] = run_placement(tmp_path_factory.mktemp(grid), grid)
        return runs[grid]

    return placement


def blockers(grid):
    return tap_grid(grid)[1]


def check_one_site_past(result, grid):
    gap = result.widest_gap(blockers(grid))
    assert result.width(FLOP) == gap + 1

    # On the platform's grid every other inner row begins with a span one site wider than a gap, so a few wide
    # flops are placed there. The case holds only while the netlist has more flops than such spans.
    room = sum(s > gap for between, ends in result.spans(blockers(grid)).values() for s in between + ends)
    assert room < result.masters()[FLOP]
    assert result.detailed == "fail DPL-0036"
    assert result.check.startswith("fail")


# PLACEMENT

def test_the_abstracts_are_found():
    assert FLOP in CELLS


@pytest.mark.parametrize("grid, cell", [
    pytest.param(grid, cell, marks=listed_miss(f"taps:{grid}:{cell}"), id=f"{grid}-{cell}")
    for grid in GRIDS for cell in CELLS])
def test_every_cell_fits_the_widest_gap(placements, grid, cell):
    result = placements(grid)
    width, gap = result.width(cell), result.widest_gap(blockers(grid))
    assert width <= gap, f"{cell} is {width} sites, the widest gap {gap}"


# The netlist places only where every Furl cell fits, so it carries the listed misses of all of them.
@pytest.mark.parametrize("grid", [
    pytest.param(grid, marks=[mark for cell in CELLS for mark in listed_miss(f"taps:{grid}:{cell}")], id=grid)
    for grid in GRIDS])
def test_the_netlist_places(placements, grid):
    result = placements(grid)
    assert all(result.masters()[cell] for cell in CELLS) and result.masters()[FLOP] >= 8
    assert (result.detailed, result.check) == ("pass", "pass")
    assert result.placed() == len(result.insts)


def test_a_flop_one_site_past_the_platform_gap_fails(tmp_path):
    check_one_site_past(run_placement(tmp_path, "platform", abstracts({FLOP: WIDE_LEF})), "platform")


def test_a_flop_one_site_past_the_narrower_gap_fails_on_the_openlane_grid(placements, tmp_path):
    narrower = min(placements(grid).widest_gap(blockers(grid)) for grid in GRIDS)
    case = scaled_copy(FLOP, (narrower + 1) / placements("openlane").width(FLOP), tmp_path / f"{FLOP}.lef")
    check_one_site_past(run_placement(tmp_path / "run", "openlane", abstracts({FLOP: case})), "openlane")


def test_a_flop_as_wide_as_the_openlane_gap_places(placements, tmp_path):
    gap = placements("openlane").widest_gap(blockers("openlane"))
    case = scaled_copy(FLOP, gap / placements("openlane").width(FLOP), tmp_path / f"{FLOP}.lef")
    result = run_placement(tmp_path / "run", "openlane", abstracts({FLOP: case}))
    assert result.width(FLOP) == gap
    assert (result.detailed, result.check) == ("pass", "pass")


# OPENLANE'S SET-UP

KIT_CONFIG = "config.tcl"
CELL_CONFIG = os.path.join("sky130_fd_sc_hd", "config.tcl")


@pytest.fixture
def openlane_copy(tmp_path, monkeypatch):
    """The kit's two OpenLane config files, copied under a PDK_ROOT of their own."""
    if not os.environ.get("PDK_ROOT"):
        raise PlacementError("PDK_ROOT is not set")
    for config in (KIT_CONFIG, CELL_CONFIG):
        os.makedirs(tmp_path / "pdk" / OPENLANE / os.path.dirname(config), exist_ok=True)
        shutil.copy(os.path.join(os.environ["PDK_ROOT"], OPENLANE, config), tmp_path / "pdk" / OPENLANE / config)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return tmp_path / "pdk" / OPENLANE


def test_the_openlane_values_read_as_written(openlane_copy):
    (openlane_copy / KIT_CONFIG).write_text("set ::env(FP_TAPCELL_DIST) 13.5 ; # um\n")
    (openlane_copy / CELL_CONFIG).write_text('  set ::env(FP_WELLTAP_CELL) "tap_1"\n'
                                             "# set ::env(FP_ENDCAP_CELL) decap_4\n"
                                             "set ::env(FP_ENDCAP_CELL) decap_3\n")
    assert openlane_taps() == {"FP_TAPCELL_DIST": "13.5", "FP_WELLTAP_CELL": "tap_1", "FP_ENDCAP_CELL": "decap_3"}


def set_line(name):
    return re.compile(rf"^set ::env\({name}\) .*$", re.M)


@pytest.mark.parametrize("config, edit, message", [
    (KIT_CONFIG, None, "no OpenLane config"),
    (CELL_CONFIG, None, "no OpenLane config"),
    (KIT_CONFIG, lambda t: set_line("FP_TAPCELL_DIST").sub(r"# \g<0>", t), "sets FP_TAPCELL_DIST 0 times"),
    (KIT_CONFIG, lambda t: t + "set ::env(FP_TAPCELL_DIST) 14\n", "sets FP_TAPCELL_DIST 2 times"),
    (KIT_CONFIG, lambda t: set_line("FP_TAPCELL_DIST").sub(r"\g<0>um", t), "FP_TAPCELL_DIST .* not understood"),
    (CELL_CONFIG, lambda t: t + 'set ::env(FP_WELLTAP_CELL) "tap_1"\n', "sets FP_WELLTAP_CELL 2 times"),
    (CELL_CONFIG, lambda t: set_line("FP_ENDCAP_CELL").sub("", t), "sets FP_ENDCAP_CELL 0 times"),
    (CELL_CONFIG, lambda t: set_line("FP_ENDCAP_CELL").sub(lambda m: m[0].rstrip('"'), t),
     "FP_ENDCAP_CELL .* not understood"),
], ids=["no kit file", "no cell file", "no distance", "two distances", "distance unit", "two taps", "no endcap",
        "endcap quote"])
def test_a_missing_or_garbled_openlane_config_fails(openlane_copy, config, edit, message):
    path = openlane_copy / config
    if edit:
        text = path.read_text()
        assert edit(text) != text
        path.write_text(edit(text))
    else:
        path.unlink()
    with pytest.raises(PlacementError, match=message):
        run_placement(openlane_copy / "run", "openlane")


def test_a_missing_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(PlacementError, match="PDK_ROOT is not set"):
        run_placement(tmp_path, "openlane")


def test_a_tap_master_the_kit_lacks_fails(openlane_copy):
    path = openlane_copy / CELL_CONFIG
    path.write_text(set_line("FP_WELLTAP_CELL").sub('set ::env(FP_WELLTAP_CELL) "nokit__tapvpwrvgnd_1"',
                                                    path.read_text()))
    with pytest.raises(PlacementError, match="TAP-0010"):
        run_placement(openlane_copy / "run", "openlane")


def test_an_unknown_grid_fails(tmp_path):
    with pytest.raises(PlacementError, match="no tap grid nogrid"):
        run_placement(tmp_path, "nogrid")


# A RUN THAT CANNOT BE READ

def test_a_missing_openroad_fails(tmp_path, monkeypatch):
    with pytest.raises(PlacementError, match="no .* to run"):
        run_placement(tmp_path / "named", openroad=str(tmp_path / "openroad"))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PlacementError, match="no openroad to run"):
        run_placement(tmp_path / "path")


def test_an_openroad_error_fails(tmp_path):
    with pytest.raises(PlacementError, match="ORD-0001"):
        run_placement(tmp_path / "lef", lefs=abstracts({FLOP: tmp_path / "missing.lef"}))
    script = tmp_path / "broken.tcl"
    script.write_text("read_lef\n")
    with pytest.raises(PlacementError, match="exited with"):
        run_placement(tmp_path / "script", script=str(script))


def test_a_hung_openroad_fails(tmp_path):
    script = tmp_path / "hang.tcl"
    script.write_text("after 60000\n")
    with pytest.raises(PlacementError, match="did not finish"):
        run_placement(tmp_path / "run", script=str(script), timeout=2)


FAKE_REPORT = """site 460 2720
row ROW_0 0 0 2760
row ROW_1 0 2720 2760
inst TAP_0 {tap} 460 LOCKED 0 0
inst TAP_1 {tap} 460 LOCKED 2300 0
inst TAP_2 {tap} 460 LOCKED 920 2720
inst nand_0 sky130_fd_sc_hd__nand2_1 1380 PLACED 460 2720
detailed_placement pass
check_placement pass
end
"""


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("row ROW_1 0 2720 2760", "row ROW_1 0 2720 2,760"), "not understood"),
    (lambda t: t.replace("end\n", "tap ROW_0 0\nend\n"), "not understood"),
    (lambda t: t.replace("PLACED", "PLACED?"), "not understood"),
    (lambda t: t.replace("end\n", ""), "end line"),
    (lambda t: t.replace("check_placement pass\n", ""), "0 check_placement lines"),
    (lambda t: t.replace("detailed_placement pass\n", "detailed_placement pass\n" * 2), "2 detailed"),
    (lambda t: "", "end line"),
    (None, "no report"),
], ids=["number", "unknown line", "status", "truncated", "no check", "two verdicts", "empty", "none"])
def test_a_garbled_report_fails(tmp_path, edit, message):
    script = tmp_path / "fake.tcl"
    if edit:
        (tmp_path / "report").write_text(edit(FAKE_REPORT.format(tap=tap_cell())))
        script.write_text(f"file copy -force {tmp_path / 'report'} $::env(PLACEMENT_REPORT)\n")
    else:
        script.write_text("puts nothing\n")
    with pytest.raises(PlacementError, match=message):
        run_placement(tmp_path / "run", script=str(script))


@pytest.mark.parametrize("edit, message", [
    (lambda t: re.sub(r"^inst TAP_2 .*\n", "", t, flags=re.M), "no tap"),
    (lambda t: t.replace("LOCKED 2300 0", "LOCKED 230 0"), "overlap"),
    (lambda t: t.replace("LOCKED 2300 0", "LOCKED 2760 0"), "leave the row"),
    (lambda t: t.replace("LOCKED 920 2720", "LOCKED 920 5440"), "on no row"),
    (lambda t: t.replace("LOCKED 2300 0", "LOCKED 2290 0"), "not a whole number of sites"),
], ids=["no tap", "overlap", "off the row", "on no row", "part of a site"])
def test_a_garbled_tap_row_fails(edit, message):
    result = Placement(edit(FAKE_REPORT.format(tap=tap_cell())))
    with pytest.raises(PlacementError, match=message):
        result.spans({tap_cell()})


def test_the_fake_report_reads_as_written(tmp_path):
    (tmp_path / "report").write_text(FAKE_REPORT.format(tap=tap_cell()))
    script = tmp_path / "fake.tcl"
    script.write_text(f"file copy -force {tmp_path / 'report'} $::env(PLACEMENT_REPORT)\n")
    result = run_placement(tmp_path / "run", script=str(script))
    assert result.spans({tap_cell()}) == {0: ([4], [0, 0]), 2720: ([], [2, 3])}


def test_endcaps_bound_the_gaps_at_the_row_ends():
    result = Placement("site 460 2720\n"
                       "row ROW_0 0 0 5520\n"
                       "inst PHY_0 decap_3 1380 LOCKED 0 0\n"
                       "inst TAP_0 tap_1 460 LOCKED 2760 0\n"
                       "inst PHY_1 decap_3 1380 LOCKED 4140 0\n"
                       "detailed_placement pass\n"
                       "check_placement pass\n"
                       "end\n")
    assert result.spans({"tap_1", "decap_3"}) == {0: ([3, 2], [0, 0])}
    assert result.widest_gap({"tap_1", "decap_3"}, inner_rows=False) == 3
