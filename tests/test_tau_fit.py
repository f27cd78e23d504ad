import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import tau_fit

BRACKET = (-300e-12, 200e-12)
CLK = 25e-12
STEPS = 40
PERIOD = 10e-9
META = -40e-12
HIGH = {"rz": 670e-12, "sync2": 165e-12, "kit": 318e-12}
KIT_TAUS = {("master", "kit", "rise"): 68e-12, ("master", "kit", "fall"): 60e-12,
            ("slave", "kit", "rise"): 50e-12, ("slave", "kit", "fall"): 55e-12}
TAUS = {("master", "rz", "rise"): 190e-12, ("master", "rz", "fall"): 150e-12,
        ("slave", "rz", "rise"): 120e-12, ("slave", "rz", "fall"): 110e-12} | KIT_TAUS
SYNC2_TAUS = {("master", "sync2", "rise"): 47e-12, ("master", "sync2", "fall"): 46e-12,
              ("slave", "sync2", "rise"): 44e-12, ("slave", "sync2", "fall"): 47e-12} | KIT_TAUS
IC_TAUS = {"rz": 180e-12, "kit": 70e-12}
D_TO_OUT = 30e-12  # a node that follows D while CLK is low, from D's mid-step


def bisection(tau, meta=META, t0=300e-12, floor=None, steps=STEPS, follows_d=False):
    """The ends of a bisection on a flop whose CLK to Q is t0 + tau * ln(10 ps / |offset - meta|) within 10 ps
    before META and t0 further off, and which misses after META, as the deck records them; FLOOR caps CLK to Q as
    the solver's floor does. With FOLLOWS_D the output follows D's mid-step (CLK after the offset) by D_TO_OUT
    further off, so that the earliest capture moves before CLK, and t0 is that delay 10 ps before META."""
    lo, hi = BRACKET
    ends = []
    if follows_d:
        t0 = meta - 10e-12 + CLK + D_TO_OUT
    for _ in range(steps):
        mid = (lo + hi) / 2
        offset = mid - CLK
        if offset < meta:
            if follows_d and offset < meta - 10e-12:
                t = mid + D_TO_OUT
            else:
                t = t0 + tau * max(0.0, math.log(10e-12 / abs(offset - meta)))
            ends.append(("early", min(t, floor) if floor else t))
            lo = mid
        else:
            ends.append(("late", None))
            hi = mid
    return ends


def ic_run(tau, sign, start=20e-6):
    """A wrdata file of the second method: the master's node difference parts from its balance as
    start * exp(t / tau), half of it to each side, up to the rails."""
    t = np.linspace(0, 30 * tau, 600)
    half = np.minimum(start / 2 * np.exp(t / tau), 1.8)
    return "\n".join([" time v(diff)"] + [f" {x:.10e} {sign * h:.10e}" for x, h in zip(t, half)]) + "\n"


def case_file(tau, steps=STEPS, extra=0, floor=None, meta=META, high=None, follows_d=False):
    """A bisection's points file of a flop whose tau is TAU."""
    lines = [f"steps {steps}", f"bracket {BRACKET[0]} {BRACKET[1]}", f"clk {CLK}"]
    if high is not None:
        lines.append(f"high {high}")
    for k, (end, t) in enumerate(bisection(tau, meta, floor=floor, steps=steps + extra, follows_d=follows_d)):
        lines.append(f"step {k} {end}" + (f" {t:.6g}" if end == "early" else ""))
    return "\n".join(lines + ["end"]) + "\n"


def ic_file(steps=20):
    lines = [f"steps {steps}"] + [f"ic {k} {'high' if k % 2 else 'low'} {90000 + k}" for k in range(steps)]
    return "\n".join(lines + ["end"]) + "\n"


def runs(taus=TAUS, metas=None, floor=None, ic_taus=IC_TAUS):
    """(cases, ics) for tau_fit.figures, every metastable offset at META unless METAS says otherwise."""
    cases = {case: case_file(tau, floor=floor, meta=(metas or {}).get(case, META),
                             high=HIGH[case[1]] if case[0] == "slave" else None,
                             follows_d=case[:2] in tau_fit.FOLLOWS_D)
             for case, tau in taus.items()}
    ics = {cell: (ic_file(), ic_run(tau, 1), ic_run(tau, -1)) for cell, tau in ic_taus.items()}
    return cases, ics


