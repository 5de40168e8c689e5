"""Loop model on loops whose answers are known by hand"""
import copy
import json
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
from model.bandwidth import at_reference, bandwidth_hz, loop_gain  # noqa: E402
from model.loop import Plant  # noqa: E402
from model.params import ParamError, Params  # noqa: E402

HAND = os.path.join(HERE, "cases", "model_hand.json")


def hand_tree():
    with open(HAND) as f:
        return json.load(f)


def linear_tree(slope=10e-9, i_track=0.32e-6, lag=0.0, q=0.0, sigma=1.5e-12):
    """Every band a straight line of SLOPE through D = 6.667 ns at 0.575 V, an ideal detector."""
    tree = hand_tree()
    v = tree["line"]["vctrl_v"]
    tree["line"]["delay_s"] = [[6.6667e-9 + (1.14 ** b - 1) * 3e-9 + slope * (0.575 - x) for x in v]
                               for b in range(8)]
    tree["pump"]["track_a"] = [i_track] * 8
    tree["pump"]["q_cycle_c"] = q
    tree["bias_lag_s"] = lag
    tree["sigma_s"] = sigma
    return tree


# ---- parameters

def test_hand_case_loads():
    p = Params.load(HAND)
    assert p.v_slow < p.v_mid < p.v_fast
    assert p.i_pump(3, 0, 1) == pytest.approx(10e-6)
    assert p.i_pump(0, 7, 3) == pytest.approx(4 * p.i_track[7])


@pytest.mark.parametrize("path", ["c_loop_f", "levels.v_mid_v", "pump.gear_a.3", "detector.width.d60",
                                  "line.delay_s", "pump.track_a"])
def test_missing_parameter_fails(path):
    tree = hand_tree()
    node = tree
    keys = path.split(".")
    for k in keys[:-1]:
        node = node[k]
    del node[keys[-1]]
    with pytest.raises(ParamError):
        Params.load(tree)


@pytest.mark.parametrize("path,value", [("c_loop_f", "20p"), ("sigma_s", float("nan")),
                                        ("c_loop_f", -1.0), ("pump.track_a", [1e-7] * 7),
                                        ("levels.v_mid_v", 0.9), ("bias_lag_s", True)])
def test_garbled_parameter_fails(path, value):
    tree = hand_tree()
    node = tree
    keys = path.split(".")
    for k in keys[:-1]:
        node = node[k]
    node[keys[-1]] = value
    with pytest.raises(ParamError):
        Params.load(tree)


def test_rising_delay_fails():
    tree = hand_tree()
    tree["line"]["delay_s"][3] = tree["line"]["delay_s"][3][::-1]
    with pytest.raises(ParamError):
        Params.load(tree)


def test_unreadable_file_fails(tmp_path):
    bad = tmp_path / "bad.json"
    bad.write_text('{"c_loop_f": 2e-11,')
    with pytest.raises(ParamError):
        Params.load(str(bad))
    with pytest.raises(ParamError):
        Params.load(str(tmp_path / "absent.json"))


# ---- bandwidth known by hand

def test_bandwidth_by_hand():
    # delta = 0.32 uA * 10 ns/V * 3.333 ns / 20 pF = 0.5333 ps
    # K = 0.5333 * 0.7979 / 1.5 + 0.5333 / 3333 = 0.28389, f_bw = 0.33393 * 150 MHz / 2 pi
    p = Params.load(linear_tree())
    r = at_reference(p, 150e6)
    assert r["delta"] == pytest.approx(0.5333e-12, rel=2e-3)
    assert r["k"] == pytest.approx(0.28389, rel=2e-3)
    assert r["f_bw"] == pytest.approx(7.972e6, rel=2e-3)
    assert r["bw_pct"] == pytest.approx(5.315, rel=2e-3)


def test_bandwidth_scales_with_current():
    p1 = Params.load(linear_tree(i_track=0.32e-6))
    p2 = Params.load(linear_tree(i_track=0.64e-6))
    d1 = at_reference(p1, 150e6)["delta"]
    d2 = at_reference(p2, 150e6)["delta"]
    assert d2 / d1 == pytest.approx(2.0, rel=1e-6)


