import os

import klayout.db as db

from . import pcells
from . import rules as R
from .layers import layer_index

# heights in the row (um), bottom edge at 0
RAIL_MET1_HALF = 0.24       # VPWR and VGND: 0.48 um met1 rails centred on the row edges
RAIL_LI_HALF = 0.085        # li1 under them, 0.17 um
NWELL_Y = 1.305             # nwell from here to 2.91; 0.19 um beyond each side, so rows merge
NWELL_TOP = 2.91
NWELL_OVERHANG = 0.19
NSDM_Y = (-0.19, 1.015)
PSDM_Y = (1.355, 2.91)
HVTP_Y = (1.25, R.ROW_H)
NDIFF_Y = (0.235, 0.885)    # n diffusion stays in this band (diff/tap.9 to the nwell, nsd.5a)
PDIFF_Y = (1.485, 2.485)    # p diffusion stays in this band (diff/tap.8, psd.5a)
PC_Y = 1.16                 # poly contacts' centre: licon.14 above NDIFF_Y, licon.9 below PDIFF_Y
NPC_Y = (PC_Y - R.LICON / 2 - R.NPC_ENC_PLICON, PC_Y + R.LICON / 2 + R.NPC_ENC_PLICON)
SIGNAL_LI_Y = (RAIL_LI_HALF + R.LI_SPACE, R.ROW_H - RAIL_LI_HALF - R.LI_SPACE)  # li.3 to the li1 rails
SIDE_KEEPOUT = R.DIFF_SPACE / 2  # diffusion keeps half of diff/tap.3 from each side
NPC_REACH = 0.2             # a bridge between npc pieces reaches this far into each: its neck, the diagonal
                            # between the inner corners, is then over npc.1
P_BAND_Y = 1.94             # a drawn cell's psdm runs the full width from here: psd.5a under a 0.42 um p FET

# two rows of poly contacts, for cells whose n FETs are at most 0.42 um and p FETs at most 0.64 um wide: the low
# row keeps licon.14 above the n diffusion, the high row licon.9 below a psdm band that starts higher
PAD_ROWS = (0.93, 1.525)
PSDM_TWO_ROWS = 1.72
NPC_TWO_ROWS = (PAD_ROWS[0] - R.LICON / 2 - R.NPC_ENC_PLICON, PAD_ROWS[1] + R.LICON / 2 + R.NPC_ENC_PLICON)


# licon windows for signal columns, so that their li1 (li.5: 0.08 beyond the licon) keeps li.3 to the rails
N_SIGNAL_WINDOW = (SIGNAL_LI_Y[0] + R.LI_ENC_LICON_DIR, NDIFF_Y[1])
P_SIGNAL_WINDOW = (PDIFF_Y[0], SIGNAL_LI_Y[1] - R.LI_ENC_LICON_DIR)
# licon windows for columns beside a poly contact's li1 pad at PC_Y (li.5 above and below it), for li.3
PC_LI_Y = (PC_Y - R.LICON / 2 - R.LI_ENC_LICON_DIR, PC_Y + R.LICON / 2 + R.LI_ENC_LICON_DIR)
N_CLEAR_PC_HI = PC_LI_Y[0] - R.LI_SPACE - R.LI_ENC_LICON_DIR
P_CLEAR_PC_LO = PC_LI_Y[1] + R.LI_SPACE + R.LI_ENC_LICON_DIR


