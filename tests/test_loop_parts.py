"""Loop and start-up bench parts on inputs with known answers"""
import os
import re
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "common"))
import loop  # noqa: E402
import spice  # noqa: E402
import startup  # noqa: E402
from test_loop_analysis import VDD, square, synth  # noqa: E402

T = loop.T
C = {"vdd": VDD}


def core_text():
    with open(os.path.join(ROOT, "analog", "megdel_core.sp")) as f:
        return f.read()


# ---------------------------------------------------------------- core without its output path

def test_output_path_is_taken_out():
    text, ports = loop.core_without_output(core_text())
    _, body = loop.subckt(text, "megdel_core_noout")
    cells = [loop._nodes(line)[1] for line in body]
    assert "omux" not in cells and "obuf" not in cells
    tspc = [loop._nodes(line)[0] for line in body if loop._nodes(line)[1] == "tspc"]
    assert tspc == [["tap2", "clk_ctl", "vdd", "vss"]]
    assert not {"clk_out", "div0", "div1"} & set(ports)
    assert {"ref_in", "clk_ctl", "vctrl", "preset0", "b2"} <= set(ports)


def test_combiner_is_kept_and_its_output_loaded():
    _, full = loop.subckt(core_text(), "megdel_core")
    text, _ = loop.core_without_output(core_text())
    _, body = loop.subckt(text, "megdel_core_noout")
    comb = [line for line in full if loop._nodes(line)[1] == "comb"]
    assert len(comb) == 1 and comb[0] in body
    out = loop._nodes(comb[0])[0][8]
    on_out = [line for line in body if out in loop._nodes(line)[0]]
    assert len(on_out) == 2
    load = [line for line in on_out if line != comb[0]][0]
    assert load.split()[1:] == [out, "vss", "cparasitic", "c=62f"]
    # nothing the combiner's output drove in the whole core is left
    for gone in ("c300", "c150", "mo", "clk_out"):
        assert not any(gone in loop._nodes(line)[0] for line in body)


def test_generic_core_drops_by_graph_from_the_combiner():
    text = "\n".join([
        ".subckt megdel_core a q sel vdd vss",
        "xline a t0 t1 t2 t3 t4 t5 t6 t7 vdd vss line",
        "xl3 t3 vdd vss tload",
        "xc t0 t1 t2 t3 t4 t5 t6 t7 o vdd vss comb",
        "xw o vss cparasitic c=6f",
        "xdiv o h vdd vss tspc",
        "xsel o h sel m vdd vss omux",
        "xbuf m q vdd vss obuf",
        ".ends megdel_core", ""])
    noout, ports = loop.core_without_output(text)
    _, body = loop.subckt(noout, "megdel_core_noout")
    assert [line.split()[0] for line in body] == ["xline", "xl3", "xc", "xc_load"]
    assert body[3] == "xc_load o vss cparasitic c=%gf" % (loop.COMB_LOAD_F * 1e15)
    assert ports == ["a", "vdd", "vss"]


def test_combiner_inputs_keep_their_load():
    full_ports, full = loop.subckt(core_text(), "megdel_core")
    text, _ = loop.core_without_output(core_text())
    _, body = loop.subckt(text, "megdel_core_noout")
    for k in range(9):
        def loads(lines):
            return sum(1 for line in lines if loop._nodes(line)[1] in ("tload", "comb", "pd", "tsamp", "tspc")
                       and "tap%d" % k in loop._nodes(line)[0][:9])
        assert loads(body) == loads(full)


def test_idle_core_keeps_the_tap_loads_and_stops_the_pump():
    text, ports = loop.core_idle(core_text())
    _, idle = loop.subckt(text, "megdel_core_idle")
    _, noout = loop.subckt(loop.core_without_output(core_text())[0], "megdel_core_noout")
    cp = [line.split() for line in idle if loop._nodes(line)[1] == "cp"]
    assert len(cp) == 1 and cp[0][1:3] == ["vss", "vss"]
    assert [line for line in idle if loop._nodes(line)[1] != "cp"] == \
        [line for line in noout if loop._nodes(line)[1] != "cp"]
    assert any(loop._nodes(line)[1] == "pd" and "tap8" in loop._nodes(line)[0] for line in idle)
    assert ports == loop.core_without_output(core_text())[1]


