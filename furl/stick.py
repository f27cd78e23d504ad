from dataclasses import dataclass, field

from . import pcells
from . import rules as R
from . import template as T

RAILS = {"n": "VGND", "p": "VPWR"}
PASS = "-"

# li1 heights (um) of rail contacts, kept out of the gap so that gate risers pass above and below them
N_RAIL_LI_TOP = 0.61
P_RAIL_LI_BOT = 2.12
# gate risers: li1 from the poly contact over the whole height, li.3 from the rails' li1
RISER = T.SIGNAL_LI_Y
# met1 tracks at 0.39 um, each wire as tall as an mcon's landing (m1.4, m1.5), m1.2 between them
TRACKS = (0.495, 0.885, 1.275, 1.665, 2.055)
MET1_LAND_H = R.snap(R.MCON + 2 * R.MET1_ENC_MCON)
MET1_END = R.snap(R.MCON / 2 + R.MET1_ENC_MCON_DIR)
SEARCH_STEPS = 200000      # track assignments tried before the router gives up

PAD_HALF = R.snap(R.LICON / 2 + R.POLY_ENC_LICON)         # poly pad, half its width
CONTACT_HALF = R.snap(R.LICON / 2 + R.DIFF_ENC_LICON)     # diffusion around a contact column, half width
GATE_TO_CONTACT = R.snap(R.LICON_SPACE_GATE + R.LICON / 2)
STRAP_CLEAR = R.snap(R.LI_W + R.LI_SPACE)                 # riser to a signal strap, li.3
BREAK = R.snap(2 * CONTACT_HALF + R.DIFF_SPACE)           # contact columns of two islands, diff/tap.3


@dataclass
class G:
    """A gate on one row: signal, FET width and length."""
    signal: str
    w: float
    l: float = R.POLY_W


class RouteError(pcells.RuleError):
    """The nets do not fit on the met1 tracks."""


@dataclass
class Column:
    n: object
    p: object
    x: float = 0.0

    @property
    def is_gate(self):
        return isinstance(self.n, G) or isinstance(self.p, G)

    def nets(self):
        return {row: item for row, item in (("n", self.n), ("p", self.p))
                if isinstance(item, str) and item != PASS}

    def is_rail(self):
        nets = self.nets()
        return bool(nets) and all(net == RAILS[row] for row, net in nets.items())

    def gate(self):
        gates = [g for g in (self.n, self.p) if isinstance(g, G)]
        if len(gates) == 2 and (gates[0].signal != gates[1].signal or gates[0].l != gates[1].l):
            raise pcells.RuleError(f"a shared gate column has {gates[0]} below and {gates[1]} above")
        return gates[0]


@dataclass
class Terminal:
    net: str
    x: float
    kind: str              # 'riser', 'full', 'n' or 'p'
    column: int
    li: list = field(default_factory=list)


def _gap(a, b):
    """Least centre distance between columns a and b, left to right."""
    if a.is_gate and b.is_gate:
        ga, gb = a.gate(), b.gate()
        return max(PAD_HALF, ga.l / 2) + R.POLY_SPACE + max(PAD_HALF, gb.l / 2)
    if not a.is_gate and not b.is_gate:
        return BREAK
    gate = a if a.is_gate else b
    return max(gate.gate().l / 2 + GATE_TO_CONTACT, STRAP_CLEAR)


