"""Margins of the detector_balance run that signoff leaves in $SIGNOFF_DIR: how far each latch's balance level
lies inside the region of main_q where ERROR_L is low, with the shadow at 0 and at 1. A missing or garbled file
fails with a non-zero exit."""
import os
import re
import sys

import numpy as np

LATCHES = ("master", "slave")
SHADOWS = (0, 1)
LEAST_POINTS = 10
LEVEL = re.compile(r"^\s*(balance_master|balance_slave)\s*=\s*(\S+)\s*$", re.M)


def read_sweep(path):
    """(main_q, ERROR_L) of a file that ngspice's wrdata wrote: two columns, main_q rising."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or len(data) < LEAST_POINTS:
        raise ValueError(f"{path}: {data.shape[1]} columns and {len(data)} rows, not two columns of at least "
                         f"{LEAST_POINTS} points")
    x, y = data.T
    if not np.all(np.isfinite(data)) or np.any(np.diff(x) <= 0):
        raise ValueError(f"{path}: main_q does not rise through the sweep, or a value is not a number")
    return x, y


def read_levels(log_text):
    """{latch: balance level in V} from the deck's log, each printed once."""
    found = {}
    for name, value in LEVEL.findall(log_text):
        latch = name.split("_")[1]
        if latch in found:
            raise ValueError(f"{name} is printed twice")
        found[latch] = float(value)
    missing = [latch for latch in LATCHES if latch not in found]
    if missing:
        raise ValueError(f"no balance level for {', '.join(missing)} in the log")
    return found


def crossing(x, y, i, half):
    """main_q where ERROR_L crosses HALF between points I and I + 1."""
    return x[i] + (half - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i])


def margin(x, y, level, half):
    """Signed distance in V from LEVEL to the nearest edge of the region where ERROR_L is below HALF: positive
    when ERROR_L is low at LEVEL, negative when it is high there. A low region that runs to the end of the
    sweep ends at that rail. With no low region at all the margin is minus the whole sweep."""
    if not x[0] < level < x[-1]:
        raise ValueError(f"the balance level {level:.4f} V lies outside the sweep, {x[0]:.4f} to {x[-1]:.4f} V")
    low = y < half
    edges = [crossing(x, y, i, half) for i in np.flatnonzero(low[:-1] != low[1:])]
    at_level = np.interp(level, x, y) < half
    if at_level:
        below = max([edge for edge in edges if edge <= level], default=x[0])
        above = min([edge for edge in edges if edge >= level], default=x[-1])
        return min(level - below, above - level)
    if not low.any():
        return -(x[-1] - x[0])
    return -min(abs(edge - level) for edge in edges)


def margins(folder, vdd):
    """{figure name: value} for the run in FOLDER."""
    with open(os.path.join(folder, "run.log")) as f:
        levels = read_levels(f.read())
    half = vdd / 2
    figures = {}
    for latch in LATCHES:
        least = None
        for shadow in SHADOWS:
            x, y = read_sweep(os.path.join(folder, f"{latch}_shadow{shadow}.txt"))
            figures[f"error_l_{latch}_shadow{shadow}"] = float(np.interp(levels[latch], x, y))
            here = margin(x, y, levels[latch], half)
            least = here if least is None else min(least, here)
        figures[f"{latch}_margin_mv"] = least * 1e3
    return figures


if __name__ == "__main__":
    folder, vdd = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        sys.exit("SIGNOFF_DIR and SIGNOFF_VDD must be set: signoff runs this after the detector_balance deck")
    for name, value in margins(folder, float(vdd)).items():
        print(f"{name} = {value:.4f}")