def test_gain_formula():
    assert loop_gain(0.5e-12, 1.5e-12, 3.333e-9) == pytest.approx(0.26611, rel=1e-3)
    assert bandwidth_hz(0.26611, 150e6) == pytest.approx(7.386e6, rel=1e-3)
    assert bandwidth_hz(1.2, 150e6) == math.inf
    with pytest.raises(ValueError):
        loop_gain(0.5e-12, 0.0, 3.333e-9)


def test_search_rule():
    p = Params.load(HAND)
    r = at_reference(p, 150e6)
    from model.line import Line
    line = Line(p)
    assert line.delay(r["band"], p.v_mid) < 1 / 150e6
    if r["band"] < 7:
        assert line.delay(r["band"] + 1, p.v_mid) >= 1 / 150e6


# ---- time domain

def relay_steps(tree, e0_s, cycles=400):
    p = Params.load(tree)
    line_period = 1 / 150e6
    from model.line import Line
    v0 = Line(p).lock_point(1, line_period + e0_s)
    plant = Plant(p, 150e6, sigma_s=0.0, vctrl0=v0)
    plant.band = 1
    errors, signs = [], []
    for _ in range(cycles):
        errors.append(plant.e_s)
        up, dn = plant.cycle(0, 0, 1, 1)
        signs.append(+1 if up else -1 if dn else 0)
    return np.array(errors), np.array(signs), plant


def test_relay_step_matches_delta():
    tree = linear_tree(sigma=0.0)
    errors, signs, _ = relay_steps(tree, -30e-12, cycles=5)
    assert errors[0] == pytest.approx(-30e-12, abs=1e-15)
    assert np.all(signs == 1)
    steps = np.diff(errors)
    # delta (1 + |e|/W0) with delta = 0.5333 ps, W0 = 3.333 ns
    assert steps[0] == pytest.approx(0.5333e-12 * (1 + 30e-12 / 3.333e-9), rel=3e-3)


@pytest.mark.parametrize("e0", [-50e-12, 80e-12])
def test_step_settles_as_counted(e0):
    errors, signs, _ = relay_steps(linear_tree(sigma=0.0), e0)
    settled = int(np.argmax(np.abs(errors) < 0.5333e-12))
    # |e0|/delta cycles, a little fewer for the proportional part
    expected = abs(e0) / 0.5333e-12
    assert expected * 0.97 < settled <= expected + 1
    first = signs[0]
    assert first == (1 if e0 < 0 else -1)
    assert np.all(np.abs(errors[settled:]) < 1.1e-12)


def test_signed_charge_biases_lock():
    q = 0.25 * 0.32e-6 * 3.333e-9
    errors, signs, _ = relay_steps(linear_tree(sigma=0.0, q=q), 0.0, cycles=300)
    tail = signs[-200:]
    # a charge that raises vctrl (faster) each cycle needs more up than dn
    assert (tail == 1).sum() > (tail == -1).sum()


def test_bias_lag():
    tree = linear_tree(sigma=0.0, lag=13e-9)
    p = Params.load(tree)
    plant = Plant(p, 150e6, sigma_s=0.0, vctrl0=0.5)
    plant.vctrl = 0.6
    plant.hold(13e-9, 0, preset=0)
    assert plant.v_bias == pytest.approx(0.5 + 0.1 * (1 - math.exp(-1)), abs=1e-4)


