import os

import pytest

from furl import routed
from furl.routed import Access, Routed, RoutedError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CLKDEL_LEF = os.path.join(ROOT, "lef", "furl_clkdel_1.lef")

REPORT = """dbu 1000
cell furl_clkdel_1 inv_a R0 1000 2000 2380 4720
cell furl_clkdel_1 inv_b MX 5000 2000 6380 4720
strap CLK over
clock CLK met1 met3
detailed_route pass {count}
end
"""
VIOLATION = """  violation type: Short
    srcs: net:a net:b 
    bbox = ( {x0}, {y0} ) - ( {x1}, {y1} ) on Layer met1
"""


def write_run(folder, report=REPORT.format(count=0), violations=""):
    folder.mkdir(exist_ok=True)
    (folder / "routed.rpt").write_text(report)
    (folder / "drc.rpt").write_text(violations)
    return Routed(str(folder))


# ROUTED RUNS

def test_a_clean_run_has_no_fault(tmp_path):
    run = write_run(tmp_path)
    assert run.faults("furl_clkdel_1") == []
    assert run.straps == {"CLK": "over"} and run.clocks == {"CLK": ["met1", "met3"]}


def test_a_violation_away_from_the_cells_is_found(tmp_path):
    far = VIOLATION.format(x0=3.0, y0=3.0, x1=3.1, y1=3.1)
    near = VIOLATION.format(x0=2.0, y0=3.0, x1=2.1, y1=3.1)
    assert write_run(tmp_path / "far", REPORT.format(count=1), far).elsewhere() == [
        "Short on met1 at (3.000, 3.000) um"]
    assert write_run(tmp_path / "near", REPORT.format(count=1), near).elsewhere() == []


@pytest.mark.parametrize("x0, faulted", [(2.38, True), (2.381, False), (4.0, False), (4.999, False), (5.0, True)],
                         ids=["touching", "just past", "between", "just before", "touching the second"])
def test_a_violation_counts_where_it_meets_an_instance(tmp_path, x0, faulted):
    text = VIOLATION.format(x0=x0, y0=3.0, x1=x0, y1=3.1)
    run = write_run(tmp_path, REPORT.format(count=1), text)
    assert bool(run.faults("furl_clkdel_1")) == faulted


def test_a_stopped_pin_and_a_stopped_router_are_faults(tmp_path):
    report = REPORT.format(count=0).replace("strap", "stopped furl_clkdel_1 inv_a CLK DRT-0073\nstrap")
    assert write_run(tmp_path / "stopped", report).faults("furl_clkdel_1") == [
        "DRT-0073 no access point for CLK (inv_a)"]
    failed = REPORT.replace("pass {count}", "fail DRT-0218")
    assert write_run(tmp_path / "failed", failed).faults("furl_clkdel_1") == ["detailed_route fail DRT-0218"]


def test_a_stopped_kit_cell_fails_the_run(tmp_path):
    report = REPORT.format(count=0).replace("strap", "stopped sky130_fd_sc_hd__inv_1 load A DRT-0073\nstrap")
    with pytest.raises(RoutedError, match="load/A of sky130_fd_sc_hd__inv_1"):
        write_run(tmp_path, report)


def test_a_run_without_the_cell_cannot_judge_it(tmp_path):
    with pytest.raises(RoutedError, match="holds no furl_errcmb4_1"):
        write_run(tmp_path).faults("furl_errcmb4_1")


@pytest.mark.parametrize("report, violations, message", [
    (REPORT.format(count=1), "", "counts 1 violations and its file 0"),
    (REPORT.format(count=0), VIOLATION.format(x0=1, y0=1, x1=2, y1=2), "counts 0 violations and its file 1"),
    (REPORT.format(count=1), VIOLATION.format(x0=1, y0=1, x1=2, y1=2).replace("bbox", "box"), "not understood"),
    (REPORT.format(count=1), VIOLATION.format(x0="1e+06", y0=1, x1=2, y1=2), "not understood"),
    (REPORT.format(count=0), "garbage\n", "not understood"),
    (REPORT.format(count=0).replace("end\n", ""), "", "end line"),
    (REPORT.format(count=0).replace("R0", "N"), "", "line 2 not understood"),
    (REPORT.format(count=0).replace("clock CLK met1 met3", "clock CLK met1 poly"), "", "not understood"),
    (REPORT.format(count=0).replace("dbu 1000\n", ""), "", "0 dbu lines"),
    (REPORT.format(count=0).replace("detailed_route pass 0\n", ""), "", "0 detailed_route lines"),
    ("", "", "end line"),
], ids=["count over file", "file over count", "garbled violation", "exponent", "garbage", "truncated",
        "orientation", "layer", "no dbu", "no verdict", "empty"])
