import json
import os
import sys
from unittest import mock

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import furl_rzdfxtp_1 as cell
import order
from furl import compact, density, template as T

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
    return order.placed_width(cell.ORDER, order.SOLVE_CONFLICTS, workers)[0]


def tracks_in_use(c):
    """The most met1 tracks that the wires of C, a routed and placed compact cell, take at one x."""
    return max(len({c.track[net] for net, (a, b) in c.span.items() if a <= i <= b})
               for i in range(len(c.columns)))


def main(workers):
    c = placed()
    cols = c.columns
    pitch = [compact.least_pitch(a, b) for a, b in zip(cols, cols[1:])]
    breaks = sum(1 for a, b in zip(cols, cols[1:]) if not a.is_gate and not b.is_gate)
    rows = {"columns": len(cols), "gate_columns": sum(col.is_gate for col in cols), "diffusion_breaks": breaks,
            "least_pitch_sum_um": round(sum(pitch), 3), "drawn_um": c.right, "sites": c.sites(),
            "met1_tracks_at_widest_x": tracks_in_use(c)}
    if workers == 0:
        print(json.dumps(rows, indent=1))
        return
    for name, patch in RELAXED:
        with mock.patch.multiple(compact, **patch):
            rows[f"without {name}_um"] = bound(workers)
    print(json.dumps(rows, indent=1))


if __name__ == "__main__":
    if sys.argv[1:2] == ["kit"]:
        # the drawn flop beside the kit's flip-flops
        gds = os.path.join(density.ROOT, "build", "gds", f"{cell.NAME}.gds")
        print(density.table([density.measure(gds, cell.NAME)] + density.kit_rows()))
    else:
        main(int(sys.argv[1]) if len(sys.argv) > 1 else 8)
