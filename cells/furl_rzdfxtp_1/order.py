"""The order of furl_rzdfxtp_1's chains (ORDER in the generator) and the met1 tracks and pads for it
(choices.json beside it), in steps that run apart from the build:

    order.py anneal SEED STEPS WIRE_COST    anneal ORDER on the quick estimate; prints the order found
    order.py rank WORKERS FILE              place each order of JSON-lines FILE by CP-SAT, narrowest first
    order.py moves WORKERS FILE             every single move of FILE's first order, each placed by CP-SAT
    order.py solve                          tracks and pads for ORDER by CP-SAT; writes choices.json
    order.py cuts SEED STEPS                anneal for the fewest nets across one cut; prints the order found

An order is a list of (chain or form, mirrored, split pairs swapped)."""
import json
import math
import os
import random
import sys
from concurrent.futures import ProcessPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import furl_rzdfxtp_1 as cell
from furl import compact, solve, template as T

ROUTE_STEPS = 3000          # track assignments that the compactor's router tries for one order
TRACK_COUNT = len(compact.TRACKS)
CROWDING = 3.0              # um of estimate for each column where one wire more than the tracks would cross
TEMPERATURE = 1.5           # um, at the first step of the anneal, falling straight to 0.01 at the last
TRIAL_CONFLICTS = 20000     # CP-SAT conflicts for one order in rank and moves
SOLVE_CONFLICTS = 400000    # and for the drawn order in solve, on one worker so that a run repeats
# pad offsets that CP-SAT may take: every 0.025 um while the pad still overlaps its gate
PAD_OFFSETS = tuple(round(-0.2 + 0.025 * k, 3) for k in range(17))
# the main flop's nets from the slave's gate to Q, whose wiring solve keeps short once the sites are fixed,
# because CLK to Q grows with their capacitance
MAIN_PATH = ("main_q", "slave_n")


def wire_spans(c):
    """{net: (first, last column of its terminals)} of the nets of compact cell C that span columns."""
    at = {}
    for t in c._terminals():
        at.setdefault(t.net, set()).add(t.column)
    return {net: (min(columns), max(columns)) for net, columns in at.items() if len(columns) > 1}


def estimate(order, wire_cost=0.005):
    """Quick estimate of ORDER's width in um: the columns at their least pitch, WIRE_COST um for each column
    that a wire spans, and more where more wires cross a column than there are tracks."""
    c = compact.CompactCell(T.RowCell("trial", 1, pad_rows=2), cell.columns(order))
    cols = c.columns
    pitch = sum(compact.least_pitch(a, b) for a, b in zip(cols, cols[1:]))
    crossing = [0] * len(cols)
    length = 0
    for a, b in wire_spans(c).values():
        length += b - a
        for k in range(a, b + 1):
            crossing[k] += 1
    over = sum(max(0, n - TRACK_COUNT) for n in crossing)
    return pitch + CROWDING * over + wire_cost * length


def most_across(spans, cuts, count):
    """(most nets across one cut, most nets across one column) of COUNT columns. SPANS {net: (first, last
    column of its terminals)}; CUTS {column: the net that the cut joins}. A net is across a column that lies
    strictly between its first and last terminal, and is not counted across its own cut."""
    cut = every = 0
    for i in range(count):
        across = [net for net, (a, b) in spans.items() if a < i < b]
        every = max(every, len(across))
        if i in cuts:
            cut = max(cut, len([net for net in across if net != cuts[i]]))
    return cut, every


def crossings(columns):
    """most_across of COLUMNS, a list of (n, p), drawn by the compactor. A cut is a contact column whose n and p
    diffusion hold one signal net, joined by li1 across the channel, so that no other net's li1 passes it
    there."""
    c = compact.CompactCell(T.RowCell("trial", 1, pad_rows=2), columns)
    cuts = {t.column: t.net for t in c._terminals() if t.kind == "full"}
    return most_across(wire_spans(c), cuts, len(c.columns))


def cut_anneal(seed, steps, start=None):
    """((nets across the busiest cut, across the busiest column), order) of the order with the fewest nets
    across one cut, then across one column, met in STEPS annealing moves from START (default ORDER). Each net
    across a cut takes met1 there in any one-row drawing, since li1 joins the cut's two diffusions."""
    rng = random.Random(seed)
    order = [tuple(item) for item in (start or cell.ORDER)]

    def cost(o):
        cut, every = crossings(cell.columns(o))
        return cut + every / 100, (cut, every)

    here, figures = cost(order)
    best = (here, figures, order)
    for k in range(steps):
        trial = move(rng, order)
        w, f = cost(trial)
        temperature = 1.0 * (1 - k / steps) + 0.01
        if w <= here or rng.random() < math.exp(-(w - here) / temperature):
            order, here, figures = trial, w, f
            if here < best[0]:
                best = (here, figures, order)
    return best[1], best[2]


def placed_width(order, conflicts=TRIAL_CONFLICTS, workers=1, any_row=True, short=()):
    """ORDER's width in um with tracks and pads chosen by CP-SAT, and those choices; an order whose wires the
    compactor's router cannot route has no width. With SHORT, the span of those nets is kept least at the
    sites found."""
    try:
        c = compact.CompactCell(T.RowCell("trial", 1, pad_rows=2), cell.columns(order))
        c.route(steps=ROUTE_STEPS)
        c.place(beam=1)
        model = solve.Model(c, any_row=any_row, offsets=PAD_OFFSETS)
        model.hint(c)
        tracks, pads, x_last = model.solve(workers=workers, conflicts=conflicts, short=short)
    except compact.RouteError:
        return float("inf"), None
    right = compact.R.snap(x_last + compact.CONTACT_DIFF_HALF + T.SIDE_KEEPOUT)
    return right, (tracks, pads)