class StickCell:
    """Columns of gates and contacts on a RowCell, left to right, with met1 tracks for the nets between them.

    Each column is (n item, p item): a net name for a contact, G(...) for a gate, PASS for diffusion that runs
    on, or None for no diffusion. Contacts to VGND and VPWR join the rails; the others are li1 straps. Every gate
    has a poly contact at the template's PC_Y and a li1 riser through the gap."""

    def __init__(self, rc, columns):
        self.rc, self.c = rc, rc.cell
        self.columns = [Column(n, p) for n, p in columns]
        self._place()

    def _place(self):
        cols = self.columns
        if cols[0].is_gate or cols[-1].is_gate:
            raise pcells.RuleError("a stick cell starts and ends with contact columns")
        x = R.snap(T.SIDE_KEEPOUT + CONTACT_HALF)
        cols[0].x = x
        for a, b in zip(cols, cols[1:]):
            x = R.snap(x + _gap(a, b))
            b.x = x
        self.right = R.snap(x + CONTACT_HALF + T.SIDE_KEEPOUT)

    def sites(self):
        return int(-(-round(self.right * 1000) // round(R.SITE_W * 1000)))

    # DIFFUSION AND GATES
    def _islands(self, row):
        # two contact columns side by side end one island and start the next
        runs, run = [], []
        for i, col in enumerate(self.columns):
            if run and not col.is_gate and not self.columns[i - 1].is_gate:
                runs.append(run)
                run = []
            if getattr(col, row) is None:
                if run:
                    runs.append(run)
                run = []
            else:
                run.append(i)
        if run:
            runs.append(run)
        return runs

    def _band(self, row, w):
        if row == "n":
            return T.NDIFF_Y[0], R.snap(T.NDIFF_Y[0] + w)
        return R.snap(T.PDIFF_Y[1] - w), T.PDIFF_Y[1]

    def draw(self):
        self.terminals, self.bands, self.base = [], {}, {}
        for col in self.columns:
            if col.is_gate and col.nets():
                raise pcells.RuleError(f"a gate column at x = {col.x} also holds a contact")
        for row in ("n", "p"):
            for run in self._islands(row):
                self._island(row, run)
        self._join()
        self._gates()
        self._route()

    def _join(self):
        # a net on both rows of one column: its straps meet across the gap
        for i, col in enumerate(self.columns):
            nets = col.nets()
            if nets.get("n") is not None and nets.get("n") == nets.get("p"):
                pcells.li_strap(self.c, col.x - R.LI_W / 2, self.base[("n", i)][0], col.x + R.LI_W / 2,
                                self.base[("p", i)][1])

    def _island(self, row, run):
        cols = [self.columns[i] for i in run]
        if cols[0].is_gate or cols[-1].is_gate:
            raise pcells.RuleError(f"{row} diffusion at x = {cols[0].x} does not end in contacts")
        widths = {getattr(c, row).w for c in cols if isinstance(getattr(c, row), G)}
        if len(widths) != 1:
            raise pcells.RuleError(f"{row} diffusion from x = {cols[0].x} has FET widths {sorted(widths)}")
        w = widths.pop()
        w_min = R.NFET_W_MIN if row == "n" else R.PFET_W_MIN
        if w < w_min - pcells.EPS:
            raise pcells.RuleError(f"diff/tap.2: {row}fet width {w} um is under {w_min} um")
        y0, y1 = self._band(row, w)
        pcells.box(self.c, "diff", cols[0].x - CONTACT_HALF, y0, cols[-1].x + CONTACT_HALF, y1)
        for i in run:
            col = self.columns[i]
            self.bands[(row, i)] = (y0, y1)
            item = getattr(col, row)
            if isinstance(item, str) and item != PASS:
                self._contact(row, i, item, y0, y1)

    def _contact(self, row, i, net, y0, y1):
        col = self.columns[i]
        lo, hi = R.snap(y0 + R.DIFF_ENC_LICON_DIR), R.snap(y1 - R.DIFF_ENC_LICON_DIR)
        if net == RAILS[row] and row == "n":
            hi = min(hi, R.snap(N_RAIL_LI_TOP - R.LI_ENC_LICON_DIR))
        elif net == RAILS[row]:
            lo = max(lo, R.snap(P_RAIL_LI_BOT + R.LI_ENC_LICON_DIR))
        elif row == "n":
            lo = max(lo, R.snap(T.SIGNAL_LI_Y[0] + R.LI_ENC_LICON_DIR))
        else:
            hi = min(hi, R.snap(T.SIGNAL_LI_Y[1] - R.LI_ENC_LICON_DIR))
        ys = pcells.licon_stack(lo, hi)
        h = R.LICON / 2
        for y in ys:
            pcells.box(self.c, "licon1", col.x - h, y - h, col.x + h, y + h)
        strap = pcells.li_strap(self.c, col.x - R.LI_W / 2, ys[0] - h - R.LI_ENC_LICON_DIR,
                                col.x + R.LI_W / 2, ys[-1] + h + R.LI_ENC_LICON_DIR)
        self.base[(row, i)] = (strap[1], strap[3])
        if net == RAILS[row]:
            pcells.rail_stub(self.c, strap, 0.0 if row == "n" else R.ROW_H)
        else:
            self.terminals.append(Terminal(net, col.x, row, i, [strap[1], strap[3]]))

    def _gates(self):
        half = R.LI_W / 2
        for i, col in enumerate(self.columns):
            if not col.is_gate:
                continue
            g = col.gate()
            lo = hi = None
            if isinstance(col.n, G):
                lo = self.bands[("n", i)][0] - R.POLY_EXT_GATE
                hi = self.bands[("n", i)][1] + R.POLY_EXT_GATE
            if isinstance(col.p, G):
                lo = lo if lo is not None else self.bands[("p", i)][0] - R.POLY_EXT_GATE
                hi = self.bands[("p", i)][1] + R.POLY_EXT_GATE
            pad_lo = T.PC_Y - R.LICON / 2 - R.POLY_ENC_LICON_DIR
            pad_hi = T.PC_Y + R.LICON / 2 + R.POLY_ENC_LICON_DIR
            lo, hi = min(lo, pad_lo), max(hi, pad_hi)
            pcells.poly_strap(self.c, col.x - g.l / 2, R.snap(lo), col.x + g.l / 2, R.snap(hi))
            for row in ("n", "p"):
                other = getattr(col, row)
                if not isinstance(other, G) and other is not None and (row, i) in self.bands:
                    y0, y1 = self.bands[(row, i)]
                    if (row == "n" and lo < y1 + R.POLY_SPACE_DIFF) or (row == "p" and hi > y0 - R.POLY_SPACE_DIFF):
                        raise pcells.RuleError(f"poly.4: gate {g.signal} at x = {col.x} runs onto {row} diffusion")
            pcells.poly_contact(self.c, col.x, T.PC_Y)
            riser = pcells.li_strap(self.c, col.x - half, RISER[0], col.x + half, RISER[1])
            self.terminals.append(Terminal(g.signal, col.x, "riser", i, [RISER[0], RISER[1]]))

    # ROUTING
    def _nets(self):
        nets = {}
        for t in self.terminals:
            nets.setdefault(t.net, []).append(t)
        # an n strap and a p strap of one net in one column become one full strap
        for net, terms in nets.items():
            by_col = {}
            for t in terms:
                by_col.setdefault((t.column, t.kind in ("n", "p")), []).append(t)
            merged = []
            for (col, strap), ts in by_col.items():
                if strap and len(ts) == 2:
                    merged.append(Terminal(net, ts[0].x, "full", col, [min(ts[0].li[0], ts[1].li[0]),
                                                                       max(ts[0].li[1], ts[1].li[1])]))
                else:
                    merged += ts
            nets[net] = sorted(merged, key=lambda t: t.x)
        return nets

    def _domain(self, terms):
        tracks = set(range(len(TRACKS)))
        half = R.MCON / 2
        for t in terms:
            if t.kind == "n" and ("p", t.column) in self.base:
                top = self.base[("p", t.column)][0] - R.LI_SPACE
                tracks &= {k for k, y in enumerate(TRACKS) if y + half <= top + pcells.EPS}
            elif t.kind == "p" and ("n", t.column) in self.base:
                bottom = self.base[("n", t.column)][1] + R.LI_SPACE
                tracks &= {k for k, y in enumerate(TRACKS) if y - half >= bottom - pcells.EPS}
        return tracks

    def _route(self):
        nets = {net: terms for net, terms in self._nets().items() if len({t.column for t in terms}) > 1}
        domains = {net: sorted(self._domain(terms)) for net, terms in nets.items()}
        spans = {net: (terms[0].x - MET1_END, terms[-1].x + MET1_END) for net, terms in nets.items()}
        # vertical order: in a column, an n strap's track lies below the p strap's
        below = []
        by_col = {}
        for net, terms in nets.items():
            for t in terms:
                by_col.setdefault(t.column, {})[t.kind] = net
        for col, kinds in by_col.items():
            if "n" in kinds and "p" in kinds:
                below.append((kinds["n"], kinds["p"]))
        order = sorted(nets, key=lambda n: (spans[n][0], spans[n][1]))
        chosen = {}

        def fits(net, k):
            lo, hi = spans[net]
            for other, j in chosen.items():
                if j == k and lo < spans[other][1] + R.MET1_SPACE and spans[other][0] < hi + R.MET1_SPACE:
                    return False
            for a, b in below:
                if a == net and b in chosen and not k < chosen[b]:
                    return False
                if b == net and a in chosen and not chosen[a] < k:
                    return False
            return True

        budget = [SEARCH_STEPS]
        deepest = [0]

        def search(i):
            if i == len(order):
                return True
            budget[0] -= 1
            deepest[0] = max(deepest[0], i)
            if budget[0] < 0:
                return False
            net = order[i]
            for k in domains[net]:
                if fits(net, k):
                    chosen[net] = k
                    if search(i + 1):
                        return True
                    del chosen[net]
            return False

        if not search(0):
            raise RouteError(f"net {order[deepest[0]]} finds no met1 track; " + self.congestion(spans))
        self.chosen = chosen
        half = MET1_LAND_H / 2
        for net, k in chosen.items():
            y = TRACKS[k]
            lo, hi = spans[net]
            pcells.box(self.c, "met1", lo, y - half, hi, y + half)
            for t in nets[net]:
                pcells.mcon(self.c, t.x, y)
                need_lo, need_hi = R.snap(y - R.MCON / 2), R.snap(y + R.MCON / 2)
                if need_lo < t.li[0] or need_hi > t.li[1]:
                    pcells.li_strap(self.c, t.x - R.LI_W / 2, min(need_lo, t.li[0]), t.x + R.LI_W / 2,
                                    max(need_hi, t.li[1]))

    def congestion(self, spans):
        worst = []
        edges = sorted({v for s in spans.values() for v in s})
        for x in edges:
            across = sorted(n for n, (lo, hi) in spans.items() if lo <= x <= hi)
            worst.append((len(across), x, across))
        worst.sort(key=lambda w: (-w[0], w[1]))
        return "nets do not fit the met1 tracks; busiest cuts: " + "; ".join(
            f"x = {x:.2f}: {n} nets {' '.join(a)}" for n, x, a in worst[:3])

    def riser(self, net):
        """The li1 riser of NET's leftmost gate, for its pin."""
        for t in sorted(self.terminals, key=lambda t: t.x):
            if t.net == net and t.kind == "riser":
                return (R.snap(t.x - R.LI_W / 2), RISER[0], R.snap(t.x + R.LI_W / 2), RISER[1])
        raise pcells.RuleError(f"net {net} has no gate riser")

    def strap(self, net):
        """The li1 of NET's leftmost full contact strap, for its pin or label."""
        full = [t for t in self._nets().get(net, []) if t.kind == "full"]
        if not full:
            raise pcells.RuleError(f"net {net} has no contact column that joins n and p")
        t = full[0]
        return (R.snap(t.x - R.LI_W / 2), t.li[0], R.snap(t.x + R.LI_W / 2), t.li[1])