def test_idle_core_without_pump_fails():
    text = (".subckt megdel_core a vdd vss\nxc t0 t1 t2 t3 t4 t5 t6 t7 o vdd vss comb\n"
            "x1 a vdd vss tload\n.ends megdel_core\n")
    with pytest.raises(spice.SimError):
        loop.core_idle(text)


def test_core_without_comb_fails():
    text = ".subckt megdel_core a b vdd vss\nx1 a b vdd vss tload\n.ends megdel_core\n"
    with pytest.raises(spice.SimError):
        loop.core_without_output(text)


def test_core_instance_follows_the_ports():
    ports = loop.core_ports({"root": ROOT})
    line = loop.core_instance(ports, "megdel_core")
    assert line.split()[1:3] == ["ref_in", "clk_out"]
    assert line.split()[-2:] == ["0", "megdel_core"]
    with pytest.raises(spice.SimError):
        loop.core_instance(ports + ["mystery"], "megdel_core")


# ---------------------------------------------------------------- reference source

def test_stepped_reference_periods():
    src = loop.reference(T, 5, 0.01, 10).splitlines()[0]
    pts = np.array([float(v.rstrip("n")) for v in re.findall(r"([0-9.e+-]+)n", src)]) * 1e-9
    rises = pts[0::4]
    periods = np.diff(rises)
    assert periods[:4] == pytest.approx([T] * 4, rel=1e-5)
    assert periods[5:] == pytest.approx([1.01 * T] * 4, rel=1e-5)
    # high for half of each period, 1 ns edges
    assert pts[2] - pts[0] == pytest.approx(T / 2, rel=1e-5)
    assert pts[1] - pts[0] == pytest.approx(1e-9, rel=1e-5)


def test_late_reference_edges_keep_their_period():
    src = loop.reference(T, 30, 0.01, 300).splitlines()[0]
    pts = np.array([float(v.rstrip("n")) for v in re.findall(r"([0-9.e+-]+)n", src)]) * 1e-9
    periods = np.diff(pts[0::4])
    assert pts[-1] > 1.9e-6
    assert np.max(np.abs(periods[40:] - 1.01 * T)) < 1e-15


def test_plain_reference_is_half_duty():
    src = loop.reference().splitlines()[0]
    args = [float(v.rstrip("n")) for v in re.findall(r"([0-9.e+-]+)n", src)]
    delay, rise, fall, width, period = args
    assert period * 1e-9 == pytest.approx(T)
    assert (width + (rise + fall) / 2) * 1e-9 == pytest.approx(T / 2)


# ---------------------------------------------------------------- step response

def step_wave(decay_ps_per_cycle, dither_ps=0.0, n=260, k_step=30):
    """tap0 and tap8 of a line whose delay walks from T to 1.01 T at a fixed rate."""
    dt = 2e-12
    rises = loop.ref_edges(T, k_step, 0.01, n)
    period = np.diff(rises)
    delay = np.full(n, T)
    target = 1.01 * T
    for k in range(1, n):
        if k > k_step:
            delay[k] = min(delay[k - 1] + decay_ps_per_cycle * 1e-12, target)
    delay += dither_ps * 1e-12 * np.where(np.arange(n) % 6 < 3, 1, -1)
    t = np.arange(0, rises[-1] + 2 * T, dt)
    w = {"time": t, "v(xcore.tap0)": square(t, rises, T / 2),
         "v(xcore.tap8)": square(t, rises[:-1] + delay[:-1], T / 2)}
    assert len(period) == n - 1
    return w, rises[k_step]


def test_step_cycles_known_rate():
    # 66.7 ps walked at 0.5 ps a cycle: inside 6.67 ps after (66.7 - 6.67) / 0.5 = 120 cycles
    w, t_step = step_wave(0.5)
    n, errors = loop.analyse_step(C, w, t_step)
    assert errors[0] == pytest.approx(-0.01 * T, abs=1.5e-12)
    assert 118 <= n <= 123


