import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import detector_margin as dm  # noqa: E402

HALF = 0.9
X = np.round(np.arange(0, 1.8001, 0.002), 4)


def low_between(a, b):
    """ERROR_L of a sweep that is low for main_q from A to B V and high elsewhere, with 2 mV edges."""
    return np.where((X > a) & (X < b), 0.0, 1.8)


def write_run(folder, levels, sweeps, log_extra=""):
    lines = [f"{name} = {value:.6e}" for name, value in levels.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n" + log_extra)
    for (latch, shadow), y in sweeps.items():
        np.savetxt(folder / f"{latch}_shadow{shadow}.txt", np.column_stack([X, y]))


def test_margin_inside_takes_the_nearer_edge_on_either_side():
    assert dm.margin(X, low_between(0.65, 0.85), 0.78, HALF) == pytest.approx(0.07, abs=2e-3)
    assert dm.margin(X, low_between(0.70, 0.95), 0.78, HALF) == pytest.approx(0.08, abs=2e-3)


def test_margin_just_past_an_edge_is_negative():
    assert dm.margin(X, low_between(0.65, 0.775), 0.78, HALF) == pytest.approx(-0.005, abs=2e-3)
    assert dm.margin(X, low_between(0.785, 0.95), 0.78, HALF) == pytest.approx(-0.005, abs=2e-3)
    assert dm.margin(X, low_between(0.65, 0.785), 0.78, HALF) == pytest.approx(0.005, abs=2e-3)


def test_a_low_region_that_runs_to_a_rail_ends_there():
    assert dm.margin(X, low_between(0.65, 2.0), 0.78, HALF) == pytest.approx(0.13, abs=2e-3)
    assert dm.margin(X, low_between(-1.0, 0.9), 0.08, HALF) == pytest.approx(0.08, abs=2e-3)


def test_a_gap_between_two_low_regions_is_a_miss():
    y = np.minimum(low_between(0.6, 0.7), low_between(0.79, 2.0))
    assert dm.margin(X, y, 0.77, HALF) == pytest.approx(-0.02, abs=2e-3)
    assert dm.margin(X, y, 0.72, HALF) == pytest.approx(-0.02, abs=2e-3)


def test_no_low_region_is_minus_the_whole_sweep():
    assert dm.margin(X, np.full_like(X, 1.8), 0.78, HALF) == pytest.approx(-1.8)


def test_a_level_outside_the_sweep_fails():
    with pytest.raises(ValueError, match="outside the sweep"):
        dm.margin(X, low_between(0.65, 0.85), 1.9, HALF)


@pytest.mark.parametrize("first, second", [((0.65, 0.85), (0.70, 2.0)), ((0.70, 2.0), (0.65, 0.85))])
def test_the_least_of_the_two_shadows_counts_in_either_order(tmp_path, first, second):
    sweeps = {("master", 0): low_between(*first), ("master", 1): low_between(*second),
              ("slave", 0): low_between(0.5, 1.0), ("slave", 1): low_between(0.5, 1.0)}
    write_run(tmp_path, {"balance_master": 0.78, "balance_slave": 0.75}, sweeps)
    figures = dm.margins(str(tmp_path), 1.8)
    assert figures["master_margin_mv"] == pytest.approx(70, abs=2)
    assert figures["slave_margin_mv"] == pytest.approx(250, abs=2)
    assert figures["error_l_master_shadow0"] == 0.0


def test_a_missing_or_repeated_level_fails():
    with pytest.raises(ValueError, match="no balance level for slave"):
        dm.read_levels("balance_master = 7.75e-01\n")
    with pytest.raises(ValueError, match="printed twice"):
        dm.read_levels("balance_master = 7.75e-01\nbalance_slave = 0.78\nbalance_master = 0.76\n")
    with pytest.raises(ValueError):
        dm.read_levels("balance_master = failed\nbalance_slave = 0.78\n")


def test_a_garbled_sweep_fails(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("0 1.8\n0.002 1.8\n")
    with pytest.raises(ValueError, match="not two columns"):
        dm.read_sweep(str(short))
    backwards = tmp_path / "backwards.txt"
    np.savetxt(backwards, np.column_stack([X[::-1], low_between(0.6, 0.9)]))
    with pytest.raises(ValueError, match="does not rise"):
        dm.read_sweep(str(backwards))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1.8\nnot a number\n")
    with pytest.raises(ValueError):
        dm.read_sweep(str(garbled))


def test_a_missing_sweep_fails_the_script(tmp_path):
    write_run(tmp_path, {"balance_master": 0.78, "balance_slave": 0.75}, {("master", 0): low_between(0.6, 0.9)})
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "detector_margin.py")], env=env,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "master_margin_mv" not in run.stdout


def test_the_script_needs_its_folder_and_supply(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "detector_margin.py")], env=env,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "SIGNOFF_DIR" in run.stderr