class RowCell:
    """A cell SITES unithd sites wide, with rails, wells, implants, hvtp, npc band, areaid.standardc,
    prBoundary and the supply labels drawn; the generator adds devices, straps and pin labels."""

    def __init__(self, name, sites, pad_rows=1, drawn=False):
        if int(sites) != sites or sites < 1:
            raise pcells.RuleError(f"a row cell is a whole number of unithd sites, not {sites}")
        if pad_rows not in (1, 2):
            raise pcells.RuleError(f"a row cell has one or two rows of poly contacts, not {pad_rows}")
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.name = name
        self.sites = int(sites)
        self.width = R.snap(self.sites * R.SITE_W)
        self.pad_rows = pad_rows
        self.drawn = drawn
        self._frame()

    def box(self, layer, x0, y0, x1, y1):
        return pcells.box(self.cell, layer, x0, y0, x1, y1)

    def _frame(self):
        w, h = self.width, R.ROW_H
        self.box("prBoundary", 0, 0, w, h)
        self.box("areaid.standardc", 0, 0, w, h)
        self.box("nwell", -NWELL_OVERHANG, NWELL_Y, w + NWELL_OVERHANG, NWELL_TOP)
        self.box("nsdm", 0, NSDM_Y[0], w, NSDM_Y[1])
        self.box("hvtp", 0, HVTP_Y[0], w, HVTP_Y[1])
        if not self.drawn:
            self.box("psdm", 0, PSDM_Y[0] if self.pad_rows == 1 else PSDM_TWO_ROWS, w, PSDM_Y[1])
            # npc full width, as most hd cells draw it, so that it merges with a neighbour's (npc.2)
            self.box("npc", 0, *((NPC_Y[0], w, NPC_Y[1]) if self.pad_rows == 1 else
                                  (NPC_TWO_ROWS[0], w, NPC_TWO_ROWS[1])))
        for y, net in ((0.0, "VGND"), (h, "VPWR")):
            self.box("li1", 0, y - RAIL_LI_HALF, w, y + RAIL_LI_HALF)
            self.box("met1", 0, y - RAIL_MET1_HALF, w, y + RAIL_MET1_HALF)
            self.box("met1.pin", 0, y - RAIL_MET1_HALF, w, y + RAIL_MET1_HALF)
            for k in range(self.sites):
                pcells.mcon(self.cell, R.snap((k + 0.5) * R.SITE_W), y)
            self.label("met1.label", net, R.SITE_W / 2, y)
        # body terminals: VPB on the nwell, VNB on the substrate, at the first site
        x = R.SITE_W / 2
        self.box("nwell.pin", x - 0.085, h - 0.085, x + 0.085, h + 0.085)
        self.label("nwell.label", "VPB", x, h)
        self.box("pwell.pin", x - 0.085, -0.085, x + 0.085, 0.085)
        self.label("pwell.label", "VNB", x, 0)

    def label(self, layer, text, x, y):
        t = db.Text(text, db.Trans(pcells.nm(R.snap(x)), pcells.nm(R.snap(y))))
        self.cell.shapes(layer_index(self.layout, layer)).insert(t)

    def pin(self, net, li_box):
        """Label a signal pin on li1: li1.pin over LI_BOX and the name at its centre."""
        x0, y0, x1, y1 = li_box
        self.box("li1.pin", x0, y0, x1, y1)
        self.label("li1.label", net, (x0 + x1) / 2, (y0 + y1) / 2)

    def node_label(self, net, li_box):
        """Name an inner net on li1 with no pin, so that the extracted netlist keeps the name for probes."""
        x0, y0, x1, y1 = li_box
        self.label("li1.label", net, (x0 + x1) / 2, (y0 + y1) / 2)

    def drawn_implants(self):
        """psdm and npc of a drawn cell, from its shapes: psdm over the p diffusion by psd.5a and along the top
        of the row, npc around each poly contact by licon.15, each with gaps under its spacing rule filled.
        A piece that comes within a spacing of a side runs to the side, to merge with a neighbour's."""
        if not self.drawn:
            raise pcells.RuleError("implants are drawn only for a cell made with drawn=True")
        ly, c = self.layout, self.cell

        def region(name):
            return db.Region(c.begin_shapes_rec(layer_index(ly, name))).merged()

        def um(x):
            return pcells.nm(R.snap(x))

        pdiff = region("diff") & db.Region(db.Box(0, um(NWELL_Y), um(self.width), um(R.ROW_H)))
        band = db.Region(db.Box(0, um(P_BAND_Y), um(self.width), um(PSDM_Y[1])))
        psdm = _closed(pdiff.sized(um(R.IMPLANT_ENC_DIFF)) + band, um(R.IMPLANT_W))
        poly_licons = region("licon1") & region("poly")
        npc = _bridged(poly_licons.sized(um(R.NPC_ENC_PLICON)), um(R.NPC_SPACE), um(NPC_REACH))
        for name, shapes in (("psdm", psdm), ("npc", npc)):
            reach = um(R.IMPLANT_W if name == "psdm" else R.NPC_SPACE)
            shapes = _to_sides(shapes, um(self.width), reach)
            c.shapes(layer_index(ly, name)).insert(shapes)

    def check_inside(self):
        """Diffusion, poly and li1 of the cell's own devices stay inside the outline, diffusion by half of
        diff/tap.3 so that any neighbour's diffusion keeps its spacing."""
        region = db.Region(self.cell.begin_shapes_rec(layer_index(self.layout, "diff")))
        bb = region.bbox()
        if not region.is_empty():
            lo, hi = bb.left / 1000, bb.right / 1000
            if lo < SIDE_KEEPOUT - pcells.EPS or hi > self.width - SIDE_KEEPOUT + pcells.EPS:
                raise pcells.RuleError(f"diff/tap.3: diffusion at {lo:.3f}..{hi:.3f} um comes within "
                                       f"{SIDE_KEEPOUT} um of a side of the {self.width} um cell")
        poly = db.Region(self.cell.begin_shapes_rec(layer_index(self.layout, "poly"))).bbox()
        keep = pcells.nm(R.snap(R.POLY_SPACE / 2))
        if not poly.empty() and (poly.left < keep or poly.right > pcells.nm(self.width) - keep):
            raise pcells.RuleError(f"poly.2: poly comes within {R.POLY_SPACE / 2} um of a side")

    def write(self, path):
        self.check_inside()
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)


