"""The met1 tracks, pad offsets and pad rows of a compact cell, chosen together by CP-SAT for the least width.

The compactor's own route and place choose tracks first and then pads column by column. Here every choice is
a variable of one model, with the compactor's shapes and rules between them: two shapes of columns within its
window that come nearer in y than their rule push the later column right, by as much as the compactor would.
The result is replayed by the compactor (route with the tracks, place with the pads), which draws the cell."""
from itertools import combinations, product

from ortools.sat.python import cp_model

from . import compact
from . import rules as R

NM = 1000


def _nm(v):
    return int(round(v * NM))


def domains(cell):
    """{net: tracks} that route() may give each wire, from the kinds of its terminals."""
    out = {}
    for name, ts in cell.wires.items():
        order = list(cell.REACH[ts[0].kind])
        for t in ts[1:]:
            order = [k for k in order if k in cell.REACH[t.kind]]
        out[name] = order
    return out


class Model:
    """The choices of CELL, a CompactCell that has been routed once (its wires and spans are the model's)."""

    def __init__(self, cell, window=compact.WINDOW, any_row=True, offsets=compact.OFFSETS,
                 rows=(compact.LO, compact.HI)):
        self.cell, self.window, self.offsets, self.rows = cell, window, tuple(offsets), tuple(rows)
        self.dom = domains(cell)
        self.terms = {}
        for name, ts in cell.wires.items():
            for t in ts:
                self.terms.setdefault(t.column, []).append(t)
        self.m = cp_model.CpModel()
        m, cols = self.m, cell.columns
        self.x = [m.NewIntVar(0, 20000, f"u{i}") for i in range(len(cols))]   # x in 5 nm steps
        self.tb = {n: {k: m.NewBoolVar(f"t_{n}_{k}") for k in d} for n, d in self.dom.items()}
        for n, lits in self.tb.items():
            m.AddExactlyOne(lits.values())
        self.off, self.pad_y = {}, {}   # each gate's pad offset, and {row: literal}
        for i, col in enumerate(cols):
            if col.is_gate:
                (row,) = cell.pad_row[i]
                self.off[i] = (row, m.NewIntVarFromDomain(
                    cp_model.Domain.FromValues([_nm(v) // 5 for v in self.offsets]), f"o{i}"))
                # a shared gate's pad may take either row; with ANY_ROW so may an n-only or p-only gate's,
                # whose poly then crosses the channel to it
                if row == "both" or any_row:
                    self.pad_y[i] = {y: m.NewBoolVar(f"row{i}_{y}") for y in self.rows}
                    m.AddExactlyOne(self.pad_y[i].values())
        # the shapes of each column under its choices, through the compactor's own; its route is kept
        routed = cell.reach, cell.wire_of
        self.shapes = [self._column(i) for i in range(len(cols))]
        cell.reach, cell.wire_of = routed
        self._rules()

    # VARIABLES OF A COLUMN
    def _vars(self, i):
        out = []
        if i in self.off:
            out.append(("off", self.off[i][0]))
        if i in self.pad_y:
            out.append(("row", None))
        for t in self.terms.get(i, ()):
            out.append(("track", t.net))
        return out

    def _values(self, var):
        kind, key = var
        if kind == "off":
            return self.offsets
        if kind == "row":
            return self.rows
        return tuple(self.dom[key])

    def _lit(self, i, var, value):
        kind, key = var
        if kind == "row":
            return self.pad_y[i][value]
        return self.tb[key][value]

    def _shapes_at(self, i, assignment):
        """Column i's shapes with its variables at ASSIGNMENT, through the compactor's own _shapes, which read
        the tracks that each terminal reaches from the cell."""
        c = self.cell
        offsets, reach, wire_of = {}, {}, {}
        for (kind, key), value in assignment.items():
            if kind == "off":
                offsets[(i, key)] = value
            elif kind == "row":
                offsets[(i, "row")] = value
        for t in self.terms.get(i, ()):
            k = assignment[("track", t.net)]
            reach.setdefault((i, t.kind), set()).add(k)
            wire_of[((i, t.kind), k)] = t.net
        c.reach, c.wire_of = reach, wire_of
        return c._shapes(i, offsets)

    def _column(self, i):
        """Column i's shapes, each (table {dependent values: (layer, x0, x1, y0, y1, net)}, dependent
        variables, moves with the pad offset)."""
        variables = self._vars(i)
        every = {}
        for values in product(*(self._values(v) for v in variables)):
            every[values] = self._shapes_at(i, dict(zip(variables, values)))
        counts = {len(s) for s in every.values()}
        if len(counts) != 1:
            raise compact.RouteError(f"column {i} has {sorted(counts)} shapes under different choices")
        base = next(iter(every))
        out = []
        for k in range(counts.pop()):
            deps, moves = [], False
            for vi, var in enumerate(variables):
                for value in self._values(var):
                    trial = list(base)
                    trial[vi] = value
                    a, b = every[base][k], every[tuple(trial)][k]
                    if var[0] == "off":
                        moves = moves or a[1] != b[1]
                        same = a[0] == b[0] and a[3:] == b[3:]
                    else:
                        same = a == b
                    if not same and vi not in deps:
                        deps.append(vi)
            off_i = next((vi for vi, v in enumerate(variables) if v[0] == "off"), None)
            table = {}
            for values, shapes in every.items():
                layer, x0, x1, y0, y1, net = shapes[k]
                if moves:
                    x0, x1 = x0 - values[off_i], x1 - values[off_i]
                key = tuple(values[d] for d in deps)
                geometry = (layer, _nm(x0), _nm(x1), _nm(y0), _nm(y1), net)
                if table.setdefault(key, geometry) != geometry:
                    raise compact.RouteError(f"column {i}'s shape {k} depends on its choices in more than one way")
            out.append((table, [variables[d] for d in deps], moves))
        return out

    # RULES
    def _rules(self):
        m, c, cols = self.m, self.cell, self.cell.columns
        m.Add(self.x[0] == _nm(compact.T.SIDE_KEEPOUT + compact.CONTACT_DIFF_HALF) // 5)
        for i in range(1, len(cols)):
            # columns keep their order, as in the compactor, but for an n-only and a p-only gate side by side
            apart = c._apart(i - 1, i)
            if not apart:
                m.Add(self.x[i] >= self.x[i - 1])
            m.Add(self.x[-1] >= self.x[i])
            for j in range(max(0, i - self.window), i):
                for a in self.shapes[j]:
                    for b in self.shapes[i]:
                        self._pair(j, a, i, b)
            for j in c.diffusion_breaks(i):
                m.Add(5 * (self.x[i] - self.x[j]) >= _nm(compact.BREAK))
        # met1: wires whose spans meet take two tracks; one that ends before another starts on its track
        # leaves m1.2 between their landings
        gap = _nm(2 * compact.MET1_END + R.MET1_SPACE)
        for a, b in combinations(sorted(c.span), 2):
            (a0, a1), (b0, b1) = c.span[a], c.span[b]
            common = [k for k in self.dom[a] if k in self.dom[b]]
            if a0 <= b1 and b0 <= a1:
                for k in common:
                    m.AddBoolOr([self.tb[a][k].Not(), self.tb[b][k].Not()])
                continue
            (first, end), (then, start) = ((a, a1), (b, b0)) if a1 < b0 else ((b, b1), (a, a0))
            for k in common:
                m.Add(5 * (self.x[start] + self._pad(then, start) - self.x[end] - self._pad(first, end)) >= gap) \
                    .OnlyEnforceIf([self.tb[a][k], self.tb[b][k]])
        # an n and a p contact of one column: the n wire below the p wire with a track between, as route has it
        for i, ts in self.terms.items():
            kinds = {t.kind: t.net for t in ts}
            if "n" in kinds and "p" in kinds:
                n, p = kinds["n"], kinds["p"]
                m.Add(sum(k * v for k, v in self.tb[n].items()) + 2
                      <= sum(k * v for k, v in self.tb[p].items()))

    def _pad(self, net, i):
        """The pad offset of NET's terminal at column i (in 5 nm steps), or 0 for a contact."""
        t = next(t for t in self.cell.wires[net] if t.column == i)
        return self.off[i][1] if t.kind in ("lo", "hi", "join") else 0

    def _pair(self, j, a, i, b):
        """Shape A of column j and shape B of column i > j: x_i >= x_j + the compactor's need between them."""
        m = self.m
        table_a, deps_a, moves_a = a
        table_b, deps_b, moves_b = b
        need = {}
        for ka, (la, ax0, ax1, ay0, ay1, anet) in table_a.items():
            for kb, (lb, bx0, bx1, by0, by1, bnet) in table_b.items():
                rule = compact.RULES.get((la, lb))
                if rule is None or (la == lb == "met1" and anet == bnet):
                    continue
                rule = _nm(rule)
                if by0 >= ay1 + rule or ay0 >= by1 + rule:
                    continue
                need.setdefault(ax1 + rule - bx0, []).append((ka, kb))
        for d, combos in need.items():
            expr = 5 * (self.x[i] - self.x[j])
            if moves_b:
                expr = expr + 5 * self.off[i][1]
            if moves_a:
                expr = expr - 5 * self.off[j][1]
            every = len(combos) == len(table_a) * len(table_b)
            if every:
                m.Add(expr >= d)
                continue
            lit = m.NewBoolVar("")
            m.Add(expr >= d).OnlyEnforceIf(lit)
            for ka, kb in combos:
                clause = [self._lit(j, v, val).Not() for v, val in zip(deps_a, ka)]
                clause += [self._lit(i, v, val).Not() for v, val in zip(deps_b, kb)]
                m.AddBoolOr(clause + [lit])

    # SOLVING
    def hint(self, cell):
        """Start from CELL's own route and placement."""
        for n, k in cell.track.items():
            for kk, v in self.tb[n].items():
                self.m.AddHint(v, kk == k)
        for i, col in enumerate(cell.columns):
            self.m.AddHint(self.x[i], _nm(col.x) // 5)
        for i, (row, var) in self.off.items():
            self.m.AddHint(var, _nm(cell.offsets.get((i, row), 0.0)) // 5)
            if i in self.pad_y:
                default = compact.HI if row == "p" else compact.LO
                y = cell.offsets.get((i, "row"), default)
                for value, v in self.pad_y[i].items():
                    self.m.AddHint(v, value == y)

    def solve(self, workers=1, seed=1, conflicts=None, short=()):
        """(tracks {net: track}, pads {(column, row): offset or pad row}, x of the last column in um) of the
        narrowest cell found in at most CONFLICTS conflicts, and among those of its sites the one whose SHORT
        nets span the least. One worker with a fixed seed and a count of conflicts repeats its result; several
        workers search faster but may not."""
        m = self.m
        m.Minimize(self.x[-1])
        s = self._run(m, workers, seed, conflicts)
        if short:
            # the sites found, then the least span of the short nets within them
            sites = -(-(5 * s.Value(self.x[-1]) + _nm(compact.CONTACT_DIFF_HALF + compact.T.SIDE_KEEPOUT))
                      // _nm(R.SITE_W))
            m.Add(5 * self.x[-1] + _nm(compact.CONTACT_DIFF_HALF + compact.T.SIDE_KEEPOUT) <= sites * _nm(R.SITE_W))
            spans = []
            for net in short:
                at = [self.x[t.column] for t in self.cell.wires.get(net, ())]
                if len(at) > 1:
                    lo, hi = m.NewIntVar(0, 20000, ""), m.NewIntVar(0, 20000, "")
                    m.AddMinEquality(lo, at)
                    m.AddMaxEquality(hi, at)
                    spans.append(hi - lo)
            self._keep(s)
            m.Minimize(sum(spans))
            s = self._run(m, workers, seed, conflicts)
        tracks = {n: next(k for k, v in lits.items() if s.Value(v)) for n, lits in self.tb.items()}
        pads = {}
        for i, (row, var) in self.off.items():
            pads[(i, row)] = s.Value(var) * 5 / NM
            if i in self.pad_y:
                pads[(i, "row")] = next(y for y, v in self.pad_y[i].items() if s.Value(v))
        return tracks, pads, s.Value(self.x[-1]) * 5 / NM

    def _keep(self, s):
        """The solution of solver S as the hint of the next solve."""
        self.m.ClearHints()
        for v in self.x:
            self.m.AddHint(v, s.Value(v))
        for lits in self.tb.values():
            for v in lits.values():
                self.m.AddHint(v, s.Value(v))
        for _, v in self.off.values():
            self.m.AddHint(v, s.Value(v))
        for lits in self.pad_y.values():
            for v in lits.values():
                self.m.AddHint(v, s.Value(v))

    @staticmethod
    def _run(m, workers, seed, conflicts):
        s = cp_model.CpSolver()
        s.parameters.num_workers = workers
        s.parameters.random_seed = seed
        if conflicts is not None:
            s.parameters.max_number_of_conflicts = conflicts
        status = s.Solve(m)
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            raise compact.RouteError(f"CP-SAT found no choice of tracks and pads ({s.StatusName(status)})")
        return s
