import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import tau_fit

BRACKET = (-300e-12, 200e-12)
CLK = 25e-12
STEPS = 40


def bisection(tau, meta, t0=300e-12, floor=None, steps=STEPS):
    """The ends of a bisection on a flop whose CLK to Q is t0 + tau * ln(10 ps / |offset - meta|) within 10 ps
    before META and t0 further off, and which misses after META, as the deck records them; FLOOR caps CLK to Q as
    the solver's floor does."""
    lo, hi = BRACKET
    ends = []
    for _ in range(steps):
        mid = (lo + hi) / 2
        offset = mid - CLK
        if offset < meta:
            t = t0 + tau * max(0.0, math.log(10e-12 / abs(offset - meta)))
            ends.append(("early", min(t, floor) if floor else t))
            lo = mid
        else:
            ends.append(("late", None))
            hi = mid
    return ends


def points_file(taus, steps=STEPS, extra=0, floor=None):
    """A points file with TAUS {(cell, edge): tau} and every case's metastable offset at -40 ps."""
    lines = [f"steps {steps}", f"bracket {BRACKET[0]} {BRACKET[1]}", f"clk {CLK}"]
    for (cell, edge), tau in taus.items():
        for k, (end, t) in enumerate(bisection(tau, -40e-12, floor=floor, steps=steps + extra)):
            lines.append(f"step {k} {cell} {edge} {end}" + (f" {t:.6g}" if end == "early" else ""))
    return "\n".join(lines + ["end"]) + "\n"


TAUS = {("rz", "rise"): 190e-12, ("rz", "fall"): 150e-12, ("kit", "rise"): 68e-12, ("kit", "fall"): 60e-12}


def test_a_synthetic_exponential_gives_back_its_tau():
    out = dict(tau_fit.figures(points_file(TAUS, floor=6e-9)))
    for (cell, edge), tau in TAUS.items():
        assert out[f"tau_{cell}_{edge}_ps"] == pytest.approx(tau * 1e12, rel=0.01)
        assert out[f"meta_{cell}_{edge}_ps"] == pytest.approx(-40, abs=1e-6)


@pytest.mark.parametrize("rise, fall", [(90e-12, 70e-12), (70e-12, 90e-12)])
def test_the_master_tau_is_the_larger_of_the_two_data_edges(rise, fall):
    taus = {("rz", "rise"): rise, ("rz", "fall"): fall, ("kit", "rise"): 60e-12, ("kit", "fall"): 60e-12}
    out = dict(tau_fit.figures(points_file(taus)))
    assert out["tau_rz_master_ps"] == pytest.approx(90, rel=0.01)
    assert out["tau_master_ratio"] == pytest.approx(1.5, rel=0.02)


def test_a_bisection_one_step_past_its_count_fails():
    with pytest.raises(tau_fit.FitError, match="41 steps where the bisection ran 40"):
        tau_fit.figures(points_file(TAUS, extra=1))


def test_a_window_one_point_short_fails_and_one_that_holds_enough_fits():
    lines = points_file(TAUS).splitlines()
    early = [(k, line) for k, line in enumerate(lines) if line.startswith("step") and " rz rise early " in line]
    points, meta = tau_fit.replay(BRACKET, CLK, tau_fit.read("\n".join(lines))[3][("rz", "rise")])
    first, deepest = min(points)[1], max(t for _, t in points)
    window = sorted(t for _, t in points if tau_fit.LOW * first <= t <= tau_fit.HIGH * deepest)
    assert len(window) > tau_fit.LEAST
    # the window's points beyond the KEEP shallowest moved out of it, to the first capture's CLK to Q
    for keep, fits in ((tau_fit.LEAST - 1, False), (tau_fit.LEAST, True)):
        edited = list(lines)
        for k, line in early:
            t = float(line.split()[-1])
            if window[keep - 1] < t <= tau_fit.HIGH * deepest:
                edited[k] = " ".join(line.split()[:-1] + [f"{first:.6g}"])
        text = "\n".join(edited) + "\n"
        if fits:
            assert dict(tau_fit.figures(text))["fit_points_rz_rise"] == tau_fit.LEAST
        else:
            with pytest.raises(tau_fit.FitError, match="3 points lie between"):
                tau_fit.figures(text)


@pytest.mark.parametrize("text, message", [
    ("", "lacks its steps"),
    (points_file(TAUS).replace("step 3 kit fall", "step 3 kit sideways"), "not understood"),
    (points_file(TAUS).replace("\nend\n", "\n"), "lacks its steps"),
    (points_file(TAUS).replace("early 3", "early x3", 1), "not understood"),
])
def test_a_garbled_points_file_fails(text, message):
    with pytest.raises(tau_fit.FitError, match=message):
        tau_fit.figures(text)


def test_a_missing_points_file_fails_with_a_non_zero_exit(tmp_path, capsys):
    assert tau_fit.main(["tau_fit", str(tmp_path / "tau_points.txt")]) == 1
    assert "tau_fit:" in capsys.readouterr().err
    path = tmp_path / "tau_points.txt"
    path.write_text(points_file(TAUS))
    assert tau_fit.main(["tau_fit", str(path)]) == 0
    assert "tau_master_ratio = " in capsys.readouterr().out