def _closed(region, gap):
    """REGION with every notch and gap narrower than GAP (database units) filled, on the 5 nm grid."""
    half = -(-gap // 10) * 5
    return region.sized(half, 5).sized(-half, 5).merged()


def _bridged(region, gap, reach):
    """REGION with every two pieces closer than GAP (database units) joined by a box over the space between
    them that reaches REACH into each, across a gap, and is at least GAP on a side."""
    half = -(-gap // 10) * 5
    region = region.merged()
    for _ in range(8):
        pieces = [db.Region(poly) for poly in region.each()]
        bridges = db.Region()
        for i, a in enumerate(pieces):
            for b in pieces[i + 1:]:
                if not a.separation_check(b, gap).is_empty():
                    bridges.insert(_bridge(a.bbox(), b.bbox(), half, reach))
        if bridges.is_empty():
            return region
        region = (region + bridges).merged()
    raise pcells.RuleError("pieces still closer than their spacing after eight rounds of bridging")


def _bridge(a, b, half, reach):
    """The box that joins boxes A and B: along each axis, their common span widened to 2 HALF where they
    overlap, or from REACH inside the nearer edge of one to REACH inside the other where they do not."""
    spans = []
    for lo_a, hi_a, lo_b, hi_b in ((a.left, a.right, b.left, b.right), (a.bottom, a.top, b.bottom, b.top)):
        lo, hi = max(lo_a, lo_b), min(hi_a, hi_b)
        if lo < hi:
            widen = max(0, 2 * half - (hi - lo)) // 2
            spans.append((lo - widen, hi + widen))
        else:
            spans.append((hi - reach, lo + reach))
    (x0, x1), (y0, y1) = spans
    return db.Box(x0, y0, x1, y1)


def _to_sides(region, width, reach):
    """REGION with what lies within REACH of a side (database units) run out to that side."""
    bb = region.bbox()
    sides = db.Region(db.Box(0, bb.bottom, reach, bb.top)) + db.Region(db.Box(width - reach, bb.bottom, width, bb.top))
    return (region + (region.sized(reach, 0, 5) & sides)).merged()
