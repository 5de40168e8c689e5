"""Loop bench measurements on waveforms with known answers"""
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "common"))
import loop  # noqa: E402
import spice  # noqa: E402

VDD = 1.2
T = loop.T
DT = 2e-12


def square(t, t_rise, width, x=None):
    """A 0/VDD wave, high from each rise for WIDTH, with 10 ps linear edges."""
    x = np.zeros_like(t) if x is None else x
    for r in t_rise:
        a, b = np.searchsorted(t, [r - 20e-12, r + width + 20e-12])
        seg = t[a:b]
        pulse = np.clip((seg - r) / 10e-12 + 0.5, 0, 1) * np.clip((r + width - seg) / 10e-12 + 0.5, 0, 1)
        x[a:b] = np.maximum(x[a:b], pulse * VDD)
    return x


def synth(spe=0.0, jitter=0.0, bad_div=False, n=110):
    """A locked loop: released at cycle 10, lock at cycle 20, /2 from cycle 70, /4 from cycle 90."""
    t = np.arange(0, n * T, DT)
    w = {"time": t}
    t0 = 5e-9 + np.arange(n) * T
    D = T + spe
    for k in range(9):
        w["v(xcore.tap%d)" % k] = square(t, t0 + k * D / 8, T / 2)
    w["v(lockv)"] = VDD * (t > t0[20])
    w["v(p1)"] = VDD * (t < t0[10])
    w["v(dv0)"] = VDD * ((t > t0[70]) & (t < t0[90]))
    w["v(dv1)"] = VDD * (t > t0[90])
    rng = np.random.default_rng(1)
    rises = []
    width = []
    for m in range(n * 4):
        cyc = m // 4
        ratio = 1 if cyc < 70 else (2 if cyc < 90 else 4)
        if (m % ratio) != 0:
            continue
        rises.append(5e-9 + m * T / 4 + (rng.uniform(-jitter / 2, jitter / 2) if jitter else 0.0))
        width.append(ratio * T / 8 * (0.6 if (bad_div and ratio == 2 and m % 8 == 0) else 1.0))
    x = np.zeros_like(t)
    for r, wd in zip(rises, width):
        square(t, [r], wd, x)
    w["v(clk_out)"] = x
    up = np.zeros_like(t)
    dn = np.zeros_like(t)
    for k, r in enumerate(t0):
        (up if k % 2 else dn)[(t > r) & (t < r + T / 2)] = VDD
    w["v(xcore.up)"], w["v(xcore.dn)"] = up, dn
    w["i(vdd)"] = -1e-3 * np.ones_like(t)
    w["v(vctrl)"] = 0.55 * np.ones_like(t)
    return w


C = {"vdd": VDD}


def test_ideal_loop_measures_clean():
    r = loop.analyse_settle(C, synth())
    assert r["locked"] == 1
    assert r["spe"] < 0.5e-12
    assert r["tap_sys_pct"] < 0.1
    assert r["vctrl"] == pytest.approx(0.55)
    o = loop.analyse_output(C, synth())
    assert o["locked"] == 1 and o["lock_flag"] == 1
    assert o["dj"] < 1e-12
    assert 49.5 < o["duty_min"] <= o["duty_max"] < 50.5
    assert o["div_errors"] == 0 and o["div_cycles"] > 10
    assert o["power_mw"] == pytest.approx(1.2, rel=1e-3)


def test_static_phase_error_is_measured():
    for run in (loop.analyse_settle, loop.analyse_output):
        r = run(C, synth(spe=12e-12))
        assert r["spe"] == pytest.approx(12e-12, abs=0.5e-12)
        assert r["locked"] == 1


def test_large_error_is_not_locked():
    assert loop.analyse_settle(C, synth(spe=25e-12))["locked"] == 0
    with pytest.raises(loop.NotLocked, match="reached 25") as e:
        loop.analyse_output(C, synth(spe=25e-12))
    assert e.value.lock["locked"] == 0 and "dj" not in e.value.lock


def test_jitter_peak_to_peak():
    r = loop.analyse_output(C, synth(jitter=20e-12))
    assert 10e-12 < r["dj"] <= 23e-12


def test_divider_error_is_counted():
    r = loop.analyse_output(C, synth(bad_div=True))
    assert r["div_errors"] >= 1


def test_no_lock_flag():
    w = synth()
    w["v(lockv)"] = np.zeros_like(w["time"])
    assert loop.analyse_settle(C, w) == {"locked": 0}
    with pytest.raises(loop.NotLocked, match="lock flag") as e:
        loop.analyse_output(C, w)
    assert e.value.lock["lock_flag"] == 0 and e.value.lock["locked"] == 1


def test_dropped_lock_flag():
    w = synth()
    t = w["time"]
    w["v(lockv)"] = w["v(lockv)"] * ((t < 40 * T) | (t > 42 * T))
    with pytest.raises(loop.NotLocked, match="lock flag") as e:
        loop.analyse_output(C, w)
    assert e.value.lock["lock_flag"] == 0


