"""Regeneration time constant tau of the master latch, from the bisection that benches/tau.sp writes to
tau_points.txt in $SIGNOFF_DIR (or the file named on the command line).

The bisection is replayed from the ends that each step recorded, so that every data offset is known to double
precision although ngspice's echo prints six digits. tau is the slope of CLK to Q against
-ln|offset - metastable offset| over the early ends whose CLK to Q lies between LOW times the first capture's
and HIGH times the deepest one's, which leaves out the runs that end at the solver's floor. It prints tau for
each flop and data edge, the larger of the two edges for each flop, each metastable offset, and the ratio of
furl_rzdfxtp_1's master tau to dfxtp_1's. A missing or garbled file, or a case that leaves too few points in
the window, fails with a non-zero exit."""
import math
import os
import sys

import numpy as np

LOW = 1.5       # the window starts at 1.5 times the CLK to Q of the earliest capture
HIGH = 0.9      # and ends at 90% of the deepest capture's
LEAST = 4       # points that a fit needs in its window
CASES = (("rz", "rise"), ("rz", "fall"), ("kit", "rise"), ("kit", "fall"))


class FitError(Exception):
    pass


def read(text):
    """(steps, (bracket low, high), CLK's mid-rise, {case: [(end, CLK to Q or None)]}) of a points file, all
    times from the start of CLK's rise, in seconds."""
    steps = bracket = clk = None
    ends = {case: [] for case in CASES}
    done = False
    for n, line in enumerate(text.splitlines(), 1):
        f = line.split()
        if not f:
            continue
        try:
            if f[0] == "steps" and len(f) == 2:
                steps = int(float(f[1]))
            elif f[0] == "bracket" and len(f) == 3:
                bracket = (float(f[1]), float(f[2]))
            elif f[0] == "clk" and len(f) == 2:
                clk = float(f[1])
            elif f[0] == "step" and len(f) in (5, 6) and (f[2], f[3]) in ends:
                case, end = (f[2], f[3]), f[4]
                if int(float(f[1])) != len(ends[case]) or end not in ("early", "late") or \
                        (end == "early") != (len(f) == 6):
                    raise ValueError
                ends[case].append((end, float(f[5]) if end == "early" else None))
            elif f[0] == "end" and len(f) == 1:
                done = True
            else:
                raise ValueError
        except ValueError:
            raise FitError(f"line {n} is not understood: {line!r}") from None
    if steps is None or bracket is None or clk is None or not done:
        raise FitError("the points file lacks its steps, bracket, clk or end line")
    for case, recorded in ends.items():
        if len(recorded) != steps:
            raise FitError(f"{case[0]} {case[1]} has {len(recorded)} steps where the bisection ran {steps}")
    return steps, bracket, clk, ends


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


def fit(points, meta):
    """(tau, points in the window) of the early ends POINTS about the metastable offset META."""
    if not points:
        raise FitError("no step of the bisection captured the new value")
    first = min(points)[1]
    deepest = max(t for _, t in points)
    window = [(o, t) for o, t in points if LOW * first <= t <= HIGH * deepest and o != meta]
    if len(window) < LEAST:
        raise FitError(f"{len(window)} points lie between {LOW} times the first capture's CLK to Q "
                       f"({first * 1e12:.1f} ps) and {HIGH} times the deepest ({deepest * 1e12:.1f} ps)")
    x = np.array([-math.log(abs(o - meta)) for o, _ in window])
    y = np.array([t for _, t in window])
    return float(np.polyfit(x, y, 1)[0]), len(window)


def figures(text):
    """The bench's figures, as (name, value) in print order."""
    _, bracket, clk, ends = read(text)
    out, master = [], {}
    for cell, edge in CASES:
        points, meta = replay(bracket, clk, ends[(cell, edge)])
        tau, count = fit(points, meta)
        out += [(f"tau_{cell}_{edge}_ps", tau * 1e12), (f"meta_{cell}_{edge}_ps", meta * 1e12),
                (f"fit_points_{cell}_{edge}", count)]
        master[cell] = max(master.get(cell, 0.0), tau)
    out += [("tau_rz_master_ps", master["rz"] * 1e12), ("tau_kit_master_ps", master["kit"] * 1e12),
            ("tau_master_ratio", master["rz"] / master["kit"])]
    return out


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "tau_points.txt")
    try:
        with open(path) as f:
            text = f.read()
        for name, value in figures(text):
            print(f"{name} = {value:.6g}")
    except (OSError, FitError) as e:
        print(f"tau_fit: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
