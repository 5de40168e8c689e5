"""Block measurements of the model bench on synthetic signals"""
import importlib.util
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "common"))
sys.path.insert(0, os.path.join(HERE, ".."))
import blocks  # noqa: E402
import spice  # noqa: E402

# the bench script shares its name with the model package
_spec = importlib.util.spec_from_file_location("model_bench", os.path.join(HERE, "..", "benches", "model.py"))
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

VDD = 1.2
HALF = VDD / 2
DT = 1e-12


def square(t, rises, width, edge=50e-12):
    """0/VDD pulses from each rise for WIDTH, with linear edges."""
    x = np.zeros_like(t)
    for r in rises:
        up = np.clip((t - r) / edge, 0, 1)
        down = np.clip((r + width - t) / edge, 0, 1)
        x = np.maximum(x, VDD * np.minimum(up, down))
    return x


# ---- delays and slews

def test_first_delay():
    t = np.arange(0, 20e-9, DT)
    a = square(t, [2e-9], 3e-9)
    b = square(t, [2e-9 + 6.5e-9], 3e-9)
    assert blocks.first_delay(t, a, b, HALF) == pytest.approx(6.5e-9, abs=2e-12)
    with pytest.raises(spice.SimError):
        blocks.first_delay(t, a, np.zeros_like(t), HALF)


def test_paired_delays_by_count():
    t = np.arange(0, 40e-9, DT)
    period = 6.667e-9
    rises = 2e-9 + period * np.arange(4)
    # D = 1.5 T: each output edge comes after the next input edge, pairing by count keeps it
    a = square(t, rises, period / 2)
    b = square(t, rises + 1.5 * period, period / 2)
    starts, d = blocks.paired_delays(t, a, b, HALF)
    assert len(d) == 4
    assert np.allclose(d, 1.5 * period, atol=2e-12)


def test_slew_direction_and_size():
    t = np.arange(0, 4e-9, DT)
    rise = np.clip((t - 1e-9) * 2e9, 0, VDD)       # 2 V/ns up
    fall = VDD - np.clip((t - 1e-9) * 1e9, 0, VDD)  # 1 V/ns down
    assert blocks.slew_at(t, rise, HALF, rising=True) == pytest.approx(2e9, rel=1e-3)
    assert blocks.slew_at(t, fall, HALF, rising=False) == pytest.approx(1e9, rel=1e-3)
    with pytest.raises(spice.SimError):
        blocks.slew_at(t, fall, HALF, rising=True)


# ---- lag

@pytest.mark.parametrize("tau,tau2,change", [(17.5e-9, 3.3e-9, -43e-12), (25e-9, 8e-9, 30e-12)])
def test_lag_fit(tau, tau2, change):
    period = 6.667e-9
    t = 2e-9 + period * np.arange(16)
    t_step = t[3] - 1e-9
    x = np.clip(t - t_step, 0, None)
    d = change * (1 - (tau * np.exp(-x / tau) - tau2 * np.exp(-x / tau2)) / (tau - tau2))
    got_tau, got_tau2, got_change = blocks.lag_fit(t, d + 6.4e-9, t_step)
    assert got_tau == pytest.approx(tau, rel=0.02)
    assert got_tau2 == pytest.approx(tau2, rel=0.05)
    assert got_change == pytest.approx(change, rel=0.01)


def test_lag_fit_needs_a_step():
    t = np.arange(10) * 6.667e-9
    with pytest.raises(spice.SimError):
        blocks.lag_fit(t, np.full(10, 6.4e-9), t[2] + 1e-9)
    with pytest.raises(spice.SimError):
        blocks.lag_fit(t, np.arange(10) * 1e-12, t[8])


# ---- pump

def test_pump_charge():
    # I W = 20 pF (58.1 + 61.7) uV / 2, q = 20 pF (58.1 - 61.7) uV / 2
    iw, q = blocks.pump_charge(-61.7e-6, 58.1e-6, 20e-12)
    assert iw == pytest.approx(1.198e-15, rel=1e-6)
    assert q == pytest.approx(-3.6e-17, rel=1e-6)
    iw2, q2 = blocks.pump_charge(-58.1e-6, 61.7e-6, 20e-12)
    assert iw2 == pytest.approx(iw) and q2 == pytest.approx(-q)
    with pytest.raises(spice.SimError):
        blocks.pump_charge(58.1e-6, -61.7e-6, 20e-12)


