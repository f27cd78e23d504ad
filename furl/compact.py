from dataclasses import dataclass
from itertools import product

from . import pcells
from . import rules as R
from . import template as T

RAILS = {"n": "VGND", "p": "VPWR"}
PASS = "-"
SEARCH_STEPS = 200000       # track assignments tried before the router gives up

LO, HI = T.PAD_ROWS
N_W_MAX, P_W_MAX = 0.42, 0.64
# one diffusion contact a row, as low (n) or as high (p) as li.3 to the rails allows, clear of the pad rows
N_LICON = (R.snap(T.SIGNAL_LI_Y[0] + R.LI_ENC_LICON_DIR), R.snap(T.SIGNAL_LI_Y[0] + R.LI_ENC_LICON_DIR + R.LICON))
P_LICON = (R.snap(T.SIGNAL_LI_Y[1] - R.LI_ENC_LICON_DIR - R.LICON), R.snap(T.SIGNAL_LI_Y[1] - R.LI_ENC_LICON_DIR))
N_LI = (T.SIGNAL_LI_Y[0], R.snap(N_LICON[1] + R.LI_ENC_LICON_DIR))
P_LI = (R.snap(P_LICON[0] - R.LI_ENC_LICON_DIR), T.SIGNAL_LI_Y[1])
PAD_HALF_Y = R.snap(R.LICON / 2 + R.POLY_ENC_LICON_DIR)
PAD_HALF_X = R.snap(R.LICON / 2 + R.POLY_ENC_LICON)
OFFSETS = (0.0, -0.125, 0.125, -0.2, 0.2)
# six met1 tracks 0.34 um apart: 0.14 um wires, with an mcon landing of 0.29 x 0.23 um at each terminal (m1.4,
# m1.5); T1 to T4 are reached from the pad rows without coming near a rail contact's li1
TRACKS = (0.505, 0.845, 1.185, 1.525, 1.865, 2.205)
MET1_END = R.snap(R.MCON / 2 + R.MET1_ENC_MCON_DIR)
MET1_LAND_H = R.snap(R.MCON + 2 * R.MET1_ENC_MCON)
CONTACT_DIFF_HALF = R.LICON / 2 + R.DIFF_ENC_LICON   # a contact column's diffusion either side of its centre
BREAK = R.snap(2 * CONTACT_DIFF_HALF + R.DIFF_SPACE)  # contact to contact across a diffusion break
WINDOW = 8                  # columns back that a new column's shapes are checked against
BEAM = 30                   # partial placements kept from one column to the next

# spacing between shapes of two columns, whatever their nets: (layer, layer) -> um. "diffx" is the part of a
# contact column's diffusion that belongs only to the wider of its two sides
RULES = {("poly", "poly"): R.POLY_SPACE, ("li1", "li1"): R.LI_SPACE, ("licon", "licon"): R.LICON_SPACE,
         ("licon", "gate"): R.LICON_SPACE_SC_GATE, ("gate", "licon"): R.LICON_SPACE_SC_GATE,
         ("mcon", "mcon"): R.MCON_SPACE, ("met1", "met1"): R.MET1_SPACE, ("poly", "diffx"): R.POLY_SPACE_DIFF,
         ("diffx", "poly"): R.POLY_SPACE_DIFF}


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


@dataclass
class Terminal:
    net: str
    kind: str              # 'lo' or 'hi' pad, 'join' of both, 'full' strap, 'n' or 'p' strap
    column: int


