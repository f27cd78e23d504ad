import os
import re
import sys

import klayout.db as db

from . import rules as R
from .layers import LAYERS, read_gds

SUPPLY_USE = {"VPWR": ("INOUT", "POWER"), "VGND": ("INOUT", "GROUND"),
              "VPB": ("INOUT", "POWER"), "VNB": ("INOUT", "GROUND")}
DIRECTION = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


class LefError(ValueError):
    """The layout or the schematic cannot give a true abstract."""


def read_pininfo(cdl_path, cell):
    """{pin: 'I'|'O'|'B'} and the port order from CELL's .SUBCKT and *.PININFO lines."""
    if not os.path.isfile(cdl_path):
        raise LefError(f"{cdl_path}: no such schematic")
    text = open(cdl_path).read()
    m = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise LefError(f"{cdl_path}: no .SUBCKT {cell}")
    ports = m.group(1).split()
    info = re.search(r"^\*\.PININFO\s+([^\n]*)$", text[m.end():], re.M)
    if not info:
        raise LefError(f"{cdl_path}: .SUBCKT {cell} has no *.PININFO line")
    dirs = {}
    for item in info.group(1).split():
        name, _, d = item.partition(":")
        if d not in DIRECTION:
            raise LefError(f"{cdl_path}: pin {item!r} has no direction I, O or B")
        dirs[name] = d
    missing = set(ports) ^ set(dirs)
    if missing:
        raise LefError(f"{cdl_path}: ports and *.PININFO differ in {sorted(missing)}")
    return ports, dirs


def _region(cell, name):
    layout = cell.layout()
    li = layout.find_layer(*LAYERS[name])
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li)).merged()


def _labels(cell, name):
    layout = cell.layout()
    li = layout.find_layer(*LAYERS[name])
    if li is None:
        return []
    return [(s.text_string, s.text_pos) for s in cell.shapes(li).each() if s.is_text()]


def _rects(region):
    """Manhattan polygons as rectangles, bottom to top."""
    out = []
    for poly in region.merged().each():
        for piece in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            b = piece.bbox()
            if piece.num_points() != 4 or db.Polygon(b) != db.Polygon(piece):
                raise LefError(f"non-Manhattan shape {piece} cannot be written as LEF rectangles")
            out.append(b)
    return sorted(out, key=lambda b: (b.bottom, b.left))


def _um(v):
    return f"{v / 1000:.3f}"


def _rect_line(b, indent="        "):
    return f"{indent}RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;"


def _antenna(cell, gds_path, dirs, probes):
    """{pin: (keyword, area)}, the gate or source/drain area on each signal pin's whole net. PROBES are
    (name, layer, point) of the li1 labels and the rails."""
    l2n = db.LayoutToNetlist(cell.name, cell.layout().dbu)
    layers = {name: _region(cell, name) for name in ("poly", "licon1", "li1", "mcon", "met1")}
    diff = _region(cell, "diff")
    # poly splits the diffusion into sources and drains, and a gate is on its poly's net
    layers["sd"] = diff - layers["poly"]
    for name, region in layers.items():
        l2n.register(region, name)
        l2n.connect(region)
    for lower, upper in (("sd", "licon1"), ("poly", "licon1"), ("licon1", "li1"), ("li1", "mcon"),
                         ("mcon", "met1")):
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()

    names, pin_nets = {}, {}
    for name, layer, point in probes:
        net = l2n.probe_net(layers[layer], point)
        names.setdefault(net.cluster_id, set()).add(name)
        if name in dirs and name not in SUPPLY_USE:
            pin_nets.setdefault(name, {})[net.cluster_id] = net

    # a short would add the other net's gates or drains, so it stops the abstract
    antenna = {}
    for pin, nets in pin_nets.items():
        for cluster in nets:
            if names[cluster] != {pin}:
                raise LefError(f"{gds_path}: pin {pin} is shorted to {sorted(names[cluster] - {pin})}")
        if dirs[pin] == "I":
            kind, what = "ANTENNAGATEAREA", "gate"
            area = sum((l2n.shapes_of_net(n, layers["poly"], True) & diff).area() for n in nets.values())
        else:
            kind, what = "ANTENNADIFFAREA", "source or drain"
            area = sum(l2n.shapes_of_net(n, layers["sd"], True).area() for n in nets.values())
        if area == 0:
            raise LefError(f"{gds_path}: pin {pin} reaches no {what}")
        antenna[pin] = (kind, area)
    return antenna