def pump_dc(scale=1.0):
    dc = {"idle": 4e-12, "c_loop": 20e-12}
    for code, i in ((3, 10e-6), (2, 2.6e-6), (1, 0.64e-6)):
        dc["gear%d_up" % code], dc["gear%d_dn" % code] = -i, i
    for b in range(8):
        i = 0.39e-6 * 0.82 ** b
        dc["track%d_up" % b], dc["track%d_dn" % b] = -i * scale, i
    base = 0.39e-6 * 0.82 ** 3
    for icp, k in ((0, 0.5), (2, 2), (3, 4)):
        dc["icp%d_up" % icp], dc["icp%d_dn" % icp] = -k * base, k * base
    return dc


def test_pump_currents():
    got = blocks.pump_currents(pump_dc())
    assert got["gear_a"]["3"] == pytest.approx(10e-6)
    assert got["track_a"][7] == pytest.approx(0.39e-6 * 0.82 ** 7)
    assert got["icp_scale"] == pytest.approx([0.5, 1.0, 2.0, 4.0])
    # mean of up and dn: an up 20 % short moves the mean by 10 %
    got = blocks.pump_currents(pump_dc(scale=0.8))
    assert got["track_a"][0] == pytest.approx(0.9 * 0.39e-6)


def test_pump_currents_of_one_band():
    dc = {k: v for k, v in pump_dc().items() if k in ("track2_up", "track2_dn", "idle")}
    got = blocks.pump_currents(dc)
    assert got["track_a"][2] == pytest.approx(0.39e-6 * 0.82 ** 2)
    assert got["track_a"][:2] == [None, None] and got["track_a"][3:] == [None] * 5
    assert "gear_a" not in got and "icp_scale" not in got


def test_pump_cases_change_few_controls():
    cases = blocks.pump_cases()
    labels = [label for label, _ in cases]
    want = (["gear%d_%s" % (g, s) for g in (1, 2, 3) for s in ("up", "dn")]
            + ["track%d_%s" % (b, s) for b in range(8) for s in ("up", "dn")]
            + ["icp%d_%s" % (i, s) for i in (0, 2, 3) for s in ("up", "dn")] + ["idle"])
    assert sorted(labels) == sorted(want)
    # the steering turns over once: every up case, the idle pump, then every dn case
    steer = ["up" if "up" in high else "dn" if "dn" in high else "-" for _, high in cases]
    assert steer == ["up"] * 14 + ["-"] + ["dn"] * 14
    # the band bits walk in Gray code, one bit a case
    tracks = [set(high) - {"up", "dn"} for label, high in cases if label.startswith("track")]
    for a, b in zip(tracks[:-1], tracks[1:]):
        assert len(a ^ b) <= 1
    # a case's controls are its label's
    high = dict(cases)
    assert set(high["track5_dn"]) == {"dn", "i0", "b0", "b2"}
    assert set(high["gear2_up"]) == {"up", "i0", "g1"}
    assert set(high["icp3_up"]) == {"up", "b0", "b1", "i0", "i1"}


def test_side_by_side_returns_each_result():
    got = blocks.side_by_side(a=lambda: 1, b=lambda: "two")
    assert got == {"a": 1, "b": "two"}


def test_side_by_side_raises_a_failure_after_all_end():
    done = []

    def fail():
        raise spice.SimError("run a failed")

    def slow():
        done.append(1)
        return 2

    with pytest.raises(spice.SimError, match="run a failed"):
        blocks.side_by_side(a=fail, b=slow)
    assert done == [1]


def test_line_points_in_order():
    levels = {"v_slow": 0.35, "v_mid": 0.63, "v_fast": 0.80}
    assert blocks.line_points(levels) == pytest.approx([0.35, 0.49, 0.63, 0.80])


@pytest.mark.parametrize("parts,band", [(("levels", "noise"), None), (("line", "pump"), None),
                                        (("levels", "pump"), None), (blocks.PARTS, 1)])
def test_measure_model_refuses_bad_parts(parts, band):
    # refused before any simulation runs
    c = {"dir": "/nonexistent", "name": "tt", "vdd": VDD, "header": "", "netlist": "", "root": ""}
    with pytest.raises(spice.SimError):
        blocks.measure_model(c, parts=parts, band=band)


