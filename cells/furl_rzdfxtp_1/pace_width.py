import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from unittest import mock

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import furl_rzdfxtp_1 as cell
import order
from furl import compact, template as T
from furl.compact import G

USAGE = "usage: pace_width.py anneal SEED STEPS | place WORKERS FILE | draw FILE OUT.gds"
DRAWN_CHAINS = cell.chains  # kept, since the study patches cell.chains with its own


def pace_chains():
    """The drawn chains with the main path at dfxtp_1's widths and CLK buffered by two inverters as dfxtp_1's.
    The compactor draws no n FET over 0.42 um and no p FET over 0.64 um, so each wider device is fingers that add
    up to at least dfxtp_1's width: the master's forward inverter (0.64/0.75 um) as 0.42/0.42 um twice, the
    slave's (0.65/1.0 um) as 0.42/0.5 um twice, the output driver as drawn (0.84/1.0 um against 0.65/1.0 um).
    The second clock inverter's output clk_p takes CLK's place at the latches' gates."""
    parts = DRAWN_CHAINS()
    both, split, rail = cell.both, cell.split, cell.RAIL
    parts["clk_buf"] = [rail, both("clk_n", wp=0.64), ("clk_p", "clk_p")]
    parts["master_in"] = [rail, *split("clk_n", "clk_p"), both("D"), ("master_n", "master_n")]
    parts["master_fb"] = [rail, *split("clk_p", "clk_n"), both("restore_mux"), ("master_n", "master_n")]
    parts["master_inv"] = [rail, both("master_n"), ("master", "master"), both("master_n"), rail]
    parts["slave_gate"] = [("master", "master"), *split("clk_p", "clk_n"), ("main_q", "main_q")]
    parts["slave_fb"] = [("main_q", "main_q"), both("slave_n"), *split("clk_n", "clk_p"), rail]
    parts["slave_inv"] = [rail, both("main_q", wp=0.5), ("slave_n", "slave_n"), both("main_q", wp=0.5), rail]
    return parts


# the drawn order with clk_buf beside the CLK inverter, the start of the anneal
START = [item for item in cell.ORDER for item in ([item, ("clk_buf", False, False)]
                                                   if item[0] == "clk_inv" else [item])]


def devices(parts):
    """The number of gates (FET fingers) in PARTS, each of its forms counted once."""
    forms = {form for names in cell.FORMS.values() for form in names[1:]}
    return sum(isinstance(g, G) for name, chain in parts.items() if name not in forms for col in chain for g in col)


def anneal(seed, steps):
    with mock.patch.object(cell, "chains", pace_chains):
        return order.anneal(seed, steps, start=START)


def _placed(trial):
    with mock.patch.object(cell, "chains", pace_chains):
        return order.placed_width(trial)[0]


def place(orders, workers):
    """[(width um, order)] of ORDERS placed by CP-SAT as order.py rank does, narrowest first."""
    orders = [[tuple(item) for item in o] for o in orders]
    with ProcessPoolExecutor(workers) as pool:
        widths = list(pool.map(_placed, orders))
    return sorted(zip(widths, orders), key=lambda item: item[0])


def draw(trial, path):
    """Draw TRIAL, an order of the study's chains, with tracks and pads chosen by CP-SAT, into PATH; its sites."""
    trial = [tuple(item) for item in trial]
    with mock.patch.object(cell, "chains", pace_chains):
        right, choices = order.placed_width(trial)
        if choices is None:
            raise compact.RouteError("the order does not route")
        tracks, pads = choices
        c = compact.CompactCell(T.RowCell("pace_study", 1, pad_rows=2), cell.columns(trial))
        c.route(tracks=tracks)
        c.place(fixed=pads)
        rc = T.RowCell("pace_study", c.sites(), pad_rows=2)
        c.draw_into(rc)
    rc.write(path)
    return c.sites()


if __name__ == "__main__":
    if sys.argv[1] == "anneal":
        w, found = anneal(int(sys.argv[2]), int(sys.argv[3]))
        print(json.dumps({"estimate_um": round(w, 3), "order": found}))
    elif sys.argv[1] == "place":
        with open(sys.argv[3]) as f:
            orders = [json.loads(line)["order"] for line in f if line.startswith("{")]
        for w, o in place(orders, int(sys.argv[2])):
            print(json.dumps({"width_um": w, "sites": None if w == float("inf") else -(-round(w * 1000) // 460),
                              "order": o}), flush=True)
    elif sys.argv[1] == "draw":
        with open(sys.argv[2]) as f:
            first = next(json.loads(line)["order"] for line in f if line.startswith("{"))
        print(json.dumps({"sites": draw(first, sys.argv[3])}))
    else:
        sys.exit(USAGE)
