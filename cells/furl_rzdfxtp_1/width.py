import json
import os
import sys
from unittest import mock

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import furl_rzdfxtp_1 as cell
from furl import compact, rules as R, template as T

# (what is left out, patches of the compactor that leave it out); each is a bound, not a drawable cell
RELAXED = [
    ("li.3 between the columns' li1", {"RULES": {**compact.RULES, ("li1", "li1"): 0.0}}),
    ("poly.2 between the columns' poly", {"RULES": {**compact.RULES, ("poly", "poly"): 0.0}}),
    ("m1.2 and ct.2 between landings", {"RULES": {**compact.RULES, ("met1", "met1"): 0.0,
                                                   ("mcon", "mcon"): 0.0}}),
]


def placed():
    """The drawn order with the drawn tracks and pads."""
    c = compact.CompactCell(T.RowCell("study", 1, pad_rows=2), cell.columns())
    tracks, pads = cell.choices()
    c.route(tracks=tracks)
    c.place(fixed=pads)
    return c


def bound(workers):
    """The drawn order's width with its tracks and pads chosen again by CP-SAT, as order.py solve does, under
    the compactor's rules as patched at the time of the call."""
    import order
    return order.placed_width(cell.ORDER, order.SOLVE_CONFLICTS, workers)[0]


def least_pitch(a, b):
    """Centre to centre of two neighbouring columns by the rules of their gates and contacts alone."""
    def length(col):
        return max(g.l for g in (col.n, col.p) if isinstance(g, compact.G))
    if a.is_gate and b.is_gate:
        shared_row = any(isinstance(getattr(a, r), compact.G) and isinstance(getattr(b, r), compact.G)
                         for r in ("n", "p"))
        return (length(a) + length(b)) / 2 + R.POLY_SPACE if shared_row else 0.0
    if a.is_gate or b.is_gate:
        return length(a if a.is_gate else b) / 2 + R.LICON_SPACE_SC_GATE + R.LICON / 2
    return compact.BREAK


def main(workers):
    c = placed()
    cols = c.columns
    pitch = [least_pitch(a, b) for a, b in zip(cols, cols[1:])]
    breaks = sum(1 for a, b in zip(cols, cols[1:]) if not a.is_gate and not b.is_gate)
    rows = {"columns": len(cols), "gate_columns": sum(col.is_gate for col in cols), "diffusion_breaks": breaks,
            "least_pitch_sum_um": round(sum(pitch), 3), "drawn_um": c.right, "sites": c.sites()}
    for name, patch in RELAXED:
        with mock.patch.multiple(compact, **patch):
            rows[f"without {name}_um"] = bound(workers)
    print(json.dumps(rows, indent=1))


if __name__ == "__main__":
    main(int(sys.argv[1]) if len(sys.argv) > 1 else 8)