def test_pump_currents_wrong_sign():
    dc = pump_dc()
    dc["track4_up"] = -dc["track4_up"]
    with pytest.raises(spice.SimError):
        blocks.pump_currents(dc)


def test_preset_and_train_steps():
    t = np.arange(0, 400e-9, 0.1e-9)
    v = np.clip(t * 12e6, 0, 0.796)
    v = np.where(t > 80e-9, 0.636, v)
    got = blocks.preset_figures(t, v, 80e-9, 120e-9)
    assert got["slew_v_per_s"] == pytest.approx(12e6, rel=1e-3)
    assert got["fast_v"] == pytest.approx(0.796) and got["mid_v"] == pytest.approx(0.636)
    period = 6.667e-9
    steps = np.floor((t - 130e-9) / period + 1)
    ramp = 0.636 - 60e-6 * np.clip(steps, 0, None)
    assert blocks.train_step(t, ramp, 130e-9, period) == pytest.approx(-60e-6, rel=1e-6)


# ---- detector

def test_powerup_delay():
    t = np.arange(0, 600e-9, 0.1e-9)
    slew = 10e6
    # vctrl starts 250 ns after a 100 ns ramp, then slews: 0.2 V at 370 ns
    v = np.clip((t - 350e-9) * slew, 0, 0.8)
    assert blocks.powerup_delay(t, v, slew) == pytest.approx(250e-9, abs=0.2e-9)
    # a preset that starts before the ramp ends counts as no delay
    assert blocks.powerup_delay(t, np.clip((t - 50e-9) * slew, 0, 0.8), slew) == 0.0
    with pytest.raises(spice.SimError):
        blocks.powerup_delay(t, np.full_like(t, 0.02), slew)


def test_high_time_clips_to_window():
    t = np.arange(0, 20e-9, DT)
    x = square(t, [5e-9], 4e-9, edge=2e-12)
    assert blocks.high_time(t, x, HALF, 0, 20e-9) == pytest.approx(4e-9, abs=3e-12)
    assert blocks.high_time(t, x, HALF, 7e-9, 20e-9) == pytest.approx(2e-9, abs=3e-12)
    assert blocks.high_time(t, x, HALF, 10e-9, 20e-9) == 0.0


def test_net_decisions():
    period = 6.667e-9
    t = np.arange(0, 5 * period, DT)
    up = square(t, [0.5 * period], 0.6 * period, edge=2e-12)
    dn = square(t, [2.5 * period], 0.7 * period, edge=2e-12)
    both_up = square(t, [4.1 * period], 0.5 * period, edge=2e-12)
    both_dn = square(t, [4.2 * period], 0.2 * period, edge=2e-12)
    windows = [(0.3 * period, 1.3 * period), (1.3 * period, 2.3 * period),
               (2.3 * period, 3.3 * period), (4.0 * period, 4.99 * period)]
    got = blocks.net_decisions(t, up + both_up, dn + both_dn, windows, HALF)
    assert got[0][0] == 1 and got[0][1] == pytest.approx(0.6 * period, abs=5e-12)
    assert got[1] == (0, 0.0, False)
    assert got[2][0] == -1 and got[2][1] == pytest.approx(0.7 * period, abs=5e-12)
    assert got[3][0] == 1 and got[3][2] is True
    assert got[3][1] == pytest.approx(0.3 * period, abs=5e-12)
    with pytest.raises(spice.SimError):
        blocks.net_decisions(t, up, dn, [(4 * period, 6 * period)], HALF)


def test_pd_schedule():
    period = 6.667e-9
    ref, dly, points = blocks.pd_schedule(period)
    xs = sorted(x for x, _, _ in points)
    assert xs == sorted(blocks.PD_X)
    for x, k, seg in points:
        assert seg == (1 if x > 1 else -1)
        assert dly[k] - ref[0] == pytest.approx(round((dly[k] - ref[0] - x * period) / period) * period
                                                + x * period)
    # a dly pulse (high d T at most 0.6 T) never overlaps the next one
    gaps = np.diff(dly)
    assert np.all(gaps > 0.6 * period + 1.1e-9)


