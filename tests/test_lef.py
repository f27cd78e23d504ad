import importlib.util
import os
import re

import klayout.db as db
import pytest

from furl import lef, pcells
from furl.layers import LAYERS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
CELLS = ["furl_clkdel_1", "furl_errcmb4_1"]
MADE = re.search(r"^CELLS\s*:=(.*)$", open(os.path.join(ROOT, "Makefile")).read(), re.M).group(1).split()
DEVICE = re.compile(r"X\S+ (\S+) (\S+) (\S+) \S+ sky130_fd_pr__(?:nfet_01v8|pfet_01v8_hvt)((?: \w+=\S+)+)")
PARAMS = {"ad", "pd", "as", "ps", "w", "l"}


def generator(cell):
    path = os.path.join(ROOT, "cells", cell, f"{cell}.py")
    spec = importlib.util.spec_from_file_location(cell, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def cdl(cell):
    return os.path.join(ROOT, "cells", cell, f"{cell}.cdl")


def built(tmp_path, cell, edit=None):
    """CELL drawn by its generator into tmp_path, after EDIT(RowCell) if given."""
    rc = generator(cell).build()
    if edit:
        edit(rc)
    path = str(tmp_path / f"{cell}.gds")
    rc.write(path)
    return path


def parse_pins(text):
    """{pin: [(x0, y0, x1, y1), ...]} of the LEF text."""
    pins = {}
    for m in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S):
        pins[m.group(1)] = [tuple(map(float, r.groups()))
                            for r in re.finditer(r"RECT (\S+) (\S+) (\S+) (\S+) ;", m.group(2))]
    return pins


@pytest.mark.parametrize("cell", CELLS)
def test_pins_equal_the_layout_labels(tmp_path, cell):
    gds = built(tmp_path, cell)
    out = tmp_path / f"{cell}.lef"
    lef.write_lef(gds, cdl(cell), str(out))
    pins = parse_pins(out.read_text())
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell)
    li_labels = {s.text_string: s.text_pos for s in top.shapes(layout.layer(*LAYERS["li1.label"])).each()}
    ports, _ = lef.read_pininfo(cdl(cell), cell)
    assert set(pins) == set(ports)
    assert set(pins) - {"VPWR", "VGND", "VPB", "VNB"} == set(li_labels)
    for name, pos in li_labels.items():
        x, y = pos.x / 1000, pos.y / 1000
        assert any(x0 <= x <= x1 and y0 <= y <= y1 for x0, y0, x1, y1 in pins[name]), name
    assert pins["VPWR"] == [(0.0, 2.48, pytest.approx(top.bbox().width() / 1000 - 0.38), 2.96)]
    assert list(pins) == ports      # the schematic's order, which LVS compares


def test_antenna_areas_equal_a_hand_calculation(tmp_path):
    a = lef.Abstract(built(tmp_path, "furl_clkdel_1"), "furl_clkdel_1", cdl("furl_clkdel_1"))
    # CLK reaches gates of 0.60 + 1.0 + 1.0 um at L = 0.15 um
    assert a.antenna["CLK"] == ("ANTENNAGATEAREA", pytest.approx((0.60 + 1.0 + 1.0) * 0.15 * 1e6))
    # CLK_DEL: the n drain from the gate to the end of the diffusion (0.265 um by 0.60 um) and the p drain
    # between the two gates (0.28 um by 1.0 um)
    assert a.antenna["CLK_DEL"] == ("ANTENNADIFFAREA", pytest.approx((0.265 * 0.60 + 0.28 * 1.0) * 1e6))
    b = lef.Abstract(built(tmp_path, "furl_errcmb4_1"), "furl_errcmb4_1", cdl("furl_errcmb4_1"))
    for pin in ("E0_L", "E1_L", "E2_L", "E3_L"):
        assert b.antenna[pin] == ("ANTENNAGATEAREA", pytest.approx((0.65 + 0.74) * 0.15 * 1e6))


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no such layout"):
        lef.write_lef(str(tmp_path / "nothing.gds"), cdl("furl_clkdel_1"), str(tmp_path / "x.lef"), "furl_clkdel_1")


def test_a_garbled_layout_fails(tmp_path):
    with pytest.raises(lef.LefError, match="unreadable layout"):
        lef.Abstract(os.path.join(CASES, "garbled_layout.bin"), "furl_clkdel_1", cdl("furl_clkdel_1"))