def test_step_cycles_half_rate():
    w, t_step = step_wave(0.25, n=320)
    n, _ = loop.analyse_step(C, w, t_step)
    assert 236 <= n <= 245


def test_step_never_settled_fails():
    w, t_step = step_wave(0.2, n=200)
    with pytest.raises(spice.SimError):
        loop.analyse_step(C, w, t_step)


def test_no_step_fails():
    w, t_step = step_wave(0.5)
    w["v(xcore.tap8)"] = w["v(xcore.tap0)"]
    with pytest.raises(spice.SimError):
        loop.analyse_step(C, w, t_step)


def test_settle_cycles_counts_a_late_miss():
    errors = np.zeros(100)
    errors[:10] = -60e-12
    errors[40] = 8e-12
    assert loop.settle_cycles(errors, 6.67e-12, 16) == 41
    errors[90] = -7e-12
    with pytest.raises(spice.SimError):
        loop.settle_cycles(errors, 6.67e-12, 16)


# ---------------------------------------------------------------- settling figures

def test_lock_cycles_from_release():
    r = loop.analyse_settle(C, synth())
    assert r["lock_cycles"] == pytest.approx(10, abs=0.05)


def test_release_after_lock_flag_fails():
    w = synth()
    w["v(p1)"] = VDD * np.ones_like(w["time"])
    with pytest.raises(spice.SimError):
        loop.analyse_settle(C, w)


def test_one_sign_is_not_locked():
    w = synth()
    w["v(xcore.dn)"] = np.zeros_like(w["time"])
    assert loop.analyse_settle(C, w)["locked"] == 0


def test_error_sign_both_orders():
    w = synth(spe=10e-12)
    _, late = loop.cycle_errors(w["time"], w["v(xcore.tap0)"], w["v(xcore.tap8)"], VDD / 2, 0, 1)
    w = synth(spe=-10e-12)
    _, early = loop.cycle_errors(w["time"], w["v(xcore.tap0)"], w["v(xcore.tap8)"], VDD / 2, 0, 1)
    assert np.mean(late) == pytest.approx(10e-12, abs=0.5e-12)
    assert np.mean(early) == pytest.approx(-10e-12, abs=0.5e-12)


def test_output_at_half_rate_fails():
    w = synth()
    t = w["time"]
    w["v(clk_out)"] = square(t, 5e-9 + np.arange(200) * T / 2, T / 4)
    with pytest.raises(spice.SimError):
        loop.output_clock(C, w, 30 * T, 60 * T)


# ---------------------------------------------------------------- start-up figures

def startup_wave(flag_falls=False, range_err=False):
    n = 80
    t = np.arange(0, n * T, 5e-12)
    rises = 5e-9 + np.arange(n) * T
    t_lock = startup.RESET_RELEASE + 40 * T
    lock = (t > t_lock) & ~((t > t_lock + 10 * T) & (t < t_lock + 12 * T) & flag_falls)
    w = {"time": t, "v(xcore.tap0)": square(t, rises, T / 2),
         "v(xcore.tap8)": square(t, rises + T + 3e-12, T / 2),
         "v(lockv)": VDD * lock, "v(rerrv)": VDD * range_err * np.ones_like(t),
         "v(donev)": VDD * (t > t_lock + 20 * T),
         "v(b0)": VDD * np.ones_like(t), "v(b1)": np.zeros_like(t), "v(b2)": VDD * np.ones_like(t)}
    return w


def test_startup_lock_held():
    r = startup.analyse(C, startup_wave(), T)
    assert r["locked"] == 1
    assert r["lock_cycles"] == pytest.approx(40, abs=0.05)
    assert r["band"] == 5
    assert r["err_max"] == pytest.approx(3e-12, abs=0.5e-12)


def test_startup_flag_dropped_or_range_error():
    assert startup.analyse(C, startup_wave(flag_falls=True), T)["locked"] == 0
    assert startup.analyse(C, startup_wave(range_err=True), T)["locked"] == 0


def test_startup_no_flag():
    w = startup_wave()
    w["v(lockv)"] = np.zeros_like(w["time"])
    assert startup.analyse(C, w, T) == {"locked": 0}


