import os
import re
import sys

import klayout.db as db

from .layers import LAYERS, read_gds

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_PREFIX = "sky130_fd_sc_hd__"
# the kit's flip-flops and latch that Furl's cells are set beside
KIT_FLOPS = ("dfxtp_1", "dfrtp_1", "sdfxtp_1", "dfbbp_1", "edfxtp_1", "sdfbbp_1", "dlxtp_1")
SITE = 0.46             # unithd
RAIL_BAND = 0.24        # VPWR and VGND rails, either side of the outline's top and bottom edges
RUN = 0.25              # least run to either side of a crossing
CROSSING_LAYERS = ("li1", "poly", "met1")
RAIL_LAYERS = ("li1", "met1")
COLUMNS = ("cell", "width_um", "sites", "gates", "um_per_gate", "positions", "um_per_position", "met1_tracks",
           "tracks_x_um", "crossings", "crossings_x_um", "li1", "poly", "met1")
USAGE = "usage: python -m furl.density kit | furl | GDS CELL [LEF]"


class MeasureError(ValueError):
    """A layout or an abstract that cannot give a true figure."""


def kit_file(*parts):
    """A file of the kit's sky130_fd_sc_hd under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set")
    return os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", *parts)


def read(path):
    """The layout in the GDS at PATH."""
    return read_gds(path, MeasureError)


def cell_of(layout, path, name):
    """Cell NAME of LAYOUT, read from PATH."""
    top = layout.cell(name)
    if top is None:
        raise MeasureError(f"{path}: no cell {name}")
    return top


def region(top, name):
    """Layer NAME of TOP and everything under it, merged."""
    index = top.layout().find_layer(*LAYERS[name])
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()


def lef_size(path, name):
    """(width, height) in um of macro NAME in the LEF at PATH, from its SIZE line."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such LEF")
    body = re.search(rf"^MACRO {re.escape(name)}\n(.*?)^END {re.escape(name)}$", open(path).read(), re.M | re.S)
    size = body and re.search(r"^\s*SIZE (\S+) BY (\S+) ;", body.group(1), re.M)
    if not size:
        raise MeasureError(f"{path}: no SIZE for macro {name}")

    # the outline is taken from the GDS origin, so a shifted macro would misplace the rails
    origin = re.search(r"^\s*ORIGIN (\S+) (\S+) ;", body.group(1), re.M)
    if origin and (float(origin.group(1)), float(origin.group(2))) != (0.0, 0.0):
        raise MeasureError(f"{path}: macro {name} has ORIGIN {origin.group(1)} {origin.group(2)}, not 0 0")
    return float(size.group(1)), float(size.group(2))


def outline(top, lef=None):
    """TOP's outline in dbu: its prBoundary or, where it has none, the SIZE of its macro in the LEF at LEF."""
    box = region(top, "prBoundary").bbox()
    if not box.empty():
        return box
    if lef is None:
        raise MeasureError(f"{top.name} has no prBoundary and no LEF was given")
    width, height = lef_size(lef, top.name)
    dbu = top.layout().dbu
    return db.Box(0, 0, round(width / dbu), round(height / dbu))


def gates(top):
    """(gates, gate positions) of TOP. A gate is poly over diffusion, one a FET finger. Gates whose x ranges
    overlap or touch, such as an n and a p gate on one poly or on poly that jogs by no more than its length, are
    one position."""
    ranges = sorted((g.bbox().left, g.bbox().right) for g in (region(top, "poly") & region(top, "diff")).each())
    if not ranges:
        raise MeasureError(f"{top.name} has no gate")
    positions, end = 0, None
    for left, right in ranges:
        if end is None or left > end:
            positions += 1
            end = right
        else:
            end = max(end, right)
    return len(ranges), positions


def signal_shapes(top, name, box):
    """Layer NAME of TOP, merged, less the rail bands: y within RAIL_BAND of the bottom and top edges of BOX."""
    shapes = region(top, name)
    band = round(RAIL_BAND / top.layout().dbu)
    span = shapes.bbox() + box
    rails = db.Region()
    for y in (box.bottom, box.top):
        rails.insert(db.Box(span.left, y - band, span.right, y + band))
    return (shapes - rails).merged()


def runs(polygon):
    """The horizontal runs (left, right) of a rectilinear POLYGON in dbu, one for each piece of it between two
    heights of its corners."""
    if not polygon.is_rectilinear():
        raise MeasureError(f"a polygon at {polygon.bbox()} is not rectilinear")
    sides = [(e.p1.x, min(e.p1.y, e.p2.y), max(e.p1.y, e.p2.y)) for e in polygon.each_edge() if e.p1.x == e.p2.x]
    heights = sorted({y for _, low, high in sides for y in (low, high)})
    found = []
    for low, high in zip(heights, heights[1:]):
        xs = sorted(x for x, bottom, top in sides if bottom <= low and high <= top)
        found += zip(xs[0::2], xs[1::2])
    return found