def test_a_layout_without_the_cell_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no cell"):
        lef.Abstract(built(tmp_path, "furl_clkdel_1"), "furl_nokit_1", cdl("furl_clkdel_1"))


@pytest.mark.parametrize("case, message", [("no_pininfo.cdl", "no \\*.PININFO"),
                                           ("bad_direction.cdl", "no direction"),
                                           ("pininfo_mismatch.cdl", "ports and \\*.PININFO differ")])
def test_a_garbled_schematic_fails(tmp_path, case, message):
    with pytest.raises(lef.LefError, match=message):
        lef.Abstract(built(tmp_path, "furl_clkdel_1"), "furl_clkdel_1", os.path.join(CASES, case))


def test_a_missing_schematic_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no such schematic"):
        lef.Abstract(built(tmp_path, "furl_clkdel_1"), "furl_clkdel_1", str(tmp_path / "none.cdl"))


def test_a_label_on_no_li1_fails(tmp_path):
    gds = built(tmp_path, "furl_clkdel_1", lambda rc: rc.label("li1.label", "CLK_DEL", 1.30, 1.90))
    with pytest.raises(lef.LefError, match="on no li1 shape"):
        lef.Abstract(gds, "furl_clkdel_1", cdl("furl_clkdel_1"))


def test_a_pin_label_that_is_no_port_fails(tmp_path):
    def add(rc):
        rc.box("li1.pin", 0.6, 0.9, 0.77, 1.1)
        rc.label("li1.label", "NOKIT", 0.69, 1.0)
    gds = built(tmp_path, "furl_clkdel_1", add)
    with pytest.raises(lef.LefError, match="no port"):
        lef.Abstract(gds, "furl_clkdel_1", cdl("furl_clkdel_1"))


def test_an_inner_node_label_stays_out_of_the_pins(tmp_path):
    gds = built(tmp_path, "furl_clkdel_1", lambda rc: rc.label("li1.label", "inner", 0.26, 0.5))
    abstract = lef.Abstract(gds, "furl_clkdel_1", cdl("furl_clkdel_1"))
    assert set(abstract.pins) == {"CLK", "CLK_DEL"}
    assert "PIN inner" not in abstract.text()


def drop_labels(rc, layer, text):
    shapes = rc.cell.shapes(rc.layout.layer(*LAYERS[layer]))
    for s in list(shapes.each()):
        if s.is_text() and s.text_string == text:
            shapes.erase(s)


def test_a_port_without_a_label_fails(tmp_path):
    gds = built(tmp_path, "furl_clkdel_1", lambda rc: drop_labels(rc, "li1.label", "CLK"))
    with pytest.raises(lef.LefError, match=r"signal ports \['CLK'\] have no li1 label"):
        lef.Abstract(gds, "furl_clkdel_1", cdl("furl_clkdel_1"))


def test_a_rail_without_its_label_fails(tmp_path):
    gds = built(tmp_path, "furl_clkdel_1", lambda rc: drop_labels(rc, "met1.label", "VPWR"))
    with pytest.raises(lef.LefError, match="met1 labels"):
        lef.Abstract(gds, "furl_clkdel_1", cdl("furl_clkdel_1"))


def test_an_outline_off_the_site_grid_fails(tmp_path):
    def widen(rc):
        shapes = rc.cell.shapes(rc.layout.layer(*LAYERS["prBoundary"]))
        shapes.clear()
        shapes.insert(db.Box(0, 0, 1400, 2720))
    gds = built(tmp_path, "furl_clkdel_1", widen)
    with pytest.raises(lef.LefError, match="whole unithd sites"):
        lef.Abstract(gds, "furl_clkdel_1", cdl("furl_clkdel_1"))


def test_the_command_line_reports_an_error_and_exits_1(tmp_path, capsys):
    assert lef.main(["lef", str(tmp_path / "none.gds"), cdl("furl_clkdel_1"), str(tmp_path / "x.lef")]) == 1
    assert "no such layout" in capsys.readouterr().err
    assert lef.main(["lef"]) == 2