def test_pd_windows_tile_each_segment():
    period = 6.667e-9
    ref, dly, points = blocks.pd_schedule(period)
    delay = 0.8e-9
    windows = blocks.pd_windows(np.array(ref) + delay, np.array(dly) + delay, points, period)
    for (a, b), (x, k, seg) in zip(windows, points):
        assert b > a
        winner = dly[k] + delay if seg < 0 else max(r for r in ref if r < dly[k] - 0.01 * period) + delay
        assert a == pytest.approx(winner - 0.1 * period)
    same = [(w, p) for w, p in zip(windows, points)]
    for (w1, p1), (w2, p2) in zip(same[:-1], same[1:]):
        if p1[2] == p2[2]:
            assert w1[1] == pytest.approx(w2[0])


def test_detector_tree_needs_every_point():
    rows = {"x": list(blocks.PD_X), "sign": [1] * len(blocks.PD_X), "width": [0.5] * len(blocks.PD_X),
            "both": [False] * (len(blocks.PD_X) - 1) + [True]}
    tree = blocks.detector_tree({0.5: rows})
    assert tree["sign"]["d50"][0] == 1
    assert tree["both"]["d50"][-1] == 1 and tree["both"]["d50"][0] == 0
    short = dict(rows, x=list(blocks.PD_X)[1:])
    with pytest.raises(spice.SimError):
        blocks.detector_tree({0.5: short})


# ---- jitter estimate

def test_window_sigma_white_noise():
    # white density S over 0..F: the change across dt has variance 2 S^2 F (mean of sin^2 is 1/2)
    f = np.linspace(1e4, 1e12, 200001)
    s = 1e-8
    dt = 0.5e-9
    got = blocks.window_sigma(f, np.full_like(f, s), dt, 1.5e9)
    assert got == pytest.approx(math.sqrt(2 * s * s * 1e12) / 1.5e9, rel=0.01)
    assert blocks.window_sigma(f, np.full_like(f, s), dt, 3e9) == pytest.approx(got / 2, rel=1e-9)


def test_window_sigma_ignores_slow_noise():
    # noise far below 1/dt hardly changes across the transition
    f = np.logspace(4, 11, 1401)
    slow = np.where(f < 1e6, 1e-6, 0.0)
    fast = np.where(f > 1e9, 1e-9, 0.0)
    assert blocks.window_sigma(f, slow + 1e-15, 0.5e-9, 1e9) < blocks.window_sigma(f, fast + 1e-15, 0.5e-9, 1e9)


def test_own_noise_selects_devices():
    f = np.array([1.0, 2.0])
    vectors = {"frequency": f, "onoise_spectrum": np.array([5.0, 5.0]),
               "onoise_n.xs0.xmps1.nsg13_lv_pmos": np.array([3.0, 3.0]),
               "onoise_n.xs0.xmps1.nsg13_lv_pmos_flicker": np.array([2.0, 2.0]),
               "onoise_n.xs0.xc1a.nsg13_lv_pmos": np.array([4.0, 4.0]),
               "onoise_n.xs0.xmni2.nsg13_lv_nmos": np.array([4.0, 4.0]),
               "onoise_n.xs0.xmf4p.nsg13_lv_pmos": np.array([6.0, 6.0]),
               "onoise_n.xs1.xmps1.nsg13_lv_pmos": np.array([7.0, 7.0]),
               "onoise_n.xbias.xm1.nsg13_lv_nmos": np.array([9.0, 9.0])}

    def of(node, copy="xs0"):
        return ["%s.%s" % (copy, d) for d in blocks.DRIVERS[node]]
    assert blocks.own_noise(vectors, of("m1")) == pytest.approx([5.0, 5.0])
    assert blocks.own_noise(vectors, of("m2")) == pytest.approx([4.0, 4.0])
    assert blocks.own_noise(vectors, of("out")) == pytest.approx([6.0, 6.0])
    assert blocks.own_noise(vectors, of("m1", "xs1")) == pytest.approx([7.0, 7.0])
    with pytest.raises(spice.SimError):
        blocks.own_noise(vectors, of("a1"))
    with pytest.raises(spice.SimError):
        blocks.own_noise({"onoise_n.xbias.xm1.nsg13_lv_nmos": f}, of("m1"))