def test_bias_lag_two_poles():
    # 17.5 and 3.3 ns in cascade: 1 - (t1 e^-t/t1 - t2 e^-t/t2)/(t1 - t2) after a step
    tree = linear_tree(sigma=0.0, lag=17.5e-9)
    tree["bias_lag2_s"] = 3.3e-9
    p = Params.load(tree)
    plant = Plant(p, 150e6, sigma_s=0.0, vctrl0=0.5)
    plant.vctrl = 0.6
    for _ in range(100):
        plant.hold(0.2e-9, 0, preset=0)
    t1, t2, t = 17.5e-9, 3.3e-9, 20e-9
    want = 1 - (t1 * math.exp(-t / t1) - t2 * math.exp(-t / t2)) / (t1 - t2)
    assert (plant.v_bias - 0.5) / 0.1 == pytest.approx(want, rel=1e-3)
    # one step of 20 ns lands where a hundred of 0.2 ns do
    once = Plant(p, 150e6, sigma_s=0.0, vctrl0=0.5)
    once.vctrl = 0.6
    once.hold(20e-9, 0, preset=0)
    assert once.v_bias == pytest.approx(plant.v_bias, abs=1e-6)
    # equal poles: 1 - (1 + t/tau) e^-t/tau
    tree["bias_lag2_s"] = 17.5e-9
    same = Plant(Params.load(tree), 150e6, sigma_s=0.0, vctrl0=0.5)
    same.vctrl = 0.6
    same.hold(20e-9, 0, preset=0)
    want = 1 - (1 + t / t1) * math.exp(-t / t1)
    assert (same.v_bias - 0.5) / 0.1 == pytest.approx(want, rel=1e-3)


def test_clamps():
    p = Params.load(HAND)
    plant = Plant(p, 150e6, sigma_s=0.0, vctrl0=0.6)
    # band 3 at 150 MHz is too slow everywhere: dn every cycle until the v_fast clamp
    for _ in range(200):
        assert plant.cycle(0, 3, 3, 1) == (False, True)
    assert plant.vctrl == pytest.approx(p.v_fast, abs=1e-12)

    # band 2 at 100 MHz is too fast everywhere: up until the v_slow clamp
    plant = Plant(p, 100e6, sigma_s=0.0, vctrl0=0.6)
    for _ in range(200):
        assert plant.cycle(0, 3, 2, 1) == (True, False)
    assert plant.vctrl == pytest.approx(p.v_slow, abs=1e-12)


def test_preset_slews():
    p = Params.load(HAND)
    plant = Plant(p, 150e6, sigma_s=0.0)
    plant.cycle(1, 3, 0, 1)
    assert plant.vctrl == pytest.approx(12e6 / 150e6, rel=1e-6)
    for _ in range(20):
        plant.cycle(1, 3, 0, 1)
    assert plant.vctrl == pytest.approx(p.v_fast)
    for _ in range(20):
        plant.cycle(2, 3, 0, 1)
    assert plant.vctrl == pytest.approx(p.v_mid)


def test_preset_waits_for_the_bias_after_power_up():
    tree = hand_tree()
    tree["preset"]["powerup_delay_s"] = 100e-9
    p = Params.load(tree)
    plant = Plant(p, 150e6, sigma_s=0.0)
    # 15 cycles of 6.667 ns end exactly at 100 ns: vctrl has not moved, and the line is dead
    for _ in range(15):
        plant.cycle(1, 3, 0, 1)
    assert plant.vctrl == pytest.approx(0.0, abs=1e-9)
    assert not plant.running
    plant.cycle(1, 3, 0, 1)
    assert plant.vctrl == pytest.approx(12e6 / 150e6, rel=1e-6)
    # half a cycle of the delay left: half a cycle's slew
    plant = Plant(p, 150e6, sigma_s=0.0)
    plant.hold(100e-9 - 0.5 / 150e6, 0, preset=1)
    plant.cycle(1, 3, 0, 1)
    assert plant.vctrl == pytest.approx(0.5 * 12e6 / 150e6, rel=1e-6)
    for _ in range(40):
        plant.cycle(1, 3, 0, 1)
    assert plant.running


def test_loop_started_from_a_voltage_has_no_power_up_delay():
    tree = hand_tree()
    tree["preset"]["powerup_delay_s"] = 100e-9
    plant = Plant(Params.load(tree), 150e6, sigma_s=0.0, vctrl0=0.2)
    plant.cycle(1, 3, 0, 1)
    assert plant.vctrl == pytest.approx(0.2 + 12e6 / 150e6, rel=1e-6)