def test_a_garbled_run_fails(tmp_path, report, violations, message):
    with pytest.raises(RoutedError, match=message):
        write_run(tmp_path, report, violations)


def test_a_missing_report_or_violation_file_fails(tmp_path):
    with pytest.raises(RoutedError, match="no report"):
        Routed(str(tmp_path))
    (tmp_path / "routed.rpt").write_text(REPORT.format(count=0))
    with pytest.raises(RoutedError, match="no violation report"):
        Routed(str(tmp_path))


def test_violations_read_at_the_reports_dbu(tmp_path):
    (tmp_path / "drc.rpt").write_text(VIOLATION.format(x0=1.5, y0=2, x1=2.25, y1=3))
    assert routed.read_violations(str(tmp_path / "drc.rpt"), 2000) == [("Short", "met1", (3000, 4000, 4500, 6000))]


# ACCESS POINTS

ACCESS = """dbu 1000
pin furl_clkdel_1 CLK
pin furl_clkdel_1 CLK_DEL
{points}end
"""


def access(tmp_path, name, points):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "access.rpt").write_text(ACCESS.format(points="".join(
        f"access furl_clkdel_1 {pin} {x} {y} li1\n" for pin, x, y in points)))
    return Access(str(folder))


APART = [("CLK", 100, 500), ("CLK", 560, 500), ("CLK_DEL", 0, 0), ("CLK_DEL", 460, 850)]


@pytest.mark.parametrize("points, faults", [
    (APART, []),
    (APART[1:], ["CLK R0: 1 points, 0.000 um apart"]),
    ([("CLK", 100, 500), ("CLK", 559, 900)] + APART[2:], ["CLK R0: 2 points, 0.459 um apart"]),
    (APART[:2], ["CLK_DEL R0: 0 points, 0.000 um apart"]),
], ids=["two apart", "one point", "just short in x", "none"])
def test_two_points_apart_in_x(tmp_path, points, faults):
    table = routed.access_table({("R0", "0"): access(tmp_path, "run", points)}, "furl_clkdel_1")
    assert routed.access_faults(table) == faults


@pytest.mark.parametrize("order", [0, 1], ids=["worse first", "worse second"])
def test_the_least_over_offsets_counts(tmp_path, order):
    runs = [access(tmp_path, "apart", APART), access(tmp_path, "close", [("CLK", 100, 0), ("CLK", 200, 0),
                                                                        ("CLK", 300, 0)] + APART[2:])]
    if order:
        runs.reverse()
    table = routed.access_table({("R0", "0"): runs[0], ("R0", "1"): runs[1]}, "furl_clkdel_1")
    assert table == {"R0": {"CLK": (2, 0.2), "CLK_DEL": (2, 0.46)}}
    assert routed.offset_variants({("R0", "0"): runs[0], ("R0", "1"): runs[1]}, "furl_clkdel_1") == {"R0": 2}


@pytest.mark.parametrize("text, message", [
    (ACCESS.format(points="access furl_clkdel_1 D 0 0 li1\n"), "does not list"),
    (ACCESS.format(points="stopped furl_clkdel_1 x CLK DRT-0073\naccess furl_clkdel_1 CLK 0 0 li1\n"),
     "still has access points"),
    (ACCESS.format(points="access furl_clkdel_1 CLK 0 0 poly\n"), "not understood"),
    ("dbu 1000\nend\n", "lists no pin"),
    (ACCESS.format(points="").replace("dbu 1000\n", ""), "0 dbu lines"),
    (ACCESS.format(points="").replace("end\n", ""), "end line"),
], ids=["unlisted pin", "stopped with points", "layer", "no pin", "no dbu", "truncated"])
def test_a_garbled_access_report_fails(tmp_path, text, message):
    (tmp_path / "access.rpt").write_text(text)
    with pytest.raises(RoutedError, match=message):
        Access(str(tmp_path))


