import klayout.db as db

from . import rules as R
from .layers import layer_index


class RuleError(ValueError):
    """A PCell was asked for a size that breaks one of the kit's rules."""


EPS = 1e-6


def nm(x):
    """um -> database units (1 nm), refusing coordinates off the 5 nm manufacturing grid (x.1b)."""
    if not R.on_grid(x):
        raise RuleError(f"x.1b: {x:.4f} um is off the {R.GRID} um grid")
    return int(round(x * 1000))


def box(cell, layer, x0, y0, x1, y1):
    """A rectangle on the kit layer LAYER, corners in um."""
    if x1 < x0:
        x0, x1 = x1, x0
    if y1 < y0:
        y0, y1 = y1, y0
    b = db.Box(nm(x0), nm(y0), nm(x1), nm(y1))
    cell.shapes(layer_index(cell.layout(), layer)).insert(b)
    return (x0, y0, x1, y1)


def li_strap(cell, x0, y0, x1, y1):
    """A li1 strap; li.1 sets its least width."""
    if min(abs(x1 - x0), abs(y1 - y0)) < R.LI_W - EPS:
        raise RuleError(f"li.1: li1 strap {abs(x1 - x0):.3f} x {abs(y1 - y0):.3f} um is under {R.LI_W} um")
    return box(cell, "li1", x0, y0, x1, y1)


def poly_strap(cell, x0, y0, x1, y1):
    """A poly strap; poly.1a sets its least width."""
    if min(abs(x1 - x0), abs(y1 - y0)) < R.POLY_W - EPS:
        raise RuleError(f"poly.1a: poly strap {abs(x1 - x0):.3f} x {abs(y1 - y0):.3f} um is under {R.POLY_W} um")
    return box(cell, "poly", x0, y0, x1, y1)