def test_negative_power_up_delay_fails():
    tree = hand_tree()
    tree["preset"]["powerup_delay_s"] = -1e-9
    with pytest.raises(ParamError):
        Params.load(tree)


def test_hold_high_runs_last_pulse():
    p = Params.load(HAND)
    plant = Plant(p, 150e6, sigma_s=0.0, vctrl0=0.6)
    up, dn = plant.cycle(0, 3, 7, 1)
    assert dn and not up
    plant.hold(2e-6, 1)
    assert plant.vctrl == pytest.approx(p.v_fast, abs=1e-9)
    plant = Plant(p, 150e6, sigma_s=0.0, vctrl0=0.6)
    plant.cycle(0, 3, 7, 1)
    v = plant.vctrl
    plant.hold(2e-6, 0)
    assert plant.vctrl == pytest.approx(v + p.i_leak * 2e-6 / p.c_loop, rel=1e-9)


def test_supply_step_moves_delay():
    p = Params.load(HAND)
    plant = Plant(p, 150e6, sigma_s=0.0, vctrl0=0.6)
    d0 = plant.d_s
    plant.step_supply(0.03)
    assert plant.d_s == pytest.approx(d0 * (1 + p.supply_rel_per_v * 0.03))
    assert plant.d_s < d0


def test_harmonic_bits():
    p = Params.load(HAND)
    delay = Plant(p, 150e6, sigma_s=0.0, vctrl0=0.6).d_s

    def at(ratio):
        return Plant(p, ratio / delay, sigma_s=0.0, vctrl0=0.6).harmonic()

    assert at(1.0) == (False, False)
    assert at(1.5)[0] is True
    assert at(0.6) == (False, True)
    assert at(0.8) == (False, False)

    # shs covers D below 4/3 max(d, 1 - d) T: 0.8 T at 40 % and at 60 % duty
    def at_duty(ratio, duty):
        return Plant(p, ratio / delay, duty=duty, sigma_s=0.0, vctrl0=0.6).harmonic()

    for duty in (0.4, 0.6):
        assert at_duty(0.55, duty) == (False, True)
        assert at_duty(0.75, duty) == (False, True)
        assert at_duty(0.85, duty) == (False, False)
        assert at_duty(1.0, duty) == (False, False)
        assert at_duty(1.5, duty)[0] is True


def test_detector_signs():
    p = Params.load(HAND)
    from model.detector import Detector, DN, UP, NONE
    det = Detector(p, 0.5)
    T = 1 / 150e6
    assert det.decide(0.99 * T, T)[0] == UP
    assert det.decide(1.01 * T, T)[0] == DN
    sign, width, both = det.decide(0.97 * T, T)
    assert width == pytest.approx(0.53 * T, rel=1e-3) and not both
    # blind below dT: the hand table says dn
    assert det.decide(0.42 * T, T)[0] == DN
    tree = hand_tree()
    tree["detector"]["dead_zone_s"] = 2e-12
    det = Detector(Params.load(tree), 0.5)
    assert det.decide(T - 1e-12, T) == (NONE, 0.0, False)
    assert det.decide(T - 3e-12, T)[0] == UP


def test_detector_both_outputs():
    # below 50 % duty, between d T and (1 - d) T, both outputs pulse: the samplers see both set
    from model.detector import Detector
    from model.loop import Plant
    p = Params.load(HAND)
    T = 1 / 150e6
    det = Detector(p, 0.4)
    assert det.decide(0.5 * T, T)[2] is True
    assert det.decide(1.5 * T, T)[2] is True
    assert det.decide(0.97 * T, T)[2] is False
    assert Detector(p, 0.5).decide(0.5 * T, T)[2] is False
    plant = Plant(p, 1 / T, duty=0.4, sigma_s=0.0, vctrl0=p.v_mid)
    line_d = plant.d_s
    plant.set_ref(1 / (2 * line_d))
    assert plant.cycle(0, 3, 0, 1) == (True, True)