class CompactCell:
    """The columns of a stick cell, drawn dense: two rows of poly contacts, so that an n gate and a p gate
    of different signals share a column, pads moved off their gate where that lets the columns close up,
    and each column placed as near its neighbours as the rules between their shapes allow."""

    def __init__(self, rc, columns):
        if rc.pad_rows != 2:
            raise pcells.RuleError("a compact cell needs the row template with two pad rows")
        self.rc, self.c = rc, rc.cell
        self.columns = []
        for n, p in columns:
            col = Column(n, p)
            last = self.columns[-1] if self.columns else None
            # two contact columns side by side are one where each row has one net or none
            if last and not last.is_gate and not col.is_gate and _joins(last.n, n) and _joins(last.p, p):
                last.n, last.p = (last.n if last.n is not None else n), (last.p if last.p is not None else p)
                continue
            self.columns.append(col)
        cols = self.columns
        if cols[0].is_gate or cols[-1].is_gate:
            raise pcells.RuleError("a compact cell starts and ends with contact columns")
        for col in cols:
            if col.is_gate and col.nets():
                raise pcells.RuleError("a gate column also holds a contact")
            for row, w_max in (("n", N_W_MAX), ("p", P_W_MAX)):
                g = getattr(col, row)
                if isinstance(g, G) and not R.NFET_W_MIN - pcells.EPS <= g.w <= w_max + pcells.EPS:
                    raise pcells.RuleError(f"{row}fet {g.signal} of {g.w} um is outside 0.42 to {w_max} um, "
                                           "the widths that leave room for two pad rows")
        self.pad_row = {}
        for i, col in enumerate(cols):
            if col.is_gate:
                self.pad_row[i] = self._rows(col)
        # the diffusion bands on either side of each contact column
        self.side_bands = {}
        for row in ("n", "p"):
            for i, col in enumerate(cols):
                if not col.is_gate:
                    continue
                g = getattr(col, row)
                if not isinstance(g, G):
                    continue
                band = _band(row, g.w)
                for step in (-1, 1):
                    j = i + step
                    while 0 <= j < len(cols) and cols[j].is_gate:
                        j += step
                    if 0 <= j < len(cols) and band not in self.side_bands.setdefault((row, j), []):
                        self.side_bands[(row, j)].append(band)

    # PADS AND TERMINALS
    @staticmethod
    def _rows(col):
        """{row: pad height} of a gate column: an n gate's pad low, a p gate's high, and a shared gate's low,
        which placement may still raise. A shared gate may have two lengths, its poly stepping at the pad."""
        n, p = col.n, col.p
        if isinstance(n, G) and isinstance(p, G):
            if n.signal != p.signal:
                raise pcells.RuleError(f"a shared gate column has {n} below and {p} above")
            return {"both": LO}
        return {"n": LO} if isinstance(n, G) else {"p": HI}

    def _terminals(self):
        terms = []
        for i, col in enumerate(self.columns):
            if col.is_gate:
                for row, y in self.pad_row[i].items():
                    g = col.n if row in ("n", "both") else col.p
                    terms.append(Terminal(g.signal, "lo" if y == LO else "hi", i))
                continue
            nets = col.nets()
            n_net, p_net = nets.get("n"), nets.get("p")
            if n_net and n_net == p_net and n_net not in RAILS.values():
                terms.append(Terminal(n_net, "full", i))
                continue
            if n_net and n_net != RAILS["n"]:
                terms.append(Terminal(n_net, "n", i))
            if p_net and p_net != RAILS["p"]:
                terms.append(Terminal(p_net, "p", i))
        return terms

    # TRACKS, in order of li1 added to reach them
    REACH = {"full": (2, 3, 1, 4, 0, 5), "n": (0, 1, 2, 3, 4), "p": (5, 4, 3, 2, 1), "lo": (1, 2, 3, 4, 0, 5),
             "hi": (3, 4, 2, 1, 5, 0), "join": (2, 3, 1, 4, 0, 5)}

    def route(self, steps=SEARCH_STEPS, tracks=None):
        """One met1 track for each net that spans columns, chosen by a search of at most STEPS steps, or given
        as TRACKS {net: track}, which must fit."""
        wires = {}
        for t in self._terminals():
            wires.setdefault(t.net, []).append(t)
        wires = {net: ts for net, ts in wires.items() if len({t.column for t in ts}) > 1}
        # a gate with a pad on each row for one net: its pads join in li1
        for net, ts in list(wires.items()):
            by_col = {}
            for t in ts:
                by_col.setdefault(t.column, []).append(t)
            wires[net] = [group[0] if len(group) == 1 else Terminal(net, "join", group[0].column)
                          for group in by_col.values()]
        domains = {}
        for name, ts in wires.items():
            order = list(self.REACH[ts[0].kind])
            for t in ts[1:]:
                order = [k for k in order if k in self.REACH[t.kind]]
            domains[name] = order
        span = {name: (min(t.column for t in ts), max(t.column for t in ts)) for name, ts in wires.items()}
        below = []
        by_col = {}
        for name, ts in wires.items():
            for t in ts:
                if t.kind in ("n", "p"):
                    by_col.setdefault(t.column, {})[t.kind] = name
        for kinds in by_col.values():
            if "n" in kinds and "p" in kinds:
                below.append((kinds["n"], kinds["p"]))
        order = sorted(wires, key=lambda n: span[n])
        chosen = {}

        def fits(name, k):
            lo, hi = span[name]
            for other, j in chosen.items():
                if j == k and lo <= span[other][1] and span[other][0] <= hi:
                    return False
            # an n and a p contact of one column: the n wire below the p wire, with a track between them, as
            # landings on tracks side by side in one column break ct.2 and m1.2
            for a, b in below:
                if a == name and b in chosen and not k + 2 <= chosen[b]:
                    return False
                if b == name and a in chosen and not chosen[a] + 2 <= k:
                    return False
            return True

        budget = [steps]
        deepest = [0]

        def search(i):
            if i == len(order):
                return True
            budget[0] -= 1
            deepest[0] = max(deepest[0], i)
            if budget[0] < 0:
                return False
            for k in domains[order[i]]:
                if fits(order[i], k):
                    chosen[order[i]] = k
                    if search(i + 1):
                        return True
                    del chosen[order[i]]
            return False

        if tracks is not None:
            if set(tracks) != set(wires):
                raise RouteError(f"tracks are given for {sorted(tracks)}, not for the wires {sorted(wires)}")
            for name in order:
                if tracks[name] not in domains[name] or not fits(name, tracks[name]):
                    raise RouteError(f"wire {name} does not fit on met1 track {tracks[name]}")
                chosen[name] = tracks[name]
        elif not search(0):
            raise RouteError(f"wire {order[deepest[0]]} finds no met1 track")
        self.wires, self.track, self.span = wires, chosen, span
        # tracks that each terminal's li1 must reach
        self.reach, self.wire_of = {}, {}
        for name, ts in wires.items():
            for t in ts:
                self.reach.setdefault((t.column, t.kind), set()).add(chosen[name])
                self.wire_of[((t.column, t.kind), chosen[name])] = name

    # SHAPES
    def _shapes(self, i, offsets):
        """Shapes of column i in its own x: (layer, x0, x1, y0, y1, net)."""
        col = self.columns[i]
        out = []
        half = R.LI_W / 2
        if not col.is_gate:
            nets = col.nets()
            for row, net in nets.items():
                licon = N_LICON if row == "n" else P_LICON
                out.append(("licon", -R.LICON / 2, R.LICON / 2, licon[0], licon[1], net))
                li = list(N_LI if row == "n" else P_LI)
                if net == RAILS[row]:
                    li = [0.0, li[1]] if row == "n" else [li[0], R.ROW_H]
                for k in self.reach.get((i, row), ()):
                    li = [min(li[0], TRACKS[k] - R.MCON / 2), max(li[1], TRACKS[k] + R.MCON / 2)]
                out.append(("li1", -half, half, li[0], li[1], net))
            if nets.get("n") and nets.get("n") == nets.get("p"):
                out.append(("li1", -half, half, N_LI[0], P_LI[1], nets["n"]))
            for kind in ("n", "p", "full"):
                for k in self.reach.get((i, kind), ()):
                    out += self._landing(0.0, k, (i, kind))
            for row in ("n", "p"):
                bands = self.side_bands.get((row, i), [])
                if len(bands) == 2 and bands[0] != bands[1]:
                    wide, narrow = sorted(bands, key=lambda b: b[0] - b[1])
                    y0, y1 = (narrow[1], wide[1]) if row == "n" else (wide[0], narrow[0])
                    out.append(("diffx", -CONTACT_DIFF_HALF, CONTACT_DIFF_HALF, y0, y1, ""))
            return out
        rows = self.pad_row[i]
        n_band = _band("n", col.n.w) if isinstance(col.n, G) else None
        p_band = _band("p", col.p.w) if isinstance(col.p, G) else None
        if "both" in rows:
            gn, gp = col.n, col.p
            if gn.l == gp.l:
                out.append(("poly", -gn.l / 2, gn.l / 2, n_band[0] - R.POLY_EXT_GATE, p_band[1] + R.POLY_EXT_GATE,
                            gn.signal))
            else:
                y = offsets.get((i, "row"), LO)
                out.append(("poly", -gn.l / 2, gn.l / 2, n_band[0] - R.POLY_EXT_GATE, y, gn.signal))
                out.append(("poly", -gp.l / 2, gp.l / 2, y, p_band[1] + R.POLY_EXT_GATE, gn.signal))
            out += [("gate", -gn.l / 2, gn.l / 2, *n_band, gn.signal),
                    ("gate", -gp.l / 2, gp.l / 2, *p_band, gn.signal)]
            pads = [("both", gn.signal)]
        else:
            pads = []
            if n_band:
                g = col.n
                y = offsets.get((i, "row"), LO)
                out.append(("poly", -g.l / 2, g.l / 2, n_band[0] - R.POLY_EXT_GATE, y + PAD_HALF_Y, g.signal))
                out.append(("gate", -g.l / 2, g.l / 2, *n_band, g.signal))
                pads.append(("n", g.signal))
            if p_band:
                g = col.p
                y = offsets.get((i, "row"), HI)
                out.append(("poly", -g.l / 2, g.l / 2, y - PAD_HALF_Y, p_band[1] + R.POLY_EXT_GATE, g.signal))
                out.append(("gate", -g.l / 2, g.l / 2, *p_band, g.signal))
                pads.append(("p", g.signal))
        joined = len(pads) == 2 and pads[0][1] == pads[1][1]
        for row, net in pads:
            y = offsets.get((i, "row"), LO if row == "both" else rows[row])
            off = offsets.get((i, row), 0.0)
            out.append(("poly", off - PAD_HALF_X, off + PAD_HALF_X, y - PAD_HALF_Y, y + PAD_HALF_Y, net))
            out.append(("licon", off - R.LICON / 2, off + R.LICON / 2, y - R.LICON / 2, y + R.LICON / 2, net))
            li = [y - PAD_HALF_Y, y + PAD_HALF_Y]
            kind = "join" if joined else ("lo" if row in ("n", "both") else "hi")
            for k in self.reach.get((i, kind), ()):
                li = [min(li[0], TRACKS[k] - R.MCON / 2), max(li[1], TRACKS[k] + R.MCON / 2)]
            out.append(("li1", off - half, off + half, li[0], li[1], net))
            for k in self.reach.get((i, kind), ()):
                out += self._landing(off, k, (i, kind))
        if joined:
            out.append(("li1", -half, half, LO - PAD_HALF_Y, HI + PAD_HALF_Y, pads[0][1]))
        return out

    def _landing(self, x, k, key):
        y, wire = TRACKS[k], self.wire_of.get((key, k), "")
        return [("mcon", x - R.MCON / 2, x + R.MCON / 2, y - R.MCON / 2, y + R.MCON / 2, wire),
                ("met1", x - MET1_END, x + MET1_END, y - MET1_LAND_H / 2, y + MET1_LAND_H / 2, wire)]

    @staticmethod
    def _need(a_shapes, b_shapes):
        """Least x from column a's centre to column b's so that no rule between their shapes breaks."""
        need = float("-inf")
        for la, ax0, ax1, ay0, ay1, anet in a_shapes:
            for lb, bx0, bx1, by0, by1, bnet in b_shapes:
                rule = RULES.get((la, lb))
                if rule is None or (la == lb == "met1" and anet == bnet):
                    continue
                if by0 >= ay1 + rule - pcells.EPS or ay0 >= by1 + rule - pcells.EPS:
                    continue
                need = max(need, ax1 + rule - bx0)
        return need

    def place(self, beam=BEAM, fixed=None):
        """Column positions and pad offsets, by a beam search from the left: each partial placement is ranked
        by where the next column would land with its pad on its gate, and the BEAM best are kept. Given
        FIXED {(column, row): offset or pad row}, each column goes as far left as those pads let it."""
        cols = self.columns
        states = [([R.snap(T.SIDE_KEEPOUT + CONTACT_DIFF_HALF)], {})]
        for i in range(1, len(cols)):
            choices = [{}]
            if fixed is not None:
                choices = [{k: v for k, v in fixed.items() if k[0] == i}]
            elif cols[i].is_gate:
                keys = [(i, r) for r in self.pad_row[i]]
                choices = [dict(zip(keys, combo)) for combo in product(OFFSETS, repeat=len(keys))]
                if "both" in self.pad_row[i]:
                    choices = [c | {(i, "row"): y} for c in choices for y in (LO, HI)]
            grown = []
            for x, offsets in states:
                for choice in choices:
                    trial = {**offsets, **choice}
                    xs = x + [0.0]
                    xs[i] = self._position(i, xs, trial)
                    score = self._position(i + 1, xs + [0.0], trial) if i + 1 < len(cols) else xs[i]
                    grown.append((score, xs[i], xs, trial))
            grown.sort(key=lambda g: (g[0], g[1]))
            # placements that agree on the last columns' positions and pads are one state
            seen, states = set(), []
            for _, _, xs, offsets in grown:
                key = (tuple(xs[-4:]), tuple(sorted((k, v) for k, v in offsets.items() if k[0] > i - 4)))
                if key not in seen:
                    seen.add(key)
                    states.append((xs, offsets))
                if len(states) == beam:
                    break
        x, self.offsets = states[0]
        for i, col in enumerate(cols):
            col.x = x[i]
        self.right = R.snap(max(x) + CONTACT_DIFF_HALF + T.SIDE_KEEPOUT)

    def _position(self, i, x, offsets):
        shapes_i = self._shapes(i, offsets)
        # a column goes no further left than the one before it, unless the two are an n-only and a p-only
        # gate, whose shapes alone decide which goes first
        xi = 0.0 if self._apart(i - 1, i) else x[i - 1]
        for j in range(max(0, i - WINDOW), i):
            xi = max(xi, x[j] + self._need(self._shapes(j, offsets), shapes_i))
        for j in self.diffusion_breaks(i):
            xi = max(xi, x[j] + BREAK)
        # met1: a wire starts on its track after the last wire that ended there
        for name, track in self.track.items():
            if self.span[name][0] != i:
                continue
            mine = min(self._pad_x(t, offsets) for t in self.wires[name] if t.column == i)
            for other, k in self.track.items():
                last = self.span[other][1]
                if k == track and last < i:
                    theirs = max(self._pad_x(t, offsets) for t in self.wires[other] if t.column == last)
                    xi = max(xi, x[last] + theirs + 2 * MET1_END + R.MET1_SPACE - mine)
        return R.snap(xi)

    def diffusion_breaks(self, i):
        """The contact columns that ended a row's diffusion which contact column i starts again: i keeps
        diff/tap.3 (BREAK between their centres) to each."""
        cols, out = self.columns, []
        if not cols[i].is_gate:
            for row in ("n", "p"):
                if getattr(cols[i], row) is None:
                    continue
                j = i - 1
                while j >= 0 and getattr(cols[j], row) is None:
                    j -= 1
                if j >= 0 and not cols[j].is_gate:
                    out.append(j)
        return out

    def _apart(self, a, b):
        """True for columns A and B that are gates in no common row."""
        ca, cb = self.columns[a], self.columns[b]
        return ca.is_gate and cb.is_gate and not any(
            isinstance(getattr(ca, r), G) and isinstance(getattr(cb, r), G) for r in ("n", "p"))

    def sites(self):
        return int(-(-round(self.right * 1000) // round(R.SITE_W * 1000)))

    # DRAWING
    def draw_into(self, rc):
        """Draw the placed columns into RC, a row cell as wide as placement found."""
        if rc.pad_rows != 2 or rc.width < self.right - pcells.EPS:
            raise pcells.RuleError(f"a row cell {rc.width} um wide with {rc.pad_rows} pad rows cannot take "
                                   f"columns {self.right} um wide")
        self.rc, self.c = rc, rc.cell
        self._draw()

    def _draw(self):
        for i in range(len(self.columns)):
            for layer, x0, x1, y0, y1, net in self._shapes(i, self.offsets):
                if layer in ("gate", "diffx", "mcon", "met1"):
                    continue
                x = self.columns[i].x
                target = {"licon": "licon1"}.get(layer, layer)
                pcells.box(self.c, target, x + x0, y0, x + x1, y1)
        self._diffusion()
        self._met1()

    def _diffusion(self):
        cols = self.columns
        for row in ("n", "p"):
            start = None
            for i, col in enumerate(cols):
                item = getattr(col, row)
                island_break = i > 0 and not col.is_gate and not cols[i - 1].is_gate
                if start is not None and (item is None or island_break):
                    self._island(row, start, i - 1)
                    start = None
                if item is not None and start is None:
                    start = i
            if start is not None:
                self._island(row, start, len(cols) - 1)

    def _island(self, row, a, b):
        cols = self.columns
        if cols[a].is_gate or cols[b].is_gate:
            raise pcells.RuleError(f"{row} diffusion at x = {cols[a].x} does not end in contacts")
        contacts = [i for i in range(a, b + 1) if not cols[i].is_gate and getattr(cols[i], row) != PASS]
        for s, e in zip(contacts, contacts[1:]):
            widths = {getattr(cols[i], row).w for i in range(s + 1, e) if isinstance(getattr(cols[i], row), G)}
            if len(widths) != 1:
                raise pcells.RuleError(f"{row} diffusion from x = {cols[s].x} has FET widths {sorted(widths)}")
            w = widths.pop()
            y0, y1 = _band(row, w)
            pcells.box(self.c, "diff", cols[s].x - CONTACT_DIFF_HALF, y0, cols[e].x + CONTACT_DIFF_HALF, y1)

    def _met1(self):
        half = MET1_LAND_H / 2
        for name, ts in self.wires.items():
            y = TRACKS[self.track[name]]
            xs = [self.columns[t.column].x + self._pad_x(t) for t in ts]
            pcells.box(self.c, "met1", min(xs), y - R.MET1_W / 2, max(xs), y + R.MET1_W / 2)
            for x in xs:
                pcells.mcon(self.c, x, y)
                pcells.box(self.c, "met1", x - MET1_END, y - half, x + MET1_END, y + half)
            # landings of one wire closer than m1.2 merge into one, leaving no notch between them
            xs.sort()
            for a, b in zip(xs, xs[1:]):
                if b - a < 2 * MET1_END + R.MET1_SPACE - pcells.EPS:
                    pcells.box(self.c, "met1", a, y - half, b, y + half)

    def _pad_x(self, t, offsets=None):
        offsets = self.offsets if offsets is None else offsets
        if t.kind in ("lo", "hi", "join"):
            rows = self.pad_row[t.column]
            row = "both" if "both" in rows else ("p" if t.kind == "hi" else "n")
            return offsets.get((t.column, row), 0.0)
        return 0.0

    # PINS
    def li1_all(self, net, gate):
        """Every li1 box of NET on a gate's pad (gate true) or on a contact column, left to right."""
        out = []
        for i, col in enumerate(self.columns):
            if col.is_gate != gate:
                continue
            for layer, x0, x1, y0, y1, n in self._shapes(i, self.offsets):
                if layer == "li1" and n == net:
                    out.append((R.snap(col.x + x0), R.snap(y0), R.snap(col.x + x1), R.snap(y1)))
        if not out:
            raise pcells.RuleError(f"net {net} has no li1 on a {'gate' if gate else 'contact'} column")
        return out

    def li1(self, net, gate):
        """NET's leftmost li1 on a gate's pad (gate true) or on a contact column, for a pin or label."""
        return self.li1_all(net, gate)[0]


def _joins(a, b):
    return a == b or a is None or b is None


def _band(row, w):
    """The diffusion of a FET W wide: n from the bottom of the n band, p down from the top of the p band."""
    if row == "n":
        return T.NDIFF_Y[0], R.snap(T.NDIFF_Y[0] + w)
    return R.snap(T.PDIFF_Y[1] - w), T.PDIFF_Y[1]


def least_pitch(a, b):
    """Centre to centre of two neighbouring columns by the rules of their gates and contacts alone."""
    def length(col):
        return max(g.l for g in (col.n, col.p) if isinstance(g, G))
    if a.is_gate and b.is_gate:
        shared_row = any(isinstance(getattr(a, r), G) and isinstance(getattr(b, r), G) for r in ("n", "p"))
        return (length(a) + length(b)) / 2 + R.POLY_SPACE if shared_row else 0.0
    if a.is_gate or b.is_gate:
        return length(a if a.is_gate else b) / 2 + R.LICON_SPACE_SC_GATE + R.LICON / 2
    return BREAK