def test_stage_nodes_and_drivers_cover_the_stage():
    # every device of the stage drives exactly one node, except the bit inverters
    root = os.path.join(HERE, "..", "analog", "dstage.sp")
    devices = {line.split()[0].lower() + "." for line in open(root)
               if line[:1] in "Xx" and not line.lower().startswith("xb")}
    listed = [d for node in blocks.STAGE_NODES for d in blocks.DRIVERS[node]]
    assert sorted(listed) == sorted(devices)
    assert set(blocks.DRIVEN_BY) == set(blocks.STAGE_NODES) == set(blocks.DRIVERS)
    assert [n for n, _ in blocks.STAGE_NEXT[:-1]] == list(blocks.STAGE_NODES[1:])


def test_slope_at_an_instant():
    t = np.arange(0, 2e-9, DT)
    ramp = np.clip(VDD - (t - 0.5e-9) * 0.5e9, 0, VDD)
    when = blocks.crossing(t, ramp, 0.7, rising=False)
    assert when == pytest.approx(1.5e-9, abs=2e-12)
    assert blocks.slope_at(t, ramp, when) == pytest.approx(0.5e9, rel=1e-3)
    with pytest.raises(spice.SimError):
        blocks.slope_at(t, ramp, 1e-12)
    with pytest.raises(spice.SimError):
        blocks.crossing(t, ramp, 0.7, rising=True)


def test_read_noise_rejects_garbage(tmp_path):
    bad = tmp_path / "bad.raw"
    bad.write_bytes(b"Title: x\nNo. Variables: 2\n")
    with pytest.raises(spice.SimError):
        blocks.read_noise(str(bad))


# ---- deck output

def test_echo_values():
    text = "junk\ncp gear3_up = -1.08E-05\ncp idle = 4e-12\nother x = 1\n"
    assert blocks.echo_values(text, "cp") == {"gear3_up": -1.08e-05, "idle": 4e-12}
    with pytest.raises(spice.SimError):
        blocks.echo_values("cp idle = nan?\n", "cp")
    with pytest.raises(spice.SimError):
        blocks.echo_values("cp idle = nan\n", "cp")
    with pytest.raises(spice.SimError):
        blocks.echo_values("cp idle =\n", "cp")


# ---- worst over references

def test_bandwidth_figures_both_orders():
    rows = [{"bw_pct": 3.1, "delta": 0.4, "sigma": 1.6}, {"bw_pct": 5.7, "delta": 0.5, "sigma": 1.0}]
    for order in (rows, rows[::-1]):
        got = bench.bandwidth_figures(order)
        assert got["bw_min_pct"] == 3.1 and got["bw_max_pct"] == 5.7
        assert got["delta_over_sigma_min"] == 0.25 and got["delta_over_sigma_max"] == 0.5


def test_worst_lock_both_orders():
    records = [{"lock_cycles": 120}, {"lock_cycles": 187}, {"lock_cycles": 95}]
    assert bench.worst_lock(records) == 187
    assert bench.worst_lock(records[::-1]) == 187
    assert bench.worst_lock(records + [{"lock_cycles": None}]) is None
    assert bench.worst_lock([]) is None


def test_missing_logic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("MEGDEL_LOGIC_ROOT", str(tmp_path))
    with pytest.raises(spice.SimError):
        bench.logic_root()
    (tmp_path / "rtl").mkdir()
    with pytest.raises(spice.SimError):
        bench.logic_root()


def test_lock_points_follow_the_search_rule():
    levels = {"v_mid": 0.63}
    v = [0.35, 0.49, 0.63, 0.72, 0.80]
    # band b: D = (5 ns + 1 ns b) at v_mid, 20 % more at v_slow, 10 % less at v_fast
    delay = np.array([[(5e-9 + 1e-9 * b) * k for k in (1.2, 1.1, 1.0, 0.95, 0.9)] for b in range(8)])
    points = blocks.lock_points(levels, {"vctrl": v, "delay": delay})
    # 150 MHz: T = 6.667 ns, slowest band with D(v_mid) < T is band 1 (6 ns); 75 MHz: band 7 (12 ns)
    assert points[150e6][0] == 1 and points[75e6][0] == 7
    band, v_lock = points[150e6]
    assert 0.35 < v_lock < 0.63
    assert blocks.at_lock({"vctrl": v, "slew_tap": delay}, 1, 0.63, "slew_tap") == pytest.approx(6e-9)