def test_missing_divider_window_leaves_other_figures():
    w = synth()
    w["v(dv1)"] = np.zeros_like(w["time"])
    r = loop.analyse_output(C, w)
    assert r["locked"] == 1 and "dj" in r and "power_mw" in r
    assert "div_errors" not in r
    w["v(dv0)"] = np.zeros_like(w["time"])
    with pytest.raises(spice.SimError):
        loop.analyse_output(C, w)


def test_edges_interpolate():
    t = np.linspace(0, 1, 11)
    x = t.copy()
    assert spice.edges(t, x, 0.55)[0] == pytest.approx(0.55)
    assert len(spice.edges(t, x, 0.55, rising=False)) == 0


def test_figure_refuses_nan(capsys):
    with pytest.raises(spice.SimError):
        spice.figure("x", float("nan"))


def test_run_accepts_a_stop_condition(tmp_path):
    """A transient ended by `stop when` (the loop bench ends at the sequencer's done) is a
    finished run; its data are written after the stop."""
    deck = "\n".join(["stop test", "v1 x 0 pwl(0 0 10n 1)", "r1 x 0 1k", ".control",
                      "stop when v(x) > 0.5", "tran 10p 10n", "set filetype=binary",
                      "write s.raw v(x)", ".endc", ".end", ""])
    spice.run(deck, str(tmp_path), "stop")
    w = spice.read_raw(str(tmp_path / "s.raw"))
    assert 4.5e-9 < w["time"][-1] < 5.5e-9


def test_run_fails_on_a_deck_error(tmp_path):
    deck = "\n".join(["bad deck", "v1 x 0 1", "r1 x 0 1k", ".control", "tran 1n 10n",
                      "write s.raw v(nonexistent)", ".endc", ".end", ""])
    with pytest.raises(spice.SimError):
        spice.run(deck, str(tmp_path), "bad")


# ---------------------------------------------------------------- tap duty (DR23)

def shrinking_taps(loss_ps, n=110):
    """A locked loop whose taps lose LOSS_PS of high time a stage, as a line with a rising edge
    slower than its falling one does."""
    w = synth(n=n)
    t = w["time"]
    t0 = 5e-9 + np.arange(n) * T
    for k in range(9):
        w["v(xcore.tap%d)" % k] = square(t, t0 + k * T / 8, T / 2 - k * loss_ps * 1e-12)
    return w


def test_tap_duty_of_equal_taps():
    r = loop.analyse_settle(C, synth())
    assert r["tap_duty"].shape == (loop.LOCK_CYCLES, 9)
    assert r["tap_duty_min"] == pytest.approx(50, abs=0.05)
    assert r["tap_duty_max"] == pytest.approx(50, abs=0.05)


def test_tap_duty_falls_along_the_line():
    # 86 ps lost a stage: tap8 keeps 50 - 8 * 86 / 6666.7 * 100 = 39.68 %
    r = loop.analyse_settle(C, shrinking_taps(86))
    assert r["locked"] == 1
    assert r["tap_duty_max"] == pytest.approx(50, abs=0.05)
    assert r["tap_duty_min"] == pytest.approx(50 - 8 * 86e-12 / T * 100, abs=0.05)
    means = np.mean(r["tap_duty"], axis=0)
    assert np.all(np.diff(means) < 0)


def test_tap_duty_without_a_falling_edge_fails():
    tk = np.array([[1e-9, 2e-9]])
    with pytest.raises(spice.SimError, match="tap1"):
        loop.tap_duty(tk, [np.array([4e-9]), np.array([1.5e-9])])


# ---------------------------------------------------------------- output figures only when locked

def test_unlocked_output_window_prints_no_output_figures(capsys):
    lost, refused = loop.report_output(C, synth(spe=25e-12))
    out = capsys.readouterr().out
    assert refused and lost == []
    assert "output_locked = 0" in out and "output figures not printed" in out
    for name in ("dj_pp_ps", "duty_min_pct", "duty_max_pct", "power_mw", "div_errors",
                 "output_tap_sys_pct", "output_vctrl_v"):
        assert name + " =" not in out


def test_locked_output_window_prints_every_figure(capsys):
    lost, refused = loop.report_output(C, synth())
    out = capsys.readouterr().out
    assert not refused and lost == []
    for name in ("output_locked = 1", "output_lock_flag = 1", "dj_pp_ps =", "power_mw =", "div_errors = 0"):
        assert name in out


def test_one_detector_sign_refuses_the_output():
    w = synth()
    w["v(xcore.up)"] = np.zeros_like(w["time"])
    with pytest.raises(loop.NotLocked, match="both signs"):
        loop.analyse_output(C, w)


def test_unlocked_output_fails_the_bench_in_every_mode(monkeypatch):
    # the bench's own main, with its runs replaced by synthetic waveforms
    monkeypatch.setattr(spice, "corner", lambda: {"vdd": VDD, "dir": "unused", "root": ROOT, "name": "tt"})
    monkeypatch.setattr(loop, "band_search", lambda c, folder: (2, {2: (T, 0.63)}))
    monkeypatch.setattr(loop, "lock_point", lambda *a: 0.55)
    monkeypatch.setattr(loop, "output_run", lambda *a: synth(spe=25e-12))
    for strict in (False, True):
        with pytest.raises(spice.SimError, match="not locked"):
            loop.main(["output"], strict)
