import os
import re
import shutil
import subprocess
from collections import Counter

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "tests", "placement.tcl")
FLOP = "furl_rzdfxtp_1"
FLOP_LEF = os.path.join(ROOT, "lef", f"{FLOP}.lef")
WIDE_LEF = os.path.join(CASES, f"{FLOP}_wide.lef")
TIMEOUT = 300       # s, a hang guard only

LINES = {
    "site": r"site (\d+) (\d+)",
    "row": r"row (\S+) (-?\d+) (-?\d+) (-?\d+)",
    "inst": r"inst (\S+) (\S+) (\d+) (NONE|UNPLACED|SUGGESTED|PLACED|LOCKED|FIRM|COVER) (-?\d+) (-?\d+)",
    "detailed_placement": r"detailed_placement (pass|fail \S+)",
    "check_placement": r"check_placement (pass|fail \S+)",
}


class PlacementError(Exception):
    pass


def tap_cell():
    """The tap master named by the platform's config.mk."""
    if not os.environ.get("FLOW_HOME"):
        raise PlacementError("FLOW_HOME is not set")
    with open(os.path.join(os.environ["FLOW_HOME"], "platforms", "sky130hd", "config.mk")) as f:
        names = re.findall(r"^export TAP_CELL_NAME\s*=\s*(\S+)\s*$", f.read(), re.M)
    if len(names) != 1:
        raise PlacementError(f"config.mk names {len(names)} tap cells")
    return names[0]


class Placement:
    """A parsed report: the site, the rows by y, the instances and the two placement verdicts."""

    def __init__(self, text):
        lines = text.splitlines()
        if not lines or lines[-1] != "end":
            raise PlacementError("the report does not end with its end line")
        found = {key: [] for key in LINES}
        for n, line in enumerate(lines[:-1], 1):
            key = line.split(" ", 1)[0]
            match = re.fullmatch(LINES[key], line) if key in LINES else None
            if not match:
                raise PlacementError(f"report line {n} not understood: {line!r}")
            found[key].append(match.groups())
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

    def spans(self, tap):
        """{row y: (free spans between consecutive taps, free spans at the two row ends)} in sites."""
        taps = {y: [] for y in self.rows}
        for _, master, width, _, x, y in self.insts:
            if master == tap:
                if y not in taps:
                    raise PlacementError(f"a tap at y {y} is on no row")
                taps[y].append((x, x + width))
        spans = {}
        for y, (x0, x1) in self.rows.items():
            row = sorted(taps[y])
            if not row:
                raise PlacementError(f"the row at y {y} has no tap")
            between = [self.sites(b[0] - a[1]) for a, b in zip(row, row[1:])]
            spans[y] = (between, [self.sites(row[0][0] - x0), self.sites(x1 - row[-1][1])])
        return spans

    def widest_gap(self, tap, inner_rows=True):
        """The widest span between consecutive taps in the inner rows, or in the first and last rows."""
        ys = sorted(self.rows)
        edge = {ys[0], ys[-1]}
        gaps = [g for y, (between, _) in self.spans(tap).items() if (y not in edge) == inner_rows for g in between]
        if not gaps:
            raise PlacementError("no two taps share a row")
        return max(gaps)

    def placed(self):
        return sum(status in ("PLACED", "FIRM", "LOCKED") for *_, status, _, _ in self.insts)

    def masters(self):
        return Counter(master for _, master, *_ in self.insts)


def run_placement(folder, flop_lef, openroad="openroad", script=SCRIPT, timeout=TIMEOUT):
    """OpenROAD's placement of the test netlist with FLOP_LEF, run in FOLDER, as its report reads."""
    os.makedirs(folder, exist_ok=True)
    binary = shutil.which(openroad)
    if binary is None:
        raise PlacementError(f"no {openroad} to run")
    report = os.path.join(folder, "placement.rpt")
    env = dict(os.environ, PLACEMENT_FLOP_LEF=os.path.abspath(flop_lef), PLACEMENT_REPORT=report,
               TAP_CELL_NAME=tap_cell())
    try:
        run = subprocess.run([binary, "-exit", "-no_init", "-threads", "1", script], cwd=folder, env=env,
                             capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise PlacementError(f"openroad did not finish in {timeout} s")
    with open(os.path.join(folder, "openroad.log"), "w") as log:
        log.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise PlacementError(f"openroad exited with {run.returncode}: {(run.stdout + run.stderr)[-500:]}")
    if not os.path.exists(report):
        raise PlacementError("openroad wrote no report")
    with open(report) as f:
        return Placement(f.read())


# PLACEMENT

def test_the_committed_flop_places(tmp_path):
    result = run_placement(tmp_path, FLOP_LEF)
    tap = tap_cell()
    assert result.masters()[FLOP] >= 8 and result.masters()["furl_clkdel_1"] == 1
    width = {result.sites(w) for _, master, w, *_ in result.insts if master == FLOP}
    gap = result.widest_gap(tap)
    assert max(width) <= gap
    assert (result.detailed, result.check) == ("pass", "pass"), f"{FLOP} is {width} sites, the widest gap {gap}"
    assert result.placed() == len(result.insts)


def test_a_flop_one_site_past_the_widest_gap_fails(tmp_path):
    result = run_placement(tmp_path, WIDE_LEF)
    tap = tap_cell()
    gap = result.widest_gap(tap)
    assert {result.sites(w) for _, master, w, *_ in result.insts if master == FLOP} == {gap + 1}

    # Every other inner row begins with a span one site wider than a gap, so a few wide flops are placed
    # there. The case holds only while the netlist has more flops than such row ends.
    ends = sum(s >= gap + 1 for _, edge in result.spans(tap).values() for s in edge)
    assert ends < result.masters()[FLOP]
    assert result.detailed == "fail DPL-0036"
    assert result.check.startswith("fail")


# A RUN THAT CANNOT BE READ

def test_a_missing_openroad_fails(tmp_path, monkeypatch):
    with pytest.raises(PlacementError, match="no .* to run"):
        run_placement(tmp_path / "named", FLOP_LEF, openroad=str(tmp_path / "openroad"))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PlacementError, match="no openroad to run"):
        run_placement(tmp_path / "path", FLOP_LEF)


def test_an_openroad_error_fails(tmp_path):
    with pytest.raises(PlacementError, match="ORD-0001"):
        run_placement(tmp_path / "lef", tmp_path / "missing.lef")
    script = tmp_path / "broken.tcl"
    script.write_text("read_lef\n")
    with pytest.raises(PlacementError, match="exited with"):
        run_placement(tmp_path / "script", FLOP_LEF, script=str(script))


def test_a_hung_openroad_fails(tmp_path):
    script = tmp_path / "hang.tcl"
    script.write_text("after 60000\n")
    with pytest.raises(PlacementError, match="did not finish"):
        run_placement(tmp_path / "run", FLOP_LEF, script=str(script), timeout=2)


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
        run_placement(tmp_path / "run", FLOP_LEF, script=str(script))


def test_the_fake_report_reads_as_written(tmp_path):
    (tmp_path / "report").write_text(FAKE_REPORT.format(tap=tap_cell()))
    script = tmp_path / "fake.tcl"
    script.write_text(f"file copy -force {tmp_path / 'report'} $::env(PLACEMENT_REPORT)\n")
    result = run_placement(tmp_path / "run", FLOP_LEF, script=str(script))
    assert result.spans(tap_cell()) == {0: ([4], [0, 0]), 2720: ([], [2, 3])}