def spice_value(text, power):
    """TEXT in um (POWER 1) or um2 (POWER 2); bare numbers are in those units already, as Magic writes them."""
    m = re.fullmatch(r"(\d+\.?\d*(?:e[-+]?\d+)?)([up]?)", text)
    if not m:
        raise ValueError(f"{text!r} is no number")
    value = float(m.group(1))
    return value * {"u": 1e-6, "p": 1e-12}[m.group(2)] / 1e-6 ** power if m.group(2) else value


def extracted_areas(path, cell, pins):
    """{net: [gate area, source/drain area]} in um2 of the flat netlist that signoff extract writes."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: no extracted netlist; run make")
    text = re.sub(r"\n\+\s*", " ", open(path).read())
    header = re.search(rf"^\.subckt {cell} ([^\n]*)$", text, re.M | re.I)
    end = re.search(r"^\.ends\b", text, re.M | re.I)
    if not header or not end:
        raise ValueError(f"{path}: no .subckt {cell} ... .ends")
    areas = {}
    for line in text[header.end():end.start()].splitlines():
        line = " ".join(line.split())
        if not line or line.startswith("*") or re.fullmatch(r"C\S+ \S+ \S+ [\d.e+-]+", line):
            continue    # comments and wiring capacitors
        m = DEVICE.fullmatch(line)
        params = dict(item.partition("=")[::2] for item in m.group(4).split()) if m else {}
        if set(params) != PARAMS:
            raise ValueError(f"{path}: unparsed line {line!r}")
        drain, gate, source = m.group(1, 2, 3)
        for net in (drain, gate, source):
            areas.setdefault(net, [0.0, 0.0])
        areas[gate][0] += spice_value(params["w"], 1) * spice_value(params["l"], 1)
        areas[drain][1] += spice_value(params["ad"], 2)
        areas[source][1] += spice_value(params["as"], 2)
    missing = [p for p in pins if p not in header.group(1).split() or p not in areas]
    if missing:
        raise ValueError(f"{path}: pins {missing} are on no device")
    return areas


def made(cell):
    """CELL's layout and extracted netlist as make leaves them in build/."""
    gds = os.path.join(ROOT, "build", "gds", f"{cell}.gds")
    spice = os.path.join(ROOT, "build", "extracted", f"{cell}.spice")
    for path in (gds, spice):
        if not os.path.isfile(path):
            pytest.fail(f"{path} is missing; run make")
    if os.path.getmtime(spice) < os.path.getmtime(gds):
        pytest.fail(f"{spice} is older than {gds}; run make")
    return gds, spice


@pytest.mark.parametrize("cell", MADE)
def test_antenna_areas_equal_the_extracted_netlist(cell):
    gds, spice = made(cell)
    abstract = lef.Abstract(gds, cell, cdl(cell))
    areas = extracted_areas(spice, cell, abstract.antenna)
    for pin, (kind, area) in abstract.antenna.items():
        gate, diff = areas[pin]
        assert kind == ("ANTENNAGATEAREA" if abstract.dirs[pin] == "I" else "ANTENNADIFFAREA")
        assert area / 1e6 == pytest.approx(gate if kind == "ANTENNAGATEAREA" else diff, rel=0.01), pin


def test_clk_of_the_razor_flop_counts_every_gate_on_its_net():
    gds = os.path.join(ROOT, "build", "gds", "furl_rzdfxtp_1.gds")
    abstract = lef.Abstract(gds, "furl_rzdfxtp_1", cdl("furl_rzdfxtp_1"))
    # XMN0, XMN5, XMN9, XMP3 and XMP12 at 0.42 um, XMP0 at 0.64 um, all at L = 0.15 um
    assert abstract.antenna["CLK"] == ("ANTENNAGATEAREA", pytest.approx((5 * 0.42 + 0.64) * 0.15 * 1e6))


NETLIST = """* furl_clkdel_1, extracted by Magic
.subckt furl_clkdel_1 CLK VGND VNB VPB VPWR CLK_DEL
X0 VPWR CLK CLK_DEL VPB sky130_fd_pr__pfet_01v8_hvt ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.15
X1 CLK_DEL CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14 pd=1.28 as=0.265 ps=2.53 w=1 l=0.15
X2 CLK_DEL CLK VGND VNB sky130_fd_pr__nfet_01v8 ad=0.159 pd=1.73 as=0.159 ps=1.73 w=0.6 l=0.15
Cw0 CLK CLK_DEL 6.637e-17
.ends furl_clkdel_1
"""


