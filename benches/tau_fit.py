"""Regeneration time constants from the runs that benches/tau.mk leaves in $SIGNOFF_DIR (or the folder named on
the command line); doc/tau.rst gives the method. A missing or garbled file, a window with too few points or a
tau below LEAST_TAU fails with a non-zero exit."""
import argparse
import math
import os
import sys

import numpy as np

LOW = 1.5       # the window starts at 1.5 times the CLK to Q of the earliest capture
HIGH = 0.9      # and ends at 90% of the deepest capture's
LEAST = 4       # points that a fit needs in its window
LEAST_TAU = 0.1e-12  # a fitted tau below 0.1 ps is no regeneration but a flat or noisy curve, and fails
IC_LOW = 1e-3   # the second method's window on the growing difference, in volts
IC_HIGH = 30e-3
PERIOD = 10e-9  # the bench's period for the margin, with half of it high
FLOPS = ("rz", "sync2")  # furl_rzdfxtp_1 and stage 1 of furl_sync2_1, each measured beside dfxtp_1 ("kit")
SECOND_METHOD = ("rz",)  # flops whose runs include the second method, for the flop and dfxtp_1
LATCHES = ("master", "slave")
EDGES = ("rise", "fall")

# The sync2 master is judged at stage1_master_n, which follows D while CLK is low, so its earliest capture moves
# before CLK rises. Its first capture's delay is counted from D's mid-step instead, which lies clk after the
# offset because D's step and CLK's rise take the same edge time.
FOLLOWS_D = (("master", "sync2"),)


def cases(flop):
    """(latch, cell, edge) of the bench that measures FLOP, in print order."""
    return tuple((latch, cell, edge) for latch in LATCHES for cell in (flop, "kit") for edge in EDGES)


class FitError(Exception):
    pass


def read(text, name, needs=("steps", "bracket", "clk")):
    """A points file NAME as a dict: steps, bracket (low, high), clk (CLK's mid-rise), high (the slave's high
    time) where the file gives them, and ends, one a step: (end, CLK to Q or None) of a bisection's "step"
    lines or (end, code) of the second method's "ic" lines. Times are in seconds from the start of CLK's
    rise."""
    got = {"ends": []}
    kind = None
    for n, line in enumerate(text.splitlines(), 1):
        f = line.split()
        if not f:
            continue
        try:
            if f[0] in ("steps", "clk", "high") and len(f) == 2 and f[0] not in got:
                got[f[0]] = int(f[1]) if f[0] == "steps" else float(f[1])
            elif f[0] == "bracket" and len(f) == 3 and "bracket" not in got:
                got["bracket"] = (float(f[1]), float(f[2]))
            elif f[0] in ("step", "ic") and kind in (None, f[0]) and "end" not in got and int(f[1]) == len(got["ends"]):
                kind = f[0]
                if kind == "step" and f[2:3] == ["early"] and len(f) == 4:
                    got["ends"].append(("early", float(f[3])))
                elif kind == "step" and f[2:] == ["late"]:
                    got["ends"].append(("late", None))
                elif kind == "ic" and f[2] in ("high", "low") and len(f) == 4:
                    got["ends"].append((f[2], int(f[3])))
                else:
                    raise ValueError
            elif f[0] == "end" and len(f) == 1 and "end" not in got:
                got["end"] = True
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise FitError(f"{name} line {n} is not understood: {line!r}") from None
    missing = [k for k in needs + ("end",) if k not in got]
    if missing:
        raise FitError(f"{name} lacks its {', '.join(missing)} line")
    if len(got["ends"]) != got["steps"]:
        raise FitError(f"{name} has {len(got['ends'])} steps where the bisection ran {got['steps']}")
    return got


def read_ic(text, name):
    """The second method's points file NAME as (steps, [(end, code)])."""
    got = read(text, name, needs=("steps",))
    sides = {end for end, _ in got["ends"]}
    if sides != {"high", "low"}:
        raise FitError(f"{name}: the bisection never ended {'low' if 'high' in sides else 'high'}")
    return got["steps"], got["ends"]


def replay(bracket, clk, ends):
    """[(offset from CLK's mid-rise, CLK to Q)] of the early ends, and the metastable offset (the middle of the
    last bracket), by the deck's own arithmetic."""
    lo, hi = bracket
    points = []
    for end, clk_to_q in ends:
        mid = (lo + hi) / 2
        if end == "early":
            points.append((mid - clk, clk_to_q))
            lo = mid
        else:
            hi = mid
    return points, (lo + hi) / 2 - clk


def fit(points, meta, first=None):
    """(tau, points in the window) of the early ends POINTS about the metastable offset META. FIRST is the first
    capture's delay, by default its CLK to Q."""
    if not points:
        raise FitError("no step of the bisection captured the new value")
    if first is None:
        first = min(points)[1]
    if not first > 0:
        raise FitError(f"the first capture's delay is {first * 1e12:.1f} ps, so the window has no start")
    deepest = max(t for _, t in points)
    window = [(o, t) for o, t in points if LOW * first <= t <= HIGH * deepest and o != meta]
    if len(window) < LEAST:
        raise FitError(f"{len(window)} points lie between {LOW} times the first capture's CLK to Q "
                       f"({first * 1e12:.1f} ps) and {HIGH} times the deepest ({deepest * 1e12:.1f} ps)")
    x = np.array([-math.log(abs(o - meta)) for o, _ in window])
    y = np.array([t for _, t in window])
    tau = float(np.polyfit(x, y, 1)[0])
    if not tau >= LEAST_TAU:
        raise FitError(f"CLK to Q does not grow towards the metastable offset (slope {tau * 1e12:.3g} ps)")
    return tau, len(window)


