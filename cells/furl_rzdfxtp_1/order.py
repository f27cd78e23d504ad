import json
import os
import random
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import furl_rzdfxtp_1 as cell
from furl import compact, template as T

ROUTE_STEPS = 3000          # track assignments tried for one order
TRIAL_BEAM = 1              # partial placements kept in a trial: quicker, a little wider than the drawn cell


def width(order):
    try:
        c = compact.CompactCell(T.RowCell("trial", 1, pad_rows=2), cell.columns(order))
        c.route(steps=ROUTE_STEPS)
        c.place(beam=TRIAL_BEAM)
        return c.right
    except compact.RouteError:
        return float("inf")


def main(seed, restarts, steps):
    rng = random.Random(seed)
    names = list(cell.stages())
    best = None
    for r in range(restarts):
        if r == 0:
            order = list(cell.ORDER)
        else:
            shuffled = names[:]
            rng.shuffle(shuffled)
            order = [(name, rng.random() < 0.5) for name in shuffled]
        here = width(order)
        # swap two stages or mirror one, and keep a move that leaves the cell no wider
        for _ in range(steps):
            trial = order[:]
            if rng.random() < 0.5:
                i, j = rng.sample(range(len(trial)), 2)
                trial[i], trial[j] = trial[j], trial[i]
            else:
                i = rng.randrange(len(trial))
                trial[i] = (trial[i][0], not trial[i][1])
            w = width(trial)
            if w <= here:
                order, here = trial, w
        # each better result as JSON
        if best is None or here < best[0]:
            best = (here, order)
            print(json.dumps({"restart": r, "width_um": here, "order": order}), flush=True)


if __name__ == "__main__":
    main(int(sys.argv[1]), int(sys.argv[2]), int(sys.argv[3]))