# ---- measured case and optional terms

# figures the model bench printed for each committed case: least and largest bandwidth (% of
# f_ref) and the model's count for a +1 % step at 150 MHz
BENCH_FIGURES = {"tt": (3.43142, 4.73255, 110), "ss_hot": (2.69324, 4.7966, 85),
                 "ff_cold": (4.47449, 7.00329, 98), "sf_hot": (1.90689, 3.21003, 107),
                 "fs_hot": (2.41696, 3.95217, 132)}


@pytest.mark.parametrize("corner", sorted(BENCH_FIGURES))
def test_measured_case_reproduces_bench(corner):
    from model.step import step_response
    p = Params.load(os.path.join(HERE, "cases", "model_%s.json" % corner))
    assert p.corner == corner
    rows = [at_reference(p, f) for f in (75e6, 100e6, 125e6, 150e6)]
    low, high, steps = BENCH_FIGURES[corner]
    assert min(r["bw_pct"] for r in rows) == pytest.approx(low, rel=1e-4)
    assert max(r["bw_pct"] for r in rows) == pytest.approx(high, rel=1e-4)
    assert step_response(p, 150e6, step=0.01)[0] == steps


def test_jitter_per_reference():
    tree = hand_tree()
    tree["jitter"] = {"f_ref_hz": [75e6, 150e6], "sigma_s": [4e-12, 2e-12]}
    p = Params.load(tree)
    assert p.sigma_at(75e6) == pytest.approx(4e-12)
    assert p.sigma_at(150e6) == pytest.approx(2e-12)
    # log-log between the points: sigma ~ f^-1 here, so 2.828 ps at 106 MHz
    assert p.sigma_at(150e6 / math.sqrt(2)) == pytest.approx(2 * math.sqrt(2) * 1e-12, rel=1e-6)
    assert Plant(p, 75e6).sigma == pytest.approx(4e-12)
    tree["jitter"]["sigma_s"] = [4e-12]
    with pytest.raises(ParamError):
        Params.load(tree)


def test_charge_per_pulse_adds_to_step():
    q = 0.2e-15
    tree = linear_tree()
    tree["pump"]["q_pulse_c"] = q
    p = Params.load(tree)
    # delta = (0.32 uA * 3.333 ns + 0.2 fC) * 10 ns/V / 20 pF = 0.6333 ps
    assert at_reference(p, 150e6)["delta"] == pytest.approx(0.6333e-12, rel=2e-3)
    errors, signs, _ = relay_steps(tree, -30e-12, cycles=3)
    assert errors[1] - errors[0] == pytest.approx((0.32e-6 * (3.3333e-9 + 30e-12) + q) * 10e-9 / 20e-12,
                                                  rel=3e-3)


def test_step_response_counted_by_hand():
    from model.step import step_response
    # +1 % of T = 66.7 ps, relay step 0.533 ps (1 + |e|/W0): inside 6.67 ps after ~112 cycles
    p = Params.load(linear_tree())
    n, errors = step_response(p, 150e6, step=0.01)
    assert 105 <= n <= 114
    assert errors[0] == pytest.approx(-66.0e-12, abs=1.5e-12)
    # a step the other way settles from above in the same count
    n_down, errors_down = step_response(p, 150e6, step=-0.01)
    assert errors_down[0] > 0
    assert abs(n_down - n) <= 3
    # twice the current, half the cycles
    n_fast, _ = step_response(Params.load(linear_tree(i_track=0.64e-6)), 150e6, step=0.01)
    assert n_fast == pytest.approx(n / 2, abs=3)


# ---- sets that hold only some block runs

def step_only_tree(band=1):
    """The linear case as a step-only set: one band's line and current, the detector at 50 %."""
    tree = linear_tree()
    tree["parts"] = ["levels", "line", "detector", "lag", "pump"]
    for key in ("sigma_s", "jitter", "supply_rel_per_v"):
        tree.pop(key, None)
    tree["line"]["delay_s"] = [row if b == band else None for b, row in enumerate(tree["line"]["delay_s"])]
    tree["pump"]["track_a"] = [i if b == band else None for b, i in enumerate(tree["pump"]["track_a"])]
    for key in ("gear_a", "icp_scale"):
        del tree["pump"][key]
    for group in ("sign", "width"):
        for duty in ("d40", "d60"):
            del tree["detector"][group][duty]
    return tree


