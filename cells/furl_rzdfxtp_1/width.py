import json
import os
import re
import sys
from unittest import mock

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db

import furl_rzdfxtp_1 as cell
import order
from furl import compact, pcells, template as T
from furl.layers import LAYERS

# the kit's flip-flops and latch beside which furl_rzdfxtp_1's density is put
KIT_FLOPS = ("dfxtp_1", "dfrtp_1", "sdfxtp_1", "dfbbp_1", "edfxtp_1", "sdfbbp_1", "dlxtp_1")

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


def kit_file(*parts):
    """A file of the kit's sky130_fd_sc_hd under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise pcells.RuleError("PDK_ROOT is not set")
    return os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", *parts)


def gates(path, name):
    """(gates, gate positions) of cell NAME in the layout at PATH. A gate is poly over diffusion, one a FET
    finger. Gates whose x ranges overlap or touch, such as an n and a p gate on one poly or on poly that jogs by
    no more than its length, are one position."""
    if not os.path.isfile(path):
        raise pcells.RuleError(f"{path}: no such layout")
    layout = db.Layout()
    layout.read(path)
    top = layout.cell(name)
    if top is None:
        raise pcells.RuleError(f"{path}: no cell {name}")

    def region(layer):
        index = layout.find_layer(*LAYERS[layer])
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    ranges = sorted((g.bbox().left, g.bbox().right) for g in (region("poly") & region("diff")).each())
    if not ranges:
        raise pcells.RuleError(f"{path}: {name} has no gate")
    positions, end = 0, None
    for left, right in ranges:
        if end is None or left > end:
            positions += 1
            end = right
        else:
            end = max(end, right)
    return len(ranges), positions


def lef_width(path, name):
    """The width in um of macro NAME in the LEF at PATH, from its SIZE line."""
    if not os.path.isfile(path):
        raise pcells.RuleError(f"{path}: no such LEF")
    m = re.search(rf"^MACRO {re.escape(name)}\n(?:(?!^END {re.escape(name)}$).)*?^\s*SIZE (\S+) BY \S+ ;",
                  open(path).read(), re.M | re.S)
    if not m:
        raise pcells.RuleError(f"{path}: no SIZE for macro {name}")
    return float(m.group(1))


def density(gds, lef, name):
    """Cell NAME's width (from LEF) per gate and per gate position (from GDS)."""
    (count, positions), w = gates(gds, name), lef_width(lef, name)
    return {"cell": name, "width_um": w, "gates": count, "um_per_gate": round(w / count, 3),
            "gate_positions": positions, "um_per_position": round(w / positions, 3)}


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
        # the drawn flop's width a gate and a gate position beside the kit's flip-flops
        rows = [density(os.path.join("build", "gds", f"{cell.NAME}.gds"), os.path.join("lef", f"{cell.NAME}.lef"),
                        cell.NAME)]
        gds, lef = kit_file("gds", "sky130_fd_sc_hd.gds"), kit_file("lef", "sky130_fd_sc_hd.lef")
        rows += [density(gds, lef, f"sky130_fd_sc_hd__{name}") for name in KIT_FLOPS]
        print("\n".join(json.dumps(row) for row in rows))
    else:
        main(int(sys.argv[1]) if len(sys.argv) > 1 else 8)