def sync2_runs(taus=SYNC2_TAUS, metas=None):
    """(cases, ics) of the bench tau_sync2, which runs no second method."""
    return runs(taus, metas, ic_taus={})


def test_a_synthetic_exponential_gives_back_its_tau():
    out = dict(tau_fit.figures(*runs(floor=6e-9)))
    for case, tau in TAUS.items():
        assert out[f"tau_{'_'.join(case)}_ps"] == pytest.approx(tau * 1e12, rel=0.01)
        assert out[f"meta_{'_'.join(case)}_ps"] == pytest.approx(META * 1e12, abs=1e-6)
    for cell, tau in IC_TAUS.items():
        assert out[f"tau_ic_{cell}_ps"] == pytest.approx(tau * 1e12, rel=1e-3)
    assert out["tau_methods_ratio_rz"] == pytest.approx(180 / 190, rel=0.01)
    assert out["high_rz_ps"] == pytest.approx(670)


@pytest.mark.parametrize("flop", tau_fit.FLOPS)
@pytest.mark.parametrize("latch", tau_fit.LATCHES)
@pytest.mark.parametrize("rise, fall", [(90e-12, 70e-12), (70e-12, 90e-12)])
def test_a_latch_counts_the_larger_of_its_two_data_edges(flop, latch, rise, fall):
    taus = dict(TAUS if flop == "rz" else SYNC2_TAUS)
    taus.update({(latch, flop, "rise"): rise, (latch, flop, "fall"): fall,
                 (latch, "kit", "rise"): 60e-12, (latch, "kit", "fall"): 60e-12})
    out = dict(tau_fit.figures(*runs(taus, ic_taus=IC_TAUS if flop == "rz" else {}), flop))
    assert out[f"tau_{flop}_{latch}_ps"] == pytest.approx(90, rel=0.01)
    assert out[f"tau_{latch}_ratio"] == pytest.approx(1.5, rel=0.02)


def test_the_sync2_bench_gives_back_its_taus_without_a_second_method():
    out = dict(tau_fit.figures(*sync2_runs(), "sync2"))
    for case, tau in SYNC2_TAUS.items():
        assert out[f"tau_{'_'.join(case)}_ps"] == pytest.approx(tau * 1e12, rel=0.01)
    assert out["tau_sync2_master_ps"] == pytest.approx(47, rel=0.01)
    assert out["tau_master_ratio"] == pytest.approx(47 / 68, rel=0.02)
    assert out["tau_slave_ratio"] == pytest.approx(47 / 55, rel=0.02)
    assert out["high_sync2_ps"] == pytest.approx(165)
    assert not [name for name in out if "ic" in name.split("_")]


@pytest.mark.parametrize("rise, fall", [(-60e-12, -40e-12), (-40e-12, -60e-12)])
def test_the_sync2_margin_matches_a_hand_calculation(rise, fall):
    out = dict(tau_fit.figures(*sync2_runs(metas={("master", "sync2", "rise"): rise,
                                                  ("master", "sync2", "fall"): fall}), "sync2"))
    assert out["setup_sync2_ps"] == pytest.approx(60, abs=1e-6)
    # 5 ns high over the master's 47 ps, then 10 - 5 - 0.06 ns over the slave's 47 ps
    assert out["margin_sync2"] == pytest.approx(5000 / 47 + 4940 / 47, rel=0.01)
    assert out["margin_kit"] == pytest.approx(5000 / 68 + 4960 / 55, rel=0.01)