def read_run(text, name):
    """(time, node difference) of one wrdata file NAME: a header of names, then rows of time and difference."""
    rows = []
    for n, line in enumerate(text.splitlines()[1:], 2):
        f = line.split()
        try:
            if len(f) != 2:
                raise ValueError
            rows.append([float(v) for v in f])
        except ValueError:
            raise FitError(f"{name} line {n} is not understood: {line!r}") from None
    if len(rows) < 2:
        raise FitError(f"{name} holds no run")
    a = np.array(rows)
    if np.any(np.diff(a[:, 0]) <= 0):
        raise FitError(f"{name}'s times do not increase")
    return a[:, 0], a[:, 1]


def fit_ic(high, low):
    """(tau, samples in the window) of the second method, from the (time, node difference) runs HIGH and LOW."""
    t = high[0]
    d = high[1] - np.interp(t, low[0], low[1])
    above = np.nonzero(d > IC_HIGH)[0]
    if not len(above):
        raise FitError(f"the two runs never part by {IC_HIGH * 1e3:g} mV")
    span = slice(0, above[0])
    keep = np.nonzero(d[span] >= IC_LOW)[0]
    if len(keep) < LEAST:
        raise FitError(f"{len(keep)} samples lie between {IC_LOW * 1e3:g} and {IC_HIGH * 1e3:g} mV apart")
    slope = float(np.polyfit(t[keep], np.log(d[keep]), 1)[0])
    if not slope > 0:
        raise FitError(f"the two runs do not part (slope {slope:.3g} per second)")
    return 1 / slope, len(keep)


def figures(runs, ics, flop="rz"):
    """The figures of the bench that measures FLOP as (name, value) in print order, from RUNS {(latch, cell, edge):
    points file text} and ICS {cell: (points file text, high.txt text, low.txt text)}, which only a flop in
    SECOND_METHOD reads."""
    cells = (flop, "kit")
    out, tau, meta_of, high = [], {}, {}, {}
    for latch, cell, edge in cases(flop):
        name = f"{latch}_{cell}_{edge}"
        got = read(runs[(latch, cell, edge)], f"{name}/points.txt")
        if latch == "slave":
            if "high" not in got:
                raise FitError(f"{name}/points.txt lacks its high line")
            high[cell] = max(high.get(cell, 0.0), got["high"])
        points, meta = replay(got["bracket"], got["clk"], got["ends"])
        first = None
        if (latch, cell) in FOLLOWS_D and points:
            offset, clk_to_out = min(points)
            first = clk_to_out - offset - got["clk"]
        try:
            t, count = fit(points, meta, first)
        except FitError as e:
            raise FitError(f"{name}: {e}") from None
        out += [(f"tau_{name}_ps", t * 1e12), (f"meta_{name}_ps", meta * 1e12), (f"fit_points_{name}", count)]
        tau[(cell, latch)] = max(tau.get((cell, latch), 0.0), t)
        meta_of[(latch, cell, edge)] = meta
    for latch in LATCHES:
        out += [(f"tau_{cell}_{latch}_ps", tau[(cell, latch)] * 1e12) for cell in cells]
        out.append((f"tau_{latch}_ratio", tau[(flop, latch)] / tau[("kit", latch)]))
    t_high = PERIOD / 2
    for cell in cells:
        setup = max(-meta_of[("master", cell, edge)] for edge in EDGES)
        margin = t_high / tau[(cell, "master")] + (PERIOD - t_high - setup) / tau[(cell, "slave")]
        out += [(f"high_{cell}_ps", high[cell] * 1e12), (f"setup_{cell}_ps", setup * 1e12),
                (f"margin_{cell}", margin)]
    for cell in cells if flop in SECOND_METHOD else ():
        points, high_run, low_run = ics[cell]
        read_ic(points, f"ic_{cell}/points.txt")
        t, count = fit_ic(read_run(high_run, f"ic_{cell}/high.txt"), read_run(low_run, f"ic_{cell}/low.txt"))
        out += [(f"tau_ic_{cell}_ps", t * 1e12), (f"ic_points_{cell}", count),
                (f"tau_methods_ratio_{cell}", t / tau[(cell, "master")])]
    return out


def load(folder, flop="rz"):
    """(runs, ics) for figures() from the runs in FOLDER of the bench that measures FLOP."""
    def text(*path):
        with open(os.path.join(folder, *path)) as f:
            return f.read()
    runs = {case: text("_".join(case), "points.txt") for case in cases(flop)}
    ics = {cell: tuple(text(f"ic_{cell}", name) for name in ("points.txt", "high.txt", "low.txt"))
           for cell in ((flop, "kit") if flop in SECOND_METHOD else ())}
    return runs, ics


def main(argv):
    parser = argparse.ArgumentParser(prog=argv[0])
    parser.add_argument("--cell", choices=FLOPS, default="rz")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv[1:])
    try:
        for name, value in figures(*load(args.folder, args.cell), args.cell):
            print(f"{name} = {value:.6g}")
    except (OSError, FitError) as e:
        print(f"tau_fit: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