# ---------------------------------------------------------------- kit

def test_missing_kit_is_named(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SimError, match="PDK_ROOT"):
        spice.prepare(str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SimError, match="ihp-sg13g2"):
        spice.prepare(str(tmp_path))


# ---------------------------------------------------------------- disturbance

def disturb_wave(shift_ps=100.0, rate_ps=4.0, drop_flag=False, n=150, k=60):
    """A locked line knocked off by SHIFT_PS at cycle K and walked back at RATE_PS a cycle."""
    dt = 2e-12
    rises = 5e-9 + np.arange(n) * T
    err = np.zeros(n)
    for i in range(k, n):
        err[i] = max(shift_ps - rate_ps * (i - k), 0.0) * 1e-12
    t = np.arange(0, rises[-1] + 2 * T, dt)
    t_lock = rises[20]
    lock = t > t_lock
    if drop_flag:
        lock &= ~((t > rises[k + 5]) & (t < rises[k + 9]))
    w = {"time": t, "v(xcore.tap0)": square(t, rises, T / 2),
         "v(xcore.tap8)": square(t, rises[1:] + err[:-1], T / 2), "v(lockv)": VDD * lock}
    return w, rises[k]


def test_disturbance_closes_at_the_known_cycle():
    # 100 ps walked back at 4 ps a cycle: below 20 ps after (100 - 20) / 4 = 20 cycles
    w, t_d = disturb_wave()
    r = loop.analyse_disturb(C, w, t_d)
    assert r["held"] == 1
    assert 20 <= r["cycles"] <= 21
    assert r["shift"] == pytest.approx(100e-12, abs=1e-12)


def test_disturbance_half_rate_and_dropped_flag():
    w, t_d = disturb_wave(rate_ps=2.0)
    assert 40 <= loop.analyse_disturb(C, w, t_d)["cycles"] <= 41
    w, t_d = disturb_wave(drop_flag=True)
    assert loop.analyse_disturb(C, w, t_d)["held"] == 0


def test_disturbance_without_lock_fails():
    w, t_d = disturb_wave()
    w["v(lockv)"] = np.zeros_like(w["time"])
    with pytest.raises(spice.SimError):
        loop.analyse_disturb(C, w, t_d)


# ---------------------------------------------------------------- lock point

@pytest.mark.parametrize("gain", [0.8, 1.3, 2.0])
def test_lock_point_in_two_line_runs(monkeypatch, gain):
    # a curved D(v) whose relative gain differs from the first step's guess
    def delay(v):
        return 6.1e-9 * np.exp(-gain * (v - 0.63))

    calls = []

    def line_delay(c, band, folder, name, ic, supply="{vdd}"):
        calls.append(name)
        return delay(ic["v(vctrl)"]), ic["v(vctrl)"]

    monkeypatch.setattr(loop, "line_delay", line_delay)
    v = loop.lock_point({"vdd": VDD}, 2, "unused", delay(0.63), 0.63)
    assert len(calls) == 2
    assert delay(v) == pytest.approx(T, abs=1e-12)
    assert v < 0.63


def late_flag(miss_cycle=None, n=110):
    """A locked loop whose flag rises 10 cycles before the end, with one 30 ps miss."""
    w = synth(n=n)
    t = w["time"]
    t0 = 5e-9 + np.arange(n) * T
    shift = np.zeros(n)
    if miss_cycle is not None:
        shift[miss_cycle] = 30e-12
    w["v(xcore.tap8)"] = square(t, t0 + T + shift, T / 2)
    w["v(lockv)"] = VDD * (t > t0[n - 10])
    return w


def test_lock_window_reaches_back_before_the_flag():
    r = loop.analyse_settle(C, late_flag())
    assert r["locked"] == 1 and r["lock_cycles"] == pytest.approx(90, abs=0.05)
    assert r["w0"] < 5e-9 + 100 * T


def test_miss_before_the_flag_is_not_locked():
    assert loop.analyse_settle(C, late_flag(miss_cycle=95))["locked"] == 0
    assert loop.analyse_settle(C, late_flag(miss_cycle=40))["locked"] == 1