def test_a_node_that_follows_d_times_its_first_capture_from_d():
    text = case_file(47e-12, follows_d=True)
    got = tau_fit.read(text, "x")
    points, meta = tau_fit.replay(BRACKET, CLK, got["ends"])
    offset, first = min(points)
    assert first < 0 and first - offset - CLK == pytest.approx(D_TO_OUT)
    # counted from CLK, the window has no start
    with pytest.raises(tau_fit.FitError, match="-20.0 ps, so the window has no start"):
        tau_fit.fit(points, meta)
    cases, ics = sync2_runs()
    cases[("master", "kit", "rise")] = text
    with pytest.raises(tau_fit.FitError, match="master_kit_rise: the first capture's delay"):
        tau_fit.figures(cases, ics, "sync2")
    # counted from D, it starts at 1.5 times D_TO_OUT, past the captures that D's own step drives
    tau, count = tau_fit.fit(points, meta, D_TO_OUT)
    assert tau == pytest.approx(47e-12, rel=1e-6)
    assert count == len([t for _, t in points if 1.5 * D_TO_OUT <= t <= 0.9 * max(t for _, t in points)])


@pytest.mark.parametrize("shift, counted", [(-0.1e-12, 0), (0.1e-12, 1)])
def test_the_window_of_a_node_that_follows_d_starts_at_one_and_a_half_times_its_first_delay(shift, counted):
    # the shallowest window point moved to just under or just over 1.5 times D_TO_OUT, 45 ps
    lines = case_file(47e-12, follows_d=True).splitlines()
    base = dict(tau_fit.figures(*sync2_runs(), "sync2"))["fit_points_master_sync2_rise"]
    early = [k for k, line in enumerate(lines) if " early " in line and float(line.split()[-1]) >= 1.5 * D_TO_OUT]
    shallowest = min(early, key=lambda k: float(lines[k].split()[-1]))
    lines[shallowest] = " ".join(lines[shallowest].split()[:-1] + [f"{1.5 * D_TO_OUT + shift:.6g}"])
    cases, ics = sync2_runs()
    cases[("master", "sync2", "rise")] = "\n".join(lines) + "\n"
    out = dict(tau_fit.figures(cases, ics, "sync2"))
    assert out["fit_points_master_sync2_rise"] == base - 1 + counted


@pytest.mark.parametrize("first, fits", [(0.0, False), (-1e-15, False), (1e-15, True)])
def test_a_first_capture_at_or_before_its_reference_leaves_no_window(first, fits):
    offsets = [META - 10e-12 * 2 ** -k for k in range(11)]
    points = [(o, 100e-12 + 20e-12 * -math.log(abs(o - META) / 10e-12)) for o in offsets]
    if fits:
        assert tau_fit.fit(points, META, first)[0] == pytest.approx(20e-12, rel=1e-6)
    else:
        with pytest.raises(tau_fit.FitError, match="so the window has no start"):
            tau_fit.fit(points, META, first)


@pytest.mark.parametrize("rise, fall", [(-60e-12, -40e-12), (-40e-12, -60e-12)])
def test_the_margin_matches_a_hand_calculation_with_the_later_metastable_offset(rise, fall):
    out = dict(tau_fit.figures(*runs(metas={("master", "rz", "rise"): rise, ("master", "rz", "fall"): fall})))
    assert out["setup_rz_ps"] == pytest.approx(60, abs=1e-6)
    # 5 ns high over the master's 190 ps, then 10 - 5 - 0.06 ns over the slave's 120 ps
    assert out["margin_rz"] == pytest.approx(5000 / 190 + 4940 / 120, rel=0.01)
    assert out["margin_kit"] == pytest.approx(5000 / 68 + 4960 / 55, rel=0.01)


def test_a_bisection_one_step_past_its_count_fails():
    cases, ics = runs()
    cases[("slave", "kit", "fall")] = case_file(55e-12, extra=1, high=HIGH["kit"])
    with pytest.raises(tau_fit.FitError, match="slave_kit_fall/points.txt has 41 steps where the bisection ran 40"):
        tau_fit.figures(cases, ics)
    ics["rz"] = (ic_file().replace("end", "ic 20 low 90020\nend"),) + ics["rz"][1:]
    with pytest.raises(tau_fit.FitError, match="ic_rz/points.txt has 21 steps where the bisection ran 20"):
        tau_fit.read_ic(ics["rz"][0], "ic_rz/points.txt")