# THE PLATFORM AND THE TOOLS

CONFIG = """export PLACE_SITE = unithd
export PLACE_DENSITY ?= 0.60
export TAP_CELL_NAME = sky130_fd_sc_hd__tapvpwrvgnd_1
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5
export DONT_USE_CELLS += \\
    sky130_fd_sc_hd__probe_p_8 \\
    sky130_fd_sc_hd__lpflow_bleeder_1
export TIEHI_CELL_AND_PORT = sky130_fd_sc_hd__conb_1 HI
export TIELO_CELL_AND_PORT = sky130_fd_sc_hd__conb_1 LO
"""


def platform(tmp_path, text):
    folder = tmp_path / "platforms" / "sky130hd"
    folder.mkdir(parents=True)
    (folder / "config.mk").write_text(text)
    return str(tmp_path)


def test_the_platform_settings_read(tmp_path):
    settings = routed.platform_settings(platform(tmp_path, CONFIG))
    assert settings["DONT_USE_CELLS"] == "sky130_fd_sc_hd__probe_p_8 sky130_fd_sc_hd__lpflow_bleeder_1"
    assert settings["PDN_TCL"] == str(tmp_path / "platforms" / "sky130hd" / "pdn.tcl")
    assert settings["PLACE_DENSITY"] == "0.60"


def test_the_installed_platform_reads():
    settings = routed.platform_settings()
    assert settings["MIN_CLK_ROUTING_LAYER"] == "met3" and os.path.isfile(settings["KIT_LIB"])


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("export PLACE_DENSITY ?= 0.60\n", ""), "sets no PLACE_DENSITY"),
    (lambda t: t + "export PLACE_SITE = unithd\n", "sets PLACE_SITE twice"),
    (lambda t: t.replace("$(PLATFORM_DIR)/pdn.tcl", "$(FLOW_DIR)/pdn.tcl"), "not resolved"),
    (lambda t: t.replace("met3\n", "\n"), "sets no IO_PLACER_H"),
], ids=["missing", "twice", "unresolved", "empty"])
def test_a_garbled_platform_fails(tmp_path, edit, message):
    with pytest.raises(RoutedError, match=message):
        routed.platform_settings(platform(tmp_path, edit(CONFIG)))


def test_a_missing_platform_fails(tmp_path, monkeypatch):
    with pytest.raises(RoutedError, match="no platform config"):
        routed.platform_settings(str(tmp_path))
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(RoutedError, match="FLOW_HOME is not set"):
        routed.platform_settings()


def test_a_missing_tool_fails(tmp_path):
    with pytest.raises(RoutedError, match="no nokit-openroad to run"):
        routed.openroad("none.tcl", str(tmp_path), {}, binary="nokit-openroad")


@pytest.mark.parametrize("script, timeout, message", [
    ("read_lef\n", 300, "exited with 1"),
    ("exec kill -SEGV [pid]\n", 300, "exited with -11"),
    ("after 60000\n", 2, "did not finish in 2 s"),
], ids=["error", "crash", "hang"])
def test_a_failing_openroad_fails(tmp_path, script, timeout, message):
    (tmp_path / "run.tcl").write_text(script)
    with pytest.raises(RoutedError, match=message):
        routed.openroad(str(tmp_path / "run.tcl"), str(tmp_path), {}, timeout=timeout)


def test_an_unreadable_abstract_fails(tmp_path):
    garbled = tmp_path / "furl_clkdel_1.lef"
    with open(CLKDEL_LEF) as f:
        garbled.write_text(f.read().replace("SIZE 1.380 BY 2.720 ;", "SIZE 1.380 BY ;"))
    with pytest.raises(RoutedError, match="exited with"):
        routed.route_fixed(str(tmp_path / "run"), "furl_clkdel_1", [str(garbled)], routed.platform_settings())
    with pytest.raises(RoutedError, match="exited with"):
        routed.route_fixed(str(tmp_path / "none"), "furl_clkdel_1", [str(tmp_path / "missing.lef")],
                           routed.platform_settings())