def test_step_only_set_gives_the_full_count():
    from model.step import step_response
    full, _ = step_response(Params.load(linear_tree()), 150e6, step=0.01, band=1)
    p = Params.load(step_only_tree())
    assert p.partial
    n, _ = step_response(p, 150e6, step=0.01, band=1)
    assert n == full


@pytest.mark.parametrize("use", [
    lambda p: p.sigma_at(150e6),
    lambda p: p.i_pump(3, 1, 1),
    lambda p: p.i_pump(0, 1, 3),
    lambda p: p.i_pump(0, 2, 1),
    lambda p: Plant(p, 150e6).cycle(0, 0, 1, 1),
])
def test_step_only_set_refuses_what_it_lacks(use):
    with pytest.raises((ParamError, ValueError)):
        use(Params.load(step_only_tree()))


def test_step_only_set_refuses_unmeasured_band():
    from model.line import Line
    p = Params.load(step_only_tree())
    assert Line(p).delay(1, 0.5) > 0
    with pytest.raises(ValueError):
        Line(p).delay(2, 0.5)
    with pytest.raises(ValueError):
        Line(p).search(1 / 150e6)


def test_full_set_needs_every_band():
    tree = linear_tree()
    tree["line"]["delay_s"][3] = None
    with pytest.raises(ParamError):
        Params.load(tree)
    tree = linear_tree()
    tree["pump"]["track_a"][3] = None
    with pytest.raises(ParamError):
        Params.load(tree)


@pytest.mark.parametrize("parts", [["line", "pump"], ["levels", "noise"], "levels"])
def test_unknown_or_short_parts_fail(parts):
    tree = step_only_tree()
    tree["parts"] = parts
    with pytest.raises(ParamError):
        Params.load(tree)


def test_step_only_set_with_no_band_fails():
    tree = step_only_tree()
    tree["line"]["delay_s"] = [None] * 8
    with pytest.raises(ParamError):
        Params.load(tree)


# ---- running line's gain

def test_running_gain_scales_the_slope_at_its_pivot():
    from model.line import Line
    plain = Line(Params.load(hand_tree()))
    tree = hand_tree()
    tree["line"].update(running_gain=0.8, running_pivot_v=0.55)
    scaled = Line(Params.load(tree))
    assert scaled.delay(2, 0.55) == pytest.approx(plain.delay(2, 0.55), rel=1e-12)
    assert scaled.kdl(2, 0.55) == pytest.approx(0.8 * plain.kdl(2, 0.55), rel=1e-9)
    # 50 mV from the pivot reads the curve 40 mV from it
    assert scaled.delay(2, 0.60) == pytest.approx(plain.delay(2, 0.59), rel=1e-12)
    assert scaled.delay(2, 0.50) == pytest.approx(plain.delay(2, 0.51), rel=1e-12)


def test_running_gain_slows_the_step():
    from model.step import step_response
    tree = linear_tree()
    n1, _ = step_response(Params.load(tree), 150e6, step=0.01, band=1)
    tree["line"].update(running_gain=0.5, running_pivot_v=0.575)
    n2, _ = step_response(Params.load(tree), 150e6, step=0.01, band=1)
    assert n2 == pytest.approx(2 * n1, abs=4)


@pytest.mark.parametrize("gain,pivot", [(0.0, 0.55), (-0.8, 0.55), (0.8, 0.9), (0.8, None)])
def test_bad_running_gain_fails(gain, pivot):
    tree = hand_tree()
    tree["line"]["running_gain"] = gain
    if pivot is not None:
        tree["line"]["running_pivot_v"] = pivot
    with pytest.raises(ParamError):
        Params.load(tree)