class Abstract:
    """What the LEF says of one cell, taken from its layout."""

    def __init__(self, gds_path, cell_name, cdl_path):
        layout = read_gds(gds_path, LefError)
        cell = layout.cell(cell_name)
        if cell is None:
            raise LefError(f"{gds_path}: no cell {cell_name}")
        if abs(layout.dbu - 0.001) > 1e-9:
            raise LefError(f"{gds_path}: database unit {layout.dbu} um, not 0.001")
        self.name = cell_name
        self.ports, self.dirs = read_pininfo(cdl_path, cell_name)
        boundary = _region(cell, "prBoundary")
        if boundary.count() != 1 or not boundary[0].is_box():
            raise LefError(f"{gds_path}: {cell_name} needs one prBoundary rectangle")
        self.outline = boundary[0].bbox()
        if self.outline.left != 0 or self.outline.bottom != 0:
            raise LefError(f"{gds_path}: prBoundary does not start at the origin")
        site, row = round(R.SITE_W * 1000), round(R.ROW_H * 1000)
        if self.outline.height() != row or self.outline.width() % site:
            raise LefError(f"{gds_path}: outline {_um(self.outline.width())} x {_um(self.outline.height())} um "
                           f"is not whole unithd sites of {R.SITE_W} x {R.ROW_H} um")
        li1, met1 = _region(cell, "li1"), _region(cell, "met1")
        self.pins = {}
        li1_pin = _region(cell, "li1.pin")
        li1_labels = _labels(cell, "li1.label")
        for text, pos in li1_labels:
            if text in SUPPLY_USE:
                raise LefError(f"{gds_path}: supply {text} is labelled on li1; supplies are met1 rails or wells")
            probe = db.Region(db.Box(pos.x - 1, pos.y - 1, pos.x + 1, pos.y + 1))
            shapes = li1.interacting(probe)
            if shapes.is_empty():
                raise LefError(f"{gds_path}: label {text!r} at ({_um(pos.x)}, {_um(pos.y)}) is on no li1 shape")
            if text not in self.dirs and not li1_pin.interacting(probe).is_empty():
                raise LefError(f"{gds_path}: li1 pin label {text!r} is no port of the schematic")
            if text not in self.dirs:
                continue    # an inner node named for probes; its li1 stays under OBS
            self.pins[text] = self.pins.get(text, db.Region()) + shapes
        signals = [p for p in self.ports if p not in SUPPLY_USE]
        missing = [p for p in signals if p not in self.pins]
        if missing:
            raise LefError(f"{gds_path}: signal ports {missing} have no li1 label in {cell_name}")
        rail_names = {t for t, _ in _labels(cell, "met1.label")}
        if {"VPWR", "VGND"} - rail_names:
            raise LefError(f"{gds_path}: {cell_name} lacks met1 labels for {sorted({'VPWR', 'VGND'} - rail_names)}")
        body_names = {t for t, _ in _labels(cell, "nwell.label")} | {t for t, _ in _labels(cell, "pwell.label")}
        if {"VPB", "VNB"} - body_names:
            raise LefError(f"{gds_path}: {cell_name} lacks well labels for {sorted({'VPB', 'VNB'} - body_names)}")
        w = self.outline.width()
        self.rails = {"VGND": db.Box(0, -240, w, 240), "VPWR": db.Box(0, row - 240, w, row + 240)}
        for net, rail in self.rails.items():
            if met1.interacting(db.Region(rail)).is_empty() or not (db.Region(rail) - met1).is_empty():
                raise LefError(f"{gds_path}: {net} rail {rail} is not drawn in met1")
        probes = [(text, "li1", pos) for text, pos in li1_labels]
        probes += [(net, "met1", rail.center()) for net, rail in self.rails.items()]
        self.antenna = _antenna(cell, gds_path, self.dirs, probes)
        nwell = _region(cell, "nwell")
        if nwell.is_empty():
            raise LefError(f"{gds_path}: {cell_name} has no nwell for VPB")
        self.nwell = nwell.bbox()
        self.pwell = db.Box(0, 0, w, self.nwell.bottom)
        pin_li = db.Region()
        for r in self.pins.values():
            pin_li += r
        self.obs_li1 = li1 - pin_li
        self.obs_met1 = met1 - db.Region(self.rails["VGND"]) - db.Region(self.rails["VPWR"])

    def text(self):
        w, h = self.outline.width(), self.outline.height()
        out = [f"MACRO {self.name}",
               "  CLASS CORE ;",
               f"  FOREIGN {self.name} ;",
               "  ORIGIN 0.000 0.000 ;",
               f"  SIZE {_um(w)} BY {_um(h)} ;",
               "  SYMMETRY X Y R90 ;",
               "  SITE unithd ;"]
        for name in self.ports:  # the schematic's port order, which LVS compares
            out.append(f"  PIN {name}")
            if name in SUPPLY_USE:
                direction, use = SUPPLY_USE[name]
                out += [f"    DIRECTION {direction} ;", f"    USE {use} ;"]
                if name in self.rails:
                    out += ["    SHAPE ABUTMENT ;", "    PORT", "      LAYER met1 ;", _rect_line(self.rails[name])]
                elif name == "VPB":
                    out += ["    PORT", "      LAYER nwell ;", _rect_line(self.nwell)]
                else:
                    out += ["    PORT", "      LAYER pwell ;", _rect_line(self.pwell)]
            else:
                out += [f"    DIRECTION {DIRECTION[self.dirs[name]]} ;", "    USE SIGNAL ;"]
                kind, area = self.antenna[name]
                out.append(f"    {kind} {area / 1e6:.6f} ;")
                out += ["    PORT", "      LAYER li1 ;"] + [_rect_line(b) for b in _rects(self.pins[name])]
            out += ["    END", f"  END {name}"]
        out.append("  OBS")
        for layer, region in (("li1", self.obs_li1), ("met1", self.obs_met1)):
            if not region.is_empty():
                out.append(f"      LAYER {layer} ;")
                out += [_rect_line(b) for b in _rects(region)]
        out += ["  END", f"END {self.name}"]
        return "\n".join(out) + "\n"


def write_lef(gds_path, cdl_path, out_path, cell_name=None):
    """Write OUT_PATH, the abstract of CELL_NAME (default: the layout's file name)."""
    cell_name = cell_name or os.path.splitext(os.path.basename(gds_path))[0]
    abstract = Abstract(gds_path, cell_name, cdl_path)
    header = ("# Generated by furl/lef.py from the layout (build/gds) and the schematic (cells/); "
              "do not edit.\n"
              "VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\n  DIVIDERCHAR \"/\" ;\n  BUSBITCHARS \"[]\" ;\n")
    os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
    with open(out_path, "w") as f:
        f.write(header + abstract.text() + "END LIBRARY\n")
    return abstract


def main(argv):
    if len(argv) != 4:
        sys.stderr.write("usage: python3 -m furl.lef LAYOUT.gds CELL.cdl OUT.lef\n")
        return 2
    try:
        write_lef(argv[1], argv[2], argv[3])
    except LefError as e:
        sys.stderr.write(f"furl.lef: {e}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