def licon_stack(y_lo, y_hi):
    """Centres of as many licons as fit between y_lo and y_hi at licon.2 spacing, the stack centred."""
    pitch = R.LICON + R.LICON_SPACE
    room = y_hi - y_lo
    if room < R.LICON - EPS:
        raise RuleError(f"licon.1: {room:.3f} um of diffusion holds no {R.LICON} um contact")
    count = int((room - R.LICON + EPS) // pitch) + 1
    first = y_lo + (room - (R.LICON + (count - 1) * pitch)) / 2 + R.LICON / 2
    return [R.snap(first + i * pitch) for i in range(count)]


class FetRow:
    """One diffusion strip with its gates: a fingered FET, a series stack, or both.

    kind      'n' (sky130_fd_pr__nfet_01v8) or 'p' (sky130_fd_pr__pfet_01v8_hvt; the template draws hvtp)
    gates     centre x of each gate, left to right
    y_bot, w  bottom edge and width of the diffusion (the FET width W)
    contacts  {region: net}: region i lies left of gate i, region len(gates) right of the last; a region
              not named is shared diffusion without a contact (a series node)
    window    {region: (lo, hi)}: keep that column's licons inside lo..hi (for li1 clear of a rail)
    end_gap   extra diffusion between the outer gates and the end columns, (left, right)
    """

    def __init__(self, cell, kind, gates, y_bot, w, contacts, l=R.POLY_W, window=None, end_gap=(0.0, 0.0)):
        if kind not in ("n", "p"):
            raise RuleError(f"FET kind {kind!r} is neither 'n' nor 'p'")
        w_min = R.NFET_W_MIN if kind == "n" else R.PFET_W_MIN
        if w < w_min - EPS:
            raise RuleError(f"diff/tap.2: {kind}fet width {w:.3f} um is under {w_min} um")
        if l < R.POLY_W - EPS:
            raise RuleError(f"poly.1a: gate length {l:.3f} um is under {R.POLY_W} um")
        if not gates:
            raise RuleError("a FET row needs at least one gate")
        window = window or {}
        self.cell, self.kind, self.gates, self.l = cell, kind, list(gates), l
        self.y_bot, self.y_top = y_bot, R.snap(y_bot + w)
        contacted_pitch = l + 2 * R.LICON_SPACE_GATE + R.LICON
        for i in range(1, len(gates)):
            pitch = gates[i] - gates[i - 1]
            if i in contacts and pitch < contacted_pitch - EPS:
                raise RuleError(f"licon.11: gates {pitch:.3f} um apart leave no room for a contact "
                                f"({contacted_pitch:.3f} um needed)")
            if pitch < l + R.POLY_SPACE - EPS:
                raise RuleError(f"poly.2: gates {pitch:.3f} um apart are closer than {R.POLY_SPACE} um")
        # columns: centre x of each contacted region
        self.columns = {}
        reach = l / 2 + R.LICON_SPACE_GATE + R.LICON / 2
        for region, net in contacts.items():
            if region == 0:
                x = gates[0] - reach - end_gap[0]
            elif region == len(gates):
                x = gates[-1] + reach + end_gap[1]
            elif 0 < region < len(gates):
                x = (gates[region - 1] + gates[region]) / 2
            else:
                raise RuleError(f"contact region {region} is outside the row of {len(gates)} gates")
            self.columns[region] = R.snap(x)
        left = (self.columns[0] - R.LICON / 2 - R.DIFF_ENC_LICON if 0 in self.columns
                else gates[0] - l / 2 - R.DIFF_EXT_GATE)
        right = (self.columns[len(gates)] + R.LICON / 2 + R.DIFF_ENC_LICON if len(gates) in self.columns
                 else gates[-1] + l / 2 + R.DIFF_EXT_GATE)
        self.x_left, self.x_right = R.snap(left), R.snap(right)
        box(cell, "diff", self.x_left, self.y_bot, self.x_right, self.y_top)
        # gates, with the poly.8 endcap
        self.gate_boxes = []
        for x in gates:
            self.gate_boxes.append(poly_strap(cell, x - l / 2, self.y_bot - R.POLY_EXT_GATE,
                                              x + l / 2, self.y_top + R.POLY_EXT_GATE))
        # contact columns: licon.5c in y (0.06) so that x may keep licon.5a (0.04) at the row's ends
        self.li = {}
        for region, x in self.columns.items():
            lo, hi = self.y_bot + R.DIFF_ENC_LICON_DIR, self.y_top - R.DIFF_ENC_LICON_DIR
            if region in window:
                lo, hi = max(lo, window[region][0]), min(hi, window[region][1])
            ys = licon_stack(lo, hi)
            for y in ys:
                box(cell, "licon1", x - R.LICON / 2, y - R.LICON / 2, x + R.LICON / 2, y + R.LICON / 2)
            self.li[region] = li_strap(cell, x - R.LI_W / 2, ys[0] - R.LICON / 2 - R.LI_ENC_LICON_DIR,
                                       x + R.LI_W / 2, ys[-1] + R.LICON / 2 + R.LI_ENC_LICON_DIR)


def poly_contact(cell, x, y, li_down=0.0, li_up=0.0):
    """A poly contact centred at (x, y): licon, a poly pad with licon.8 and licon.8a (0.08 above and below),
    and a li1 pad with li.5 (0.08 above and below), stretched by li_down/li_up to make a pin.
    The template's npc band must cover it (licon.15). Returns the li1 pad."""
    h = R.LICON / 2
    box(cell, "licon1", x - h, y - h, x + h, y + h)
    poly_strap(cell, x - h - R.POLY_ENC_LICON, y - h - R.POLY_ENC_LICON_DIR,
               x + h + R.POLY_ENC_LICON, y + h + R.POLY_ENC_LICON_DIR)
    pad = li_strap(cell, x - R.LI_W / 2, y - h - R.LI_ENC_LICON_DIR - li_down,
                   x + R.LI_W / 2, y + h + R.LI_ENC_LICON_DIR + li_up)
    area = (pad[2] - pad[0]) * (pad[3] - pad[1])
    if area < R.LI_AREA_MIN - EPS:
        raise RuleError(f"li.6: li1 pad of {area:.4f} um2 is under {R.LI_AREA_MIN} um2")
    return pad


def mcon(cell, x, y):
    """One mcon (ct.1) centred at (x, y); li1 and met1 around it are the caller's."""
    h = R.MCON / 2
    return box(cell, "mcon", x - h, y - h, x + h, y + h)


def rail_stub(cell, column_li, rail_y):
    """Extend a contact column's li1 strap straight to the li1 rail whose centre is at rail_y."""
    x0, y0, x1, y1 = column_li
    half = R.LI_W / 2
    if rail_y > y1:
        return li_strap(cell, x0, y0, x1, rail_y + half)
    return li_strap(cell, x0, rail_y - half, x1, y1)


# DRAWN CELLS
# Primitives for cells drawn from a floorplan: every shape at a position the generator computes from the rules.

NDIFF_BOTTOM = 0.235        # n diffusion from here up, p diffusion down from PDIFF_TOP, as in the kit's hd cells,
PDIFF_TOP = 2.485           # so that poly.8's endcap keeps half of poly.2 from the row's edges


def diffusion(cell, kind, x0, x1, w):
    """A diffusion box from x0 to x1, W wide, against the row's n or p edge. Boxes of one strip that differ in
    width make the steps where a wide device meets a narrow one."""
    w_min = R.NFET_W_MIN if kind == "n" else R.PFET_W_MIN
    if w < w_min - EPS:
        raise RuleError(f"diff/tap.2: {kind} diffusion {w:.3f} um is under {w_min} um")
    if kind == "n":
        return box(cell, "diff", x0, NDIFF_BOTTOM, x1, R.snap(NDIFF_BOTTOM + w))
    if kind == "p":
        return box(cell, "diff", x0, R.snap(PDIFF_TOP - w), x1, PDIFF_TOP)
    raise RuleError(f"diffusion kind {kind!r} is neither 'n' nor 'p'")


def gate(cell, x, y0, y1, l=R.POLY_W):
    """A vertical poly strip of length L centred at x; a split gate is two strips at one x."""
    if l < R.POLY_W - EPS:
        raise RuleError(f"poly.1a: gate length {l:.3f} um is under {R.POLY_W} um")
    return box(cell, "poly", R.snap(x - l / 2), y0, R.snap(x + l / 2), y1)


def licon(cell, x, y):
    """One licon centred at (x, y)."""
    h = R.LICON / 2
    return box(cell, "licon1", R.snap(x - h), R.snap(y - h), R.snap(x + h), R.snap(y + h))


def diff_contact(cell, x, ys):
    """Diffusion contacts at x, one licon centred at each of YS; the li1 over them is the net's own."""
    for y in ys:
        licon(cell, x, y)


def poly_pad(cell, x, y, wide="x", to_x=None):
    """A poly contact at a chosen place: licon at (x, y) and its poly pad, 0.08 beyond it across WIDE ('x' or
    'y', licon.8a) and 0.05 along the other (licon.8), stretched along x to TO_X where it joins a gate beside
    it. The li1 over it is the net's own. Returns the pad."""
    h = R.LICON / 2
    ex, ey = ((R.POLY_ENC_LICON_DIR, R.POLY_ENC_LICON) if wide == "x" else
              (R.POLY_ENC_LICON, R.POLY_ENC_LICON_DIR))
    licon(cell, x, y)
    x0, x1 = R.snap(x - h - ex), R.snap(x + h + ex)
    if to_x is not None:
        x0, x1 = min(x0, to_x), max(x1, to_x)
    return box(cell, "poly", x0, R.snap(y - h - ey), x1, R.snap(y + h + ey))


def li_path(cell, points, w=R.LI_W):
    """A li1 wire W wide through POINTS (x, y), each segment horizontal or vertical, with square ends that
    reach half a width past each end point, so that jogs join."""
    if w < R.LI_W - EPS:
        raise RuleError(f"li.1: li1 wire {w:.3f} um is under {R.LI_W} um")
    if len(points) < 2:
        raise RuleError(f"a li1 wire needs two points at least, not {len(points)}")
    h = w / 2
    boxes = []
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if abs(xa - xb) > EPS and abs(ya - yb) > EPS:
            raise RuleError(f"li1 segment ({xa}, {ya}) to ({xb}, {yb}) is neither horizontal nor vertical")
        boxes.append(box(cell, "li1", R.snap(min(xa, xb) - h), R.snap(min(ya, yb) - h),
                         R.snap(max(xa, xb) + h), R.snap(max(ya, yb) + h)))
    return boxes
