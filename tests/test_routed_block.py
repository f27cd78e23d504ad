import glob
import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import listed_miss
from furl import routed

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
BUILD = os.path.join(ROOT, "build", "routed")
LEFS = sorted(glob.glob(os.path.join(ROOT, "lef", "*.lef")))
CELLS = [os.path.basename(lef)[:-len(".lef")] for lef in LEFS]
MODELS = [os.path.join(ROOT, "cells", cell, f"{cell}.v") for cell in CELLS]
KIT_FLOP = "sky130_fd_sc_hd__dfxtp_1"        # the kit's own pins, reported beside Furl's
PLANTED = "furl_clkdel_1"
PLANTED_PATCH = os.path.join(CASES, "furl_clkdel_1_met1_over_pin.patch")


class CellFails(AssertionError):
    pass


def planted_lefs():
    """The committed abstracts, with furl_clkdel_1's copied into build/ and the planted patch applied."""
    folder = os.path.join(BUILD, "planted")
    os.makedirs(os.path.join(folder, "lef"), exist_ok=True)
    copy = os.path.join(folder, "lef", f"{PLANTED}.lef")
    shutil.copy(os.path.join(ROOT, "lef", f"{PLANTED}.lef"), copy)
    subprocess.run(["patch", "-s", "-p1", "-i", PLANTED_PATCH], cwd=folder, check=True)
    return [copy if os.path.basename(lef) == f"{PLANTED}.lef" else lef for lef in LEFS]


def judge(faults):
    if faults:
        raise CellFails("; ".join(faults))


@pytest.fixture(scope="session")
def runs():
    """Every run of the routed block, side by side, one worker a run folder."""
    settings = routed.platform_settings()
    cores = os.cpu_count() or 2
    jobs = {
        "block": lambda: routed.route_block(
            os.path.join(BUILD, "block"), os.path.join(CASES, "routed_block.v"), "razor_accumulator",
            os.path.join(CASES, "routed_block.sdc"), LEFS, MODELS, CELLS, settings),
        "planted": lambda: routed.route_fixed(
            os.path.join(BUILD, "planted"), PLANTED, planted_lefs(), settings),
    }
    for cell in CELLS:
        jobs[f"fixed {cell}"] = (lambda cell=cell: routed.route_fixed(
            os.path.join(BUILD, "fixed", cell), cell, LEFS, settings))
    for orient in routed.ORIENTS:
        for offset in range(routed.OFFSETS):
            jobs[f"access {orient} {offset}"] = (lambda orient=orient, offset=offset: routed.find_access(
                os.path.join(BUILD, "access", f"{orient}_{offset}"), CELLS + [KIT_FLOP], LEFS, settings,
                orient, offset))
    with ThreadPoolExecutor(max_workers=cores) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}
    write_summary(results)
    return results


def access_runs(runs):
    return {tuple(name.split()[1:]): run for name, run in runs.items() if name.startswith("access ")}


def write_summary(results):
    """build/routed/summary.txt: each cell's faults in both parts, and its pins' access points."""
    access = access_runs(results)
    lines = []
    for cell in CELLS:
        for part in ("block", f"fixed {cell}"):
            faults = results[part].faults(cell)
            lines.append(f"{cell} {part.split()[0]}: {'pass' if not faults else '; '.join(sorted(set(faults)))}")
    for cell in CELLS + [KIT_FLOP]:
        table = routed.access_table(access, cell)
        for orient, pins in table.items():
            shown = ", ".join(f"{pin} {count}/{spread:.2f}" for pin, (count, spread) in sorted(pins.items()))
            lines.append(f"{cell} access {orient} (least points / um in x over 17 offsets): {shown}")
        variants = routed.offset_variants(access, cell)
        lines.append(f"{cell} access: distinct point sets over the 17 offsets, by orientation: "
                     + ", ".join(f"{orient} {count}" for orient, count in sorted(variants.items())))
    for run in ["block"] + [f"fixed {cell}" for cell in CELLS]:
        layers = results[run].clocks.values()
        if layers:
            upper = sum(bool({"met3", "met4", "met5"} & set(used)) for used in layers)
            lower = sum(set(used) == {"met1"} for used in layers)
            lines.append(f"clock nets in {run}: {len(layers)}, {upper} with guides on met3 or above, "
                         f"{lower} on met1 alone")
    os.makedirs(BUILD, exist_ok=True)
    with open(os.path.join(BUILD, "summary.txt"), "w") as f:
        f.write("\n".join(lines) + "\n")


# THE TWO PARTS

@pytest.mark.parametrize("cell", [pytest.param(cell, marks=listed_miss(f"routed:block:{cell}", CellFails))
                                  for cell in CELLS])
def test_the_synthesised_block_routes(runs, cell):
    judge(runs["block"].faults(cell))


@pytest.mark.parametrize("cell", [pytest.param(cell, marks=listed_miss(f"routed:fixed:{cell}", CellFails))
                                  for cell in CELLS])
def test_the_fixed_placement_routes(runs, cell):
    run = runs[f"fixed {cell}"]
    orients = {orient for master, _, orient, _ in run.instances if master == cell}
    assert orients == set(routed.ORIENTS)
    assert run.straps and set(run.straps.values()) == {"over"}, run.straps
    judge(run.faults(cell))


@pytest.mark.parametrize("cell", [pytest.param(cell, marks=listed_miss(f"routed:access:{cell}", CellFails))
                                  for cell in CELLS])
def test_every_pin_has_two_access_points_apart(runs, cell):
    access = access_runs(runs)
    assert len(access) == len(routed.ORIENTS) * routed.OFFSETS
    judge(routed.access_faults(routed.access_table(access, cell)))


def test_the_fixed_placement_holds_every_offset(runs):
    for cell in CELLS:
        run = runs[f"fixed {cell}"]
        offsets = {}
        for master, name, orient, (x0, _, _, _) in run.instances:
            if master == cell and not name.startswith("strap_"):
                offsets.setdefault(orient, set()).add((x0 // routed.SITE_WIDTH) % routed.OFFSETS)
        assert offsets == {orient: set(range(routed.OFFSETS)) for orient in routed.ORIENTS}, cell


def test_no_run_leaves_a_violation_away_from_the_cells(runs):
    for name, run in runs.items():
        if not name.startswith("access "):
            assert run.elsewhere() == [], name


def test_the_block_holds_every_cell(runs):
    masters = {master for master, *_ in runs["block"].instances}
    assert masters == set(CELLS)


# A PLANTED ABSTRACT

def test_met1_over_a_pin_fails(runs):
    faults = runs["planted"].faults(PLANTED)
    assert any("no access point for CLK" in fault for fault in faults), faults
