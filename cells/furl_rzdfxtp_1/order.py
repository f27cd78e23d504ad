import json
import os
import random
import sys
from concurrent.futures import ProcessPoolExecutor
from functools import partial

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import furl_rzdfxtp_1 as cell
from furl import compact, template as T

ROUTE_STEPS = 3000          # track assignments tried for one order


# the main flop's nets from the slave's gate to Q, whose wiring the search keeps short once the sites are
# fixed, because CLK to Q grows with their capacitance
MAIN_PATH = ("main_q", "slave_n")
SWEEP_KEPT = 42             # block moves of the trial beam that the sweep places again at the drawn beam


def width(order, beam=1):
    """(sites, met1 length of the main path's nets in um) of ORDER placed with BEAM partial placements; an
    order that does not route has no width. A beam of one is quick and a little wider than the drawn cell."""
    try:
        c = compact.CompactCell(T.RowCell("trial", 1, pad_rows=2), cell.columns(order))
        c.route(steps=ROUTE_STEPS)
        c.place(beam=beam)
    except compact.RouteError:
        return (float("inf"), float("inf"))
    length = 0.0
    for net in MAIN_PATH:
        xs = [c.columns[t.column].x for t in c.wires.get(net, ())]
        length += max(xs) - min(xs) if xs else 0.0
    return (c.sites(), round(length, 3))


def _move(rng, order):
    """Swap two chains, mirror one, swap its split pairs, move one elsewhere, or turn a run of chains round."""
    trial = order[:]
    move = rng.randrange(5)
    if move == 0:
        i, j = rng.sample(range(len(trial)), 2)
        trial[i], trial[j] = trial[j], trial[i]
    elif move == 1:
        i = rng.randrange(len(trial))
        trial[i] = (trial[i][0], not trial[i][1], trial[i][2])
    elif move == 2:
        i = rng.randrange(len(trial))
        trial[i] = (trial[i][0], trial[i][1], not trial[i][2])
    elif move == 3:
        item = trial.pop(rng.randrange(len(trial)))
        trial.insert(rng.randrange(len(trial) + 1), item)
    else:
        i, j = sorted(rng.sample(range(len(trial) + 1), 2))
        trial[i:j] = [(name, not mirrored, swapped) for name, mirrored, swapped in reversed(trial[i:j])]
    return trial


def block_moves(order, longest=3):
    """Every run of one to LONGEST chains of ORDER moved to every other place, as it is or turned round."""
    for k in range(1, longest + 1):
        for i in range(len(order) - k + 1):
            run, rest = order[i:i + k], order[:i] + order[i + k:]
            turned = [(name, not mirrored, swapped) for name, mirrored, swapped in reversed(run)]
            for j in range(len(rest) + 1):
                if j != i:
                    yield rest[:j] + run + rest[j:]
                yield rest[:j] + turned + rest[j:]


def _triples(order):
    """ORDER with each chain as (name, mirrored, swapped)."""
    return [(name, mirrored, bool(swapped) and swapped[0]) for name, mirrored, *swapped in order]


def sweep(workers):
    """The block move of the drawn order with the fewest sites and then the shortest main path, both at the
    drawn beam. Every move is placed at the trial beam first, and the SWEEP_KEPT of them with the shortest
    main path among those no wider than the drawn order there are placed again at the drawn beam."""
    order = _triples(cell.ORDER)
    moves = list(block_moves(order))
    drawn = partial(width, beam=compact.BEAM)
    with ProcessPoolExecutor(workers) as pool:
        first = list(pool.map(width, moves, chunksize=20))
        limit = width(order)[0]
        kept = sorted((w[1], i) for i, w in enumerate(first) if w[0] <= limit)[:SWEEP_KEPT]
        again = list(pool.map(drawn, [moves[i] for _, i in kept]))
    here, best = drawn(order), order
    for w, (_, i) in zip(again, kept):
        if w < here:
            here, best = w, moves[i]
    print(json.dumps({"moves": len(moves), "sites": here[0], "main_path_um": here[1], "order": best}))


def main(seed, restarts, steps, beam=1):
    rng = random.Random(seed)
    best = None
    for r in range(restarts):
        order = _triples(best[1] if best else cell.ORDER)
        # each restart after the first starts from the best order after a few random moves
        for _ in range(5 if r else 0):
            order = _move(rng, order)
        here = width(order, beam)
        # keep a move that leaves the cell no wider and, at the same sites, its main path no longer
        for _ in range(steps):
            trial = _move(rng, order)
            w = width(trial, beam)
            if w <= here:
                order, here = trial, w
        # each better result as JSON
        if best is None or here < best[0]:
            best = (here, order)
            print(json.dumps({"restart": r, "sites": here[0], "main_path_um": here[1], "order": order}),
                  flush=True)


if __name__ == "__main__":
    if sys.argv[1] == "sweep":
        sweep(int(sys.argv[2]))
    else:
        main(*map(int, sys.argv[1:5]))