def busiest(spans):
    """(count, x, owners) at the x covered by the most owners, the leftmost of equals. SPANS is a list of
    (owner, closed x intervals); an owner counts once at an x that several of its intervals cover. The count is
    0 and x None when no owner has an interval."""
    best = (0, None, [])
    for x in sorted({left for _, intervals in spans for left, _ in intervals}):
        owners = [owner for owner, intervals in spans if any(left <= x <= right for left, right in intervals)]
        if len(owners) > best[0]:
            best = (len(owners), x, owners)
    return best


def tracks(top, box):
    """(count, x): the most met1 shapes that one x crosses, and the leftmost such x in dbu. A shape is a merged
    met1 polygon less the rail bands (signal_shapes), and it covers every x from its left edge to its right."""
    count, x, _ = busiest([("met1", [(p.bbox().left, p.bbox().right)]) for p in signal_shapes(top, "met1", box)])
    return count, x


def crossings(top, box):
    """(count, x, {layer: count}): the crossings at the busiest x, the leftmost such x in dbu, and their split.

    A crossing at x is a merged li1, poly or met1 polygon (li1 and met1 less the rail bands, as signal_shapes)
    that holds the horizontal segment from x - RUN to x + RUN, ends included, at some y: the polygon runs at
    least RUN to either side of x. Each polygon counts once at x however many of its runs pass it. A run from a
    to b at one y passes every x from a + RUN to b - RUN, so a run shorter than 2 RUN passes none."""
    reach = round(RUN / top.layout().dbu)
    spans = []
    for name in CROSSING_LAYERS:
        shapes = signal_shapes(top, name, box) if name in RAIL_LAYERS else region(top, name)
        for polygon in shapes.each():
            spans.append((name, [(a + reach, b - reach) for a, b in runs(polygon) if b - a >= 2 * reach]))
    count, x, owners = busiest(spans)
    return count, x, {name: owners.count(name) for name in CROSSING_LAYERS}


def measure_cell(top, lef=None):
    """One row of the table for cell TOP, whose width is from its prBoundary or else from the LEF at LEF."""
    dbu = top.layout().dbu
    box = outline(top, lef)
    count, positions = gates(top)
    width = round(box.width() * dbu, 3)

    def um(x):
        return None if x is None else round((x - box.left) * dbu, 3)

    track_count, track_x = tracks(top, box)
    crossing_count, crossing_x, split = crossings(top, box)
    return {"cell": top.name, "width_um": width, "sites": round(width / SITE, 2), "gates": count,
            "um_per_gate": round(width / count, 3), "positions": positions,
            "um_per_position": round(width / positions, 3), "met1_tracks": track_count, "tracks_x_um": um(track_x),
            "crossings": crossing_count, "crossings_x_um": um(crossing_x), **split}


def measure(path, name, lef=None):
    """The row of cell NAME in the GDS at PATH."""
    layout = read(path)
    return measure_cell(cell_of(layout, path, name), lef)


def kit_rows(names=KIT_FLOPS):
    """The rows of the kit's cells NAMES (without the library prefix), their widths from the kit's LEF."""
    gds, lef = kit_file("gds", "sky130_fd_sc_hd.gds"), kit_file("lef", "sky130_fd_sc_hd.lef")
    layout = read(gds)
    return [measure_cell(cell_of(layout, gds, KIT_PREFIX + name), lef) for name in names]


def makefile_cells(path=os.path.join(ROOT, "Makefile")):
    """The cells of the Makefile's CELLS."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such Makefile")
    text = open(path).read().replace("\\\n", " ")
    line = re.search(r"^CELLS\s*:?=(.*)$", text, re.M)
    if not line or not line.group(1).split():
        raise MeasureError(f"{path}: no CELLS")
    return line.group(1).split()


def furl_rows():
    """The rows of the Makefile's cells that have a GDS under build/gds, and the kit's dfxtp_1."""
    rows = []
    for name in makefile_cells():
        path = os.path.join(ROOT, "build", "gds", f"{name}.gds")
        if os.path.isfile(path):
            rows.append(measure(path, name))
        else:
            print(f"{name}: {path} is not built, no row", file=sys.stderr)
    return rows + kit_rows(("dfxtp_1",))


def table(rows):
    """ROWS as a plain table, aligned, under a header."""
    def show(value):
        if value is None:
            return "-"
        return f"{value:g}" if isinstance(value, float) else str(value)

    lines = [COLUMNS] + [tuple(show(row[key]) for key in COLUMNS) for row in rows]
    widths = [max(len(line[i]) for line in lines) for i in range(len(COLUMNS))]
    return "\n".join("  ".join(value.ljust(w) if i == 0 else value.rjust(w)
                               for i, (value, w) in enumerate(zip(line, widths))) for line in lines)


def main(argv):
    if argv == ["kit"]:
        rows = kit_rows()
    elif argv == ["furl"]:
        rows = furl_rows()
    elif len(argv) in (2, 3):
        rows = [measure(*argv)]
    else:
        raise SystemExit(USAGE)
    print(table(rows))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as e:
        sys.exit(f"density: {e}")