def move(rng, order):
    """Swap two chains, mirror one, swap its split pairs, move one elsewhere, turn a run of chains round, or
    draw a chain in another of its forms."""
    trial = order[:]
    kind = rng.randrange(6)
    if kind == 0:
        i, j = rng.sample(range(len(trial)), 2)
        trial[i], trial[j] = trial[j], trial[i]
    elif kind == 1:
        i = rng.randrange(len(trial))
        trial[i] = (trial[i][0], not trial[i][1], trial[i][2])
    elif kind == 2:
        i = rng.randrange(len(trial))
        trial[i] = (trial[i][0], trial[i][1], not trial[i][2])
    elif kind == 3:
        item = trial.pop(rng.randrange(len(trial)))
        trial.insert(rng.randrange(len(trial) + 1), item)
    elif kind == 4:
        i, j = sorted(rng.sample(range(len(trial) + 1), 2))
        trial[i:j] = [(name, not mirrored, swapped) for name, mirrored, swapped in reversed(trial[i:j])]
    else:
        i = rng.randrange(len(trial))
        name, mirrored, swapped = trial[i]
        others = [form for form in cell.FORMS.get(cell.form_of(name), ()) if form != name]
        if others:
            trial[i] = (rng.choice(others), mirrored, swapped)
    return trial


def anneal(seed, steps, wire_cost=0.005, start=None):
    """The order of least estimate met in STEPS annealing moves from START (default ORDER)."""
    rng = random.Random(seed)
    order = [tuple(item) for item in (start or cell.ORDER)]
    here = estimate(order, wire_cost)
    best = (here, order)
    for k in range(steps):
        trial = move(rng, order)
        w = estimate(trial, wire_cost)
        temperature = TEMPERATURE * (1 - k / steps) + 0.01
        if w <= here or rng.random() < math.exp(-(w - here) / temperature):
            order, here = trial, w
            if here < best[0]:
                best = (here, order)
    return best


def single_moves(order):
    """Every order one move away from ORDER: a chain mirrored, its split pairs swapped or drawn in another form,
    or two neighbours swapped."""
    out = []
    for i, (name, mirrored, swapped) in enumerate(order):
        others = [form for form in cell.FORMS.get(cell.form_of(name), ()) if form != name]
        for item in [(name, not mirrored, swapped), (name, mirrored, not swapped)] + [
                (form, mirrored, swapped) for form in others]:
            out.append(order[:i] + [item] + order[i + 1:])
    for i in range(len(order) - 1):
        out.append(order[:i] + [order[i + 1], order[i]] + order[i + 2:])
    return out


def rank(orders, workers):
    """[(width, order)] of ORDERS placed by CP-SAT, narrowest first."""
    orders = [[tuple(item) for item in order] for order in orders]
    if workers > 1:
        with ProcessPoolExecutor(workers) as pool:
            widths = [w for w, _ in pool.map(placed_width, orders)]
    else:
        widths = [placed_width(order)[0] for order in orders]
    return sorted(zip(widths, orders), key=lambda item: item[0])


def solve_drawn(path=cell.CHOICES):
    """Tracks and pads for ORDER, written to PATH for the generator."""
    right, (tracks, pads) = placed_width(cell.ORDER, SOLVE_CONFLICTS, short=MAIN_PATH)
    pads = sorted([i, key, value] for (i, key), value in pads.items())
    lines = [f'"generated_by": "cells/furl_rzdfxtp_1/order.py solve; do not edit"', f'"width_um": {right}',
             '"order": [\n' + ",\n".join(json.dumps(list(item)) for item in cell.ORDER) + "]",
             '"columns": [\n' + ",\n".join(json.dumps(col) for col in cell.plain(cell.columns())) + "]",
             '"tracks": ' + json.dumps(dict(sorted(tracks.items()))),
             '"pads": [\n' + ",\n".join(json.dumps(item) for item in pads) + "]"]
    with open(path, "w") as f:
        f.write("{\n" + ",\n".join(lines) + "\n}\n")
    return right


def _orders(path):
    with open(path) as f:
        return [json.loads(line)["order"] for line in f if line.startswith("{")]


if __name__ == "__main__":
    if sys.argv[1] == "anneal":
        w, found = anneal(int(sys.argv[2]), int(sys.argv[3]), float(sys.argv[4]))
        print(json.dumps({"estimate_um": round(w, 3), "order": found}))
    elif sys.argv[1] in ("rank", "moves"):
        orders = _orders(sys.argv[3])
        orders = single_moves([tuple(item) for item in orders[0]]) if sys.argv[1] == "moves" else orders
        for w, order in rank(orders, int(sys.argv[2])):
            print(json.dumps({"width_um": w, "order": order}), flush=True)
    elif sys.argv[1] == "solve":
        print(json.dumps({"width_um": solve_drawn()}))
    elif sys.argv[1] == "cuts":
        (cut, every), found = cut_anneal(int(sys.argv[2]), int(sys.argv[3]))
        print(json.dumps({"seed": int(sys.argv[2]), "steps": int(sys.argv[3]), "drawn": crossings(cell.columns()),
                          "nets_across_a_cut": cut, "nets_across_a_column": every, "order": found}))
    else:
        sys.exit(__doc__)