def write_netlist(tmp_path, text):
    path = tmp_path / "furl_clkdel_1.spice"
    path.write_text(text)
    return str(path)


def test_the_netlist_parser_sums_gates_and_drains(tmp_path):
    areas = extracted_areas(write_netlist(tmp_path, NETLIST), "furl_clkdel_1", ["CLK", "CLK_DEL"])
    assert areas["CLK"] == [pytest.approx(0.39), 0.0]
    assert areas["CLK_DEL"] == [0.0, pytest.approx(0.439)]
    suffixed = NETLIST.replace("w=0.6 l=0.15", "w=0.6u\n+ l=0.15u").replace("ad=0.159", "ad=0.159p")
    assert extracted_areas(write_netlist(tmp_path, suffixed), "furl_clkdel_1", ["CLK_DEL"]) == areas


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no extracted netlist"):
        extracted_areas(str(tmp_path / "none.spice"), "furl_clkdel_1", ["CLK"])


@pytest.mark.parametrize("old, new", [("CLK VGND VNB VPB VPWR CLK_DEL", "CLK VGND VNB VPB VPWR"),
                                      ("CLK_DEL", "out")])
def test_a_netlist_without_a_pin_net_fails(tmp_path, old, new):
    with pytest.raises(ValueError, match=r"pins \['CLK_DEL'\] are on no device"):
        extracted_areas(write_netlist(tmp_path, NETLIST.replace(old, new)), "furl_clkdel_1", ["CLK", "CLK_DEL"])


@pytest.mark.parametrize("old, new", [(" l=0.15\nX2", "\nX2"), ("w=0.6", "w=0.6x"), ("nfet_01v8", "nfet_g5v0d10v5"),
                                      ("Cw0 CLK CLK_DEL", "R0 CLK CLK_DEL"), ("6.637e-17", "66 fF"),
                                      (".ends furl_clkdel_1", "")])
def test_a_garbled_netlist_fails(tmp_path, old, new):
    with pytest.raises(ValueError, match="unparsed line|is no number|no .subckt"):
        extracted_areas(write_netlist(tmp_path, NETLIST.replace(old, new)), "furl_clkdel_1", ["CLK", "CLK_DEL"])


def drop_shapes(rc, layer, x0, y0, x1, y1):
    window = db.Box(*(pcells.nm(v) for v in (x0, y0, x1, y1)))
    shapes = rc.cell.shapes(rc.layout.layer(*LAYERS[layer]))
    for s in list(shapes.each()):
        if window.contains(s.bbox().center()):
            shapes.erase(s)


def inner_label_on_clk_del(rc):
    rc.box("li1", 0.775, 2.0, 0.95, 2.17)
    rc.label("li1.label", "inner", 0.9, 2.08)


def mcon_to_vpwr(rc):
    pcells.mcon(rc.cell, 0.69, 2.0)
    rc.box("met1", 0.545, 1.855, 0.835, 2.5)


@pytest.mark.parametrize("edit, message", [
    (lambda rc: rc.box("li1", 0.175, 0.6, 0.345, 1.0), r"CLK is shorted to \['VGND'\]"),
    (lambda rc: rc.box("li1", 0.4, 1.1, 0.65, 1.2), r"CLK is shorted to \['CLK_DEL'\]"),
    (mcon_to_vpwr, r"CLK_DEL is shorted to \['VPWR'\]"),
    (inner_label_on_clk_del, r"CLK_DEL is shorted to \['inner'\]")])
def test_a_pin_shorted_to_another_net_fails(tmp_path, edit, message):
    with pytest.raises(lef.LefError, match=message):
        lef.Abstract(built(tmp_path, "furl_clkdel_1", edit), "furl_clkdel_1", cdl("furl_clkdel_1"))


@pytest.mark.parametrize("window, message", [((0.1, 0.99, 0.45, 1.33), "CLK reaches no gate"),
                                             ((0.6, 0.38, 0.78, 2.31), "CLK_DEL reaches no source or drain")])
def test_a_pin_that_reaches_no_device_fails(tmp_path, window, message):
    gds = built(tmp_path, "furl_clkdel_1", lambda rc: drop_shapes(rc, "licon1", *window))
    with pytest.raises(lef.LefError, match=message):
        lef.Abstract(gds, "furl_clkdel_1", cdl("furl_clkdel_1"))