def test_a_window_one_point_short_fails_and_one_that_holds_enough_fits():
    lines = case_file(TAUS[("master", "rz", "rise")]).splitlines()
    early = [(k, line) for k, line in enumerate(lines) if " early " in line]
    got = tau_fit.read("\n".join(lines), "x")
    points, meta = tau_fit.replay(BRACKET, CLK, got["ends"])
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
        cases, ics = runs()
        cases[("master", "rz", "rise")] = "\n".join(edited) + "\n"
        if fits:
            assert dict(tau_fit.figures(cases, ics))["fit_points_master_rz_rise"] == tau_fit.LEAST
        else:
            with pytest.raises(tau_fit.FitError, match="3 points lie between"):
                tau_fit.figures(cases, ics)


@pytest.mark.parametrize("slope", [0.0, -20e-12])
def test_a_clk_to_q_that_does_not_grow_towards_the_metastable_offset_fails(slope):
    # a first capture at 300 ps, ten points whose CLK to Q stays at or falls from 2 ns towards the metastable
    # offset, and a deepest one at the solver's floor, 3 ns, outside the window
    offsets = [META - 10e-12 * 2 ** -k for k in range(11)]
    points = [(-300e-12, 300e-12)] + [(o, 2e-9 + slope * -math.log(abs(o - META) / 10e-12)) for o in offsets[:10]]
    points.append((offsets[10], 3e-9))
    with pytest.raises(tau_fit.FitError, match="does not grow"):
        tau_fit.fit(points, META)


@pytest.mark.parametrize("tau, fits", [(0.99 * tau_fit.LEAST_TAU, False), (1.01 * tau_fit.LEAST_TAU, True)])
def test_a_tau_just_under_the_least_fails_and_one_just_over_fits(tau, fits):
    offsets = [META - 10e-12 * 2 ** -k for k in range(11)]
    points = [(-300e-12, 300e-12)] + [(o, 2e-9 + tau * -math.log(abs(o - META) / 10e-12)) for o in offsets[:10]]
    points.append((offsets[10], 3e-9))
    if fits:
        assert tau_fit.fit(points, META) == (pytest.approx(tau, rel=1e-6), 10)
    else:
        with pytest.raises(tau_fit.FitError, match="does not grow"):
            tau_fit.fit(points, META)


def test_the_second_method_needs_samples_in_its_window_and_runs_that_part():
    t = np.linspace(0, 1e-9, 200)
    # parting by 1 mV at 0 and growing by e every 100 ps: ln 30 times 100 ps, 68 samples
    tau, count = tau_fit.fit_ic((t, 1e-3 * np.exp(t / 100e-12) / 2), (t, -1e-3 * np.exp(t / 100e-12) / 2))
    assert (tau, count) == (pytest.approx(100e-12), 68)
    # a jump from 0.5 mV to 40 mV between two samples leaves none
    jump = np.where(t < 5e-10, 0.5e-3, 40e-3)
    with pytest.raises(tau_fit.FitError, match="0 samples lie between"):
        tau_fit.fit_ic((t, jump / 2), (t, -jump / 2))
    with pytest.raises(tau_fit.FitError, match="never part"):
        tau_fit.fit_ic((t, 0 * t + 1e-3), (t, 0 * t))


@pytest.mark.parametrize("side", ["high", "low"])
def test_a_second_method_that_never_ends_on_one_side_fails(side):
    other = "low" if side == "high" else "high"
    text = ic_file().replace(f" {other} ", f" {side} ")
    with pytest.raises(tau_fit.FitError, match=f"never ended {other}"):
        tau_fit.read_ic(text, "ic_rz/points.txt")


@pytest.mark.parametrize("edit, message", [
    (lambda text: "", "lacks its steps, bracket, clk, end line"),
    (lambda text: text.replace("step 3 early", "step 3 sideways").replace("step 3 late", "step 3 sideways"),
     "not understood"),
    (lambda text: text.replace("\nend\n", "\n"), "lacks its end line"),
    (lambda text: text.replace("early 3", "early x3", 1), "not understood"),
    (lambda text: text.replace("steps 40", "steps 40.7"), "not understood"),
    (lambda text: text.replace("step 5 ", "step 6 ", 1), "not understood"),
    (lambda text: text + "step 40 late\n", "not understood"),
    (lambda text: text.replace("\nend\n", "\nic 40 low 9\nend\n"), "not understood"),
])
def test_a_garbled_points_file_fails(edit, message):
    cases, ics = runs()
    cases[("master", "kit", "fall")] = edit(cases[("master", "kit", "fall")])
    with pytest.raises(tau_fit.FitError, match=message):
        tau_fit.figures(cases, ics)


def test_a_slave_run_without_its_high_time_fails():
    cases, ics = runs()
    cases[("slave", "rz", "rise")] = "\n".join(l for l in cases[("slave", "rz", "rise")].splitlines()
                                               if not l.startswith("high")) + "\n"
    with pytest.raises(tau_fit.FitError, match="slave_rz_rise/points.txt lacks its high line"):
        tau_fit.figures(cases, ics)


@pytest.mark.parametrize("run, message", [
    ("", "holds no run"),
    (" time v(diff)\n 0 0.9 0.1\n", "line 2 is not understood"),
    (" time v(diff)\n 1e-12 0\n 0 0\n", "times do not increase"),
    (" time v(diff)\n 0 x\n 1e-12 0\n", "line 2 is not understood"),
])
def test_a_garbled_second_method_run_fails(run, message):
    cases, ics = runs()
    ics["kit"] = ics["kit"][:2] + (run,)
    with pytest.raises(tau_fit.FitError, match=message):
        tau_fit.figures(cases, ics)


def test_a_missing_file_fails_with_a_non_zero_exit(tmp_path, capsys):
    cases, ics = runs()
    for case, text in cases.items():
        (tmp_path / "_".join(case)).mkdir()
        (tmp_path / "_".join(case) / "points.txt").write_text(text)
    for cell, texts in ics.items():
        (tmp_path / f"ic_{cell}").mkdir()
        for name, text in zip(("points.txt", "high.txt", "low.txt"), texts):
            (tmp_path / f"ic_{cell}" / name).write_text(text)
    assert tau_fit.main(["tau_fit", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "tau_master_ratio = " in out and "tau_slave_ratio = " in out and "margin_rz = " in out
    (tmp_path / "ic_kit" / "low.txt").unlink()
    assert tau_fit.main(["tau_fit", str(tmp_path)]) == 1
    assert "tau_fit:" in capsys.readouterr().err
    (tmp_path / "master_rz_fall" / "points.txt").unlink()
    assert tau_fit.main(["tau_fit", str(tmp_path)]) == 1
    assert "master_rz_fall" in capsys.readouterr().err


def test_a_sync2_folder_fails_on_a_missing_or_garbled_points_file(tmp_path, capsys):
    cases, _ = sync2_runs()
    for case, text in cases.items():
        (tmp_path / "_".join(case)).mkdir()
        (tmp_path / "_".join(case) / "points.txt").write_text(text)
    assert tau_fit.main(["tau_fit", "--cell", "sync2", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "tau_master_ratio = " in out and "margin_sync2 = " in out and "tau_ic" not in out
    # the Razor bench's folder needs the second method's runs, which this folder lacks
    assert tau_fit.main(["tau_fit", str(tmp_path)]) == 1
    assert "master_rz_rise" in capsys.readouterr().err
    slave = tmp_path / "slave_sync2_fall" / "points.txt"
    slave.write_text(slave.read_text().replace("step 7 ", "step 7 sideways ", 1))
    assert tau_fit.main(["tau_fit", "--cell", "sync2", str(tmp_path)]) == 1
    assert "slave_sync2_fall/points.txt line" in capsys.readouterr().err
    slave.unlink()
    assert tau_fit.main(["tau_fit", "--cell", "sync2", str(tmp_path)]) == 1
    assert "slave_sync2_fall" in capsys.readouterr().err


def test_an_unknown_cell_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        tau_fit.main(["tau_fit", "--cell", "sync3", str(tmp_path)])
    assert stop.value.code != 0
