"""Noise bench arithmetic and its known-answer circuits"""
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "common"))
import noise  # noqa: E402
import spice  # noqa: E402

K_B = 1.380649e-23


# ---------------------------------------------------------------- arithmetic

def test_integrate_flat_and_flicker():
    f = np.logspace(3, 9, 50)
    assert noise.integrate(f, np.full_like(f, 2e-30), 1e4, 75e6) == pytest.approx(2e-30 * (75e6 - 1e4), rel=1e-3)
    assert noise.integrate(f, 3e-24 / f, 1e4, 75e6) == pytest.approx(3e-24 * math.log(7500), rel=1e-3)


def test_fold_keeps_the_variance_of_white_noise():
    # white up to 2 GHz, sampled at 150 MHz: every image lands in (0, 75 MHz)
    f = np.logspace(3, 11, 800)
    s = np.where(f < 2e9, 1e-30, 1e-40)
    at = np.linspace(1e4, 75e6, 2000)
    folded = noise.fold(f, s, 150e6, at)
    assert np.trapezoid(folded, at) == pytest.approx(1e-30 * 2e9, rel=0.03)
    assert np.std(folded) / np.mean(folded) < 0.05


def test_box_sensitivity_transform():
    # gamma = g over a window W: G(0) = g W, and |G| = g W |sinc(f W)|
    w, g = 200e-12, 5e12
    tau = np.linspace(-w, 0, 41)
    f = np.array([1e6, 1e9, 2.5e9])
    got = np.abs(noise.isf_transform(tau, np.full_like(tau, g), f, points=4001))
    assert got == pytest.approx(g * w * np.abs(np.sinc(f * w)), rel=2e-3)


def test_white_edge_variance_is_half_density_times_gamma_squared():
    # sigma^2 = S_i/2 * integral gamma^2 dtau for white current noise
    w, g, s_i = 300e-12, 4e12, 1e-24
    tau = np.linspace(-w, 0, 31)
    gamma = g * (1 + tau / w)
    f = np.logspace(3, 12, 4000)
    var = noise.integrate(f, noise.edge_psd(f, np.full_like(f, s_i), noise.isf_transform(tau, gamma, f)))
    assert var == pytest.approx(s_i / 2 * g ** 2 * w / 3, rel=0.03)


def test_loop_transfers_at_dc_and_nyquist():
    k = 0.3
    dc, nyq = np.array([1.0 + 0j]), np.array([-1.0 + 0j])
    # a stage ahead of an edge is taken back by (tap + 1)/8 of it; stage 8 only through the loop
    assert noise.chain_edges(3, k, dc)[:, 0].real == pytest.approx([-1 / 8, -3 / 8, 1 - 5 / 8, 1 - 7 / 8])
    assert noise.chain_edges(8, k, dc)[:, 0].real == pytest.approx([-1 / 8, -3 / 8, -5 / 8, -7 / 8])
    # receiver and replica: the detector sees their difference from cycle to cycle, none at DC
    assert noise.chain_edges(-1, k, dc)[:, 0].real == pytest.approx([1, 1, 1, 1])
    # the bias lines are cancelled at DC and pass at Nyquist, less the loop's part
    assert np.abs(noise.bias_edges(k, dc)[:, 0]) == pytest.approx([0, 0, 0, 0], abs=1e-12)
    h = k / (-2 + k)
    assert noise.bias_edges(k, nyq)[:, 0].real == pytest.approx([(t + 1) * (1 - h * 10 / 8) for t in (0, 2, 4, 6)])
    # pump charge at DC: Kdl/(C K) a coulomb, scaled by (tap + 1)/8
    assert noise.pump_edges(k, 1e-8, 2e-11, dc)[:, 0].real == pytest.approx(
        [(t + 1) / 8 * 1e-8 / 2e-11 / k for t in (0, 2, 4, 6)])


def test_bias_devices_add_in_phase_across_nodes():
    tau = np.linspace(-1e-9, 0, 21)
    isf = {"stage_m1": {"tau": tau, "gamma": np.full(21, 2e12)},
           "stage_m2": {"tau": tau, "gamma": np.full(21, 3e12)},
           "stage_tap": {"tau": tau, "gamma": np.full(21, 1e12)}}
    f = np.logspace(3, 11, 30)

    def spectrum(a, b):
        return {"freq": f, "devices": {"m1": np.full(30, a), "m2": np.full(30, b)}}
    spectra = {"stage_m1": spectrum(4e-24, 1e-24), "stage_m2": spectrum(1e-24, 4e-24),
               "stage_tap": spectrum(1e-24, 9e-24)}
    got = noise.bias_psd(isf, spectra)[0]
    # at 1 kHz |G| is gamma times the 1 ns window
    g1, g2, g_tap = 2e12 * 1e-9, 3e12 * 1e-9, 1e12 * 1e-9
    want = (g1 * 2e-12 + g2 * 1e-12 + g_tap * 1e-12) ** 2 + (g1 * 1e-12 + g2 * 2e-12 + g_tap * 3e-12) ** 2
    assert got == pytest.approx(want, rel=1e-3)
    spectra["stage_tap"]["devices"].pop("m2")
    with pytest.raises(spice.SimError, match="differ"):
        noise.bias_psd(isf, spectra)


def test_stage_classes_and_their_instants():
    # the ramps are timed by the sharpener each drives, the tap by its own crossing
    nodes = noise.class_nodes("r", "r")
    assert nodes["stage_m1"] == "xrl.xs3.m1" and nodes["stage_m2"] == "xrl.xs3.m2" and nodes["stage_tap"] == "rt3"
    assert noise.timing_node("stage_m1", "xkl.xs5.m1") == ("xkl.xs5.a1", "rise")
    assert noise.timing_node("stage_m2", "xrl.xs3.m2") == ("xrl.xs3.a3", "fall")
    assert noise.timing_node("stage_tap", "rt3") == ("rt3", "rise")
    assert set(noise.STAGE) <= set(noise.CHAIN)
    held = noise.line_held("r")
    for name in noise.STAGE:
        assert nodes[name] in held and noise.timing_node(name, nodes[name])[0] in held
    assert not any(n.endswith(".mid") for n in held)


def test_kick_plan_gives_every_stage_class_twenty_kicks():
    snap = {name: {"offset": 0.5e-9 + 0.01e-9 * k, "transition": 100e-12}
            for k, name in enumerate(noise.CLASSES)}
    snap["stage_m1"]["offset"], snap["stage_m2"]["offset"] = 2.6e-9, 2.9e-9
    snap["stage_tap"]["offset"] = 3.1e-9
    snap["obuf_out"]["offset"] = 3.5e-9
    plan = noise.kick_plan(snap)
    counts = {name: sum(1 for k in plan if k["class"] == name) for name in noise.STAGE}
    print("stage kicks per class: %s" % counts)
    assert all(20 <= n <= 50 for n in counts.values())
    # every stage kick lands on its class's own nodes
    for kick in plan:
        if kick["class"] in noise.STAGE:
            assert kick["node"] in noise.kick_nodes()[kick["class"]]


def test_edge_combination():
    f = np.array([1e4, 30e6, 75e6])
    one = np.array([[1.0], [0.0], [0.0], [0.0]])
    assert noise.edge_combination(one, f, 150e6) == pytest.approx([1 / 16] * 3)
    assert noise.edge_combination(np.ones((4, 1)), np.array([0.0]), 150e6) == pytest.approx([1.0])
    # the other order of unequal weights gives the same power
    a = np.array([[2.0], [0.5], [0.0], [0.0]])
    b = np.array([[0.5], [2.0], [0.0], [0.0]])
    assert noise.edge_combination(a, f, 150e6) == pytest.approx(noise.edge_combination(b, f, 150e6))


def test_phase_noise_level():
    # 1e-30 s^2/Hz of timing at 600 MHz: (2 pi 600e6)^2 1e-30 / 2
    assert noise.phase_noise_dbc(np.array([1e-30]), 600e6)[0] == pytest.approx(
        10 * math.log10((2 * math.pi * 6e8) ** 2 * 1e-30 / 2))


def test_bad_inputs_fail(tmp_path):
    with pytest.raises(spice.SimError):
        noise.isf_transform([0.0, 1e-12], [1.0, 2.0], [1e6])
    with pytest.raises(spice.SimError):
        noise.isf_transform([0.0, 1e-12, 2e-12], [1.0, float("nan"), 2.0], [1e6])
    with pytest.raises(spice.SimError):
        noise.edge_psd(np.array([1e6]), np.array([-1e-24]), np.array([1.0]))
    with pytest.raises(spice.SimError):
        noise.fold(np.logspace(3, 9, 10), np.ones(10), 150e6, np.array([80e6]))
    with pytest.raises(spice.SimError):
        noise.integrate(np.logspace(5, 9, 10), np.ones(10), 1e4, 75e6)
    with pytest.raises(spice.SimError, match="no spectrum"):
        noise.read_spectrum(str(tmp_path), "absent")
    garbled = tmp_path / "noise_garbled.raw"
    garbled.write_bytes(b"Title: x\nNo. Variables: 2\n")
    with pytest.raises(spice.SimError):
        noise.read_spectrum(str(tmp_path), "garbled")


def bench_module():
    import importlib.util
    spec = importlib.util.spec_from_file_location("noise_bench", os.path.join(ROOT, "benches", "noise.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_loop_from_the_corner_set():
    bench = bench_module()
    loop = bench.loop_at_corner("tt")
    assert 0 < loop["k"] < 1 and loop["kdl"] > 0 and loop["c_loop"] > 0
    assert loop["w0"] == pytest.approx(0.5 / 150e6, rel=0.1)
    with pytest.raises(spice.SimError, match="no usable parameter set"):
        bench.loop_at_corner("nocorner")


# ---------------------------------------------------------------- RC-loaded inverter, kT/C

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

RC_R, RC_C, VDD = 10e3, 100e-15, 1.2
RC_PERIOD = 20e-9
RC_KICKS = 24
RC_Q = 2e-15


def rc_deck(kicks):
    """Two copies of a step through R into C (the inverter's pull-up as a resistor); copy a
    takes one charge kick a cycle."""
    pts = ["0 0"]
    for t in kicks:
        pts += ["%.6gn 0" % ((t - 5e-12) * 1e9), "%.6gn %g" % (t * 1e9, RC_Q / 5e-12),
                "%.6gn 0" % ((t + 5e-12) * 1e9)]
    return "\n".join([
        "* RC-loaded step, charge kicks",
        "vs s 0 pulse(0 %g 1n 1p 1p %gn %gn)" % (VDD, RC_PERIOD / 2 * 1e9, RC_PERIOD * 1e9),
        "ra s a %g" % RC_R, "ca a 0 %g" % RC_C,
        "rb s b %g" % RC_R, "cb b 0 %g" % RC_C,
        "ik 0 a pwl(%s)" % " ".join(pts),
        ".control", "set num_threads=1",
        "tran 1p %gn 0 5p" % ((len(kicks) + 1) * RC_PERIOD * 1e9),
        "set filetype=binary", "write rc.raw v(a) v(b)", ".endc", ".end", ""])


def rc_noise_deck():
    """The node held at VDD/2 with the step high: the short-circuit noise current of R."""
    return "\n".join([
        "* RC node at its crossing, noise current",
        "vs s 0 dc %g" % VDD, "ra s a %g" % RC_R, "ca a 0 %g" % RC_C,
        "vh a 0 dc %g ac 1" % (VDD / 2), "hp pr 0 vh 1",
        ".control", "set num_threads=1", "op",
        "noise v(pr) vh %s" % noise.NOISE_SWEEP,
        "setplot noise1", "set filetype=binary", "write noise_rc.raw", ".endc", ".end", ""])


@needs_ngspice
def test_rc_step_jitter_is_kt_over_c(tmp_path):
    print("RC-loaded step: %d kicks in one transient, then .noise at the crossing" % RC_KICKS)
    tau_rc = RC_R * RC_C
    cross = 1e-9 + tau_rc * math.log(2)
    phases = np.linspace(-6 * tau_rc, 0.5 * tau_rc, RC_KICKS)
    kicks = [(n + 1) * RC_PERIOD + cross + p for n, p in enumerate(phases)]
    (tmp_path / "rc.sp").write_text(rc_deck(kicks))
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True)
    w = spice.read_raw(str(tmp_path / "rc.raw"))
    ta = spice.edges(w["time"], w["v(a)"], VDD / 2)
    tb = spice.edges(w["time"], w["v(b)"], VDD / 2)
    gamma = [(ta[n + 1] - tb[n + 1]) / RC_Q for n in range(RC_KICKS)]

    (tmp_path / "rcn.sp").write_text(rc_noise_deck())
    subprocess.run(["ngspice", "-b", "rcn.sp"], cwd=tmp_path, check=True, capture_output=True)
    spectrum = noise.read_spectrum(str(tmp_path), "rc")
    s_i = noise.loglog(spectrum["freq"], spectrum["total"], noise.DENSE)
    assert s_i[0] == pytest.approx(4 * K_B * 300.15 / RC_R, rel=0.01)

    var = noise.integrate(noise.DENSE, noise.edge_psd(noise.DENSE, s_i,
                                                      noise.isf_transform(phases, gamma, noise.DENSE)))
    slew = VDD / (2 * tau_rc)
    hand = math.sqrt(K_B * 300.15 / RC_C) / slew
    print("sigma %.4f ps from kicks and .noise, %.4f ps from kT/C" % (math.sqrt(var) * 1e12, hand * 1e12))
    assert math.sqrt(var) == pytest.approx(hand, rel=0.1)


# ---------------------------------------------------------------- one starved stage, by hand

STAGE_PERIOD = 1 / 150e6
STAGE_KICKS = 20
STAGE_Q = 1e-15
STAGE_VCTRL = 0.52


def kit_header():
    root = os.environ.get("PDK_ROOT")
    if not root or not os.path.isdir(os.path.join(root, "ihp-sg13g2")):
        pytest.skip("the ihp-sg13g2 kit is not under PDK_ROOT")
    models = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    lines = [".lib %s %s" % (os.path.join(models, lib), section) for lib, section in
             (("cornerMOSlv.lib", "mos_tt"), ("cornerCAP.lib", "cap_typ"), ("cornerRES.lib", "res_typ"))]
    lines += [".temp 27", ".param vdd=1.2"]
    lines += [".include %s" % os.path.join(ROOT, "analog", "%s.sp" % cell) for cell in ("dstage", "dlbias", "tload")]
    return "\n".join(lines)


def stage_chain(p):
    """A driver stage, the stage under test and its next stage, each tap with three tap inputs."""
    lines = ["r%s src %sin 1000" % (p, p),
             "x%sd %sin %sd vcn vcp vdd 0 0 vdd 0 dstage" % (p, p, p),
             "x%ss %sd %ss vcn vcp vdd 0 0 vdd 0 dstage" % (p, p, p),
             "x%sn %ss %sn vcn vcp vdd 0 0 vdd 0 dstage" % (p, p, p),
             "x%snn %sn %snn vcn vcp vdd 0 0 vdd 0 dstage" % (p, p, p)]
    for node in ("d", "s", "n"):
        lines += ["x%sl%s%d %s%s vdd 0 tload" % (p, node, k, p, node) for k in range(3)]
        lines.append("x%sw%s %s%s 0 cparasitic c=12f" % (p, node, p, node))
    return lines


def stage_common():
    return ["vdd vdd 0 1.2", "vc vctrl 0 %g" % STAGE_VCTRL, "xb vctrl vcn vcp vdd 0 dlbias"]


@needs_ngspice
def test_starved_stage_against_hand_estimate(tmp_path):
    header = kit_header()
    spice.prepare(str(tmp_path))
    print("starved stage: %d kicks on m1 in one transient" % STAGE_KICKS)

    # kicks on copy a's m1 node, one a cycle, swept from 0.3 to 2.3 ns after the source edge
    starts = [2e-9 + (n + 2) * STAGE_PERIOD for n in range(STAGE_KICKS)]
    planned = [s + 0.3e-9 + 2e-9 * n / (STAGE_KICKS - 1) for n, s in enumerate(starts)]
    pts = ["0 0"]
    for t in planned:
        pts += ["%.6gn 0" % ((t - 10e-12) * 1e9), "%.6gn %g" % (t * 1e9, STAGE_Q / 10e-12),
                "%.6gn 0" % ((t + 10e-12) * 1e9)]
    stop = starts[-1] + STAGE_PERIOD
    inner = ["xbs.%s" % n for n in ("m1", "a1", "a2", "m2", "a3")]
    deck = "\n".join(["* starved stage kicks", header] + stage_common() + stage_chain("a") + stage_chain("b") + [
        "vsrc src 0 pulse(0 1.2 2n 1n 1n %gn %gn)" % ((STAGE_PERIOD / 2 - 1e-9) * 1e9, STAGE_PERIOD * 1e9),
        "ik 0 xas.m1 pwl(%s)" % " ".join(pts),
        ".control", "tran 5p %gn 0 20p" % (stop * 1e9), "set filetype=binary",
        "write st.raw %s v(bd) v(bs) v(an) v(bn)" % " ".join("v(%s)" % n for n in inner), ".endc", ".end", ""])
    (tmp_path / "st.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "st.sp"], cwd=tmp_path, check=True, capture_output=True)
    w = spice.read_raw(str(tmp_path / "st.raw"))
    t = w["time"]
    # m1's instant: sharpener 1's output crossing VDD/2
    when = spice.edges(t, w["v(xbs.a1)"], 0.6)
    an, bn = spice.edges(t, w["v(an)"], 0.6), spice.edges(t, w["v(bn)"], 0.6)
    tau, gamma = [], []
    for n, kick in enumerate(planned):
        k = n + 2
        cross = when[(when > starts[n]) & (when < starts[n] + STAGE_PERIOD)][0]
        tau.append(kick - cross)
        gamma.append((an[k] - bn[k]) / STAGE_Q)

    # bias of the instant, and m1's slew there
    cross = when[(when > starts[0]) & (when < starts[0] + STAGE_PERIOD)][0]
    held = {n: float(np.interp(cross, t, w["v(%s)" % n])) for n in ["bd", "bs"] + inner}
    held["xbs.a1"] = 0.6
    i = np.searchsorted(t, cross)
    slew = abs((w["v(xbs.m1)"][i + 2] - w["v(xbs.m1)"][i - 3]) / (t[i + 2] - t[i - 3]))

    # short-circuit noise current and capacitance of m1 at that bias, every gate output held
    sources = ["vh%d %s 0 dc %.6g%s" % (j, n, v, " ac 1" if n == "xbs.m1" else "")
               for j, (n, v) in enumerate(sorted(held.items()))]
    probe = "vh%d" % sorted(held).index("xbs.m1")
    ndeck = "\n".join(["* starved stage noise", header] + stage_common() + stage_chain("b") + [
        "vsrc src 0 0"] + sources + ["hp pr 0 %s 1" % probe,
        ".control", "op", "noise v(pr) %s %s" % (probe, noise.NOISE_SWEEP), "setplot previous",
        "set filetype=binary", "write noise_stage.raw", "setplot const",
        "ac lin 1 100meg 100meg", "let cap = abs(imag(i(%s)))/(2*pi*1e8)" % probe, "echo \"cap = $&cap\"",
        ".endc", ".end", ""])
    (tmp_path / "stn.sp").write_text(ndeck)
    out = subprocess.run(["ngspice", "-b", "stn.sp"], cwd=tmp_path, check=True, capture_output=True, text=True)
    cap = float([line for line in out.stdout.splitlines() if line.startswith("cap = ")][0].split("=")[1])
    spectrum = noise.read_spectrum(str(tmp_path), "stage")
    white = float(noise.loglog(spectrum["freq"], spectrum["total"], np.array([1e9]))[0])

    # the method on the white part, against a constant sensitivity 1/(C slew) over the fall
    s_i = np.full_like(noise.DENSE, white)
    var = noise.integrate(noise.DENSE, noise.edge_psd(noise.DENSE, s_i, noise.isf_transform(tau, gamma, noise.DENSE)))
    fall = (1.2 - held["xbs.m1"]) / slew
    hand = math.sqrt(white / 2 * fall) / (cap * slew)
    print("kicks from %.0f to %.0f ps about m1's instant, largest sensitivity at %.0f ps" % (
        tau[0] * 1e12, tau[-1] * 1e12, tau[int(np.argmax(np.abs(gamma)))] * 1e12))
    print("m1 at %.3f V: %.1f fF, %.2f V/ns, %.3g A/rtHz; sigma %.3f ps from kicks, %.3f ps by hand" % (
        held["xbs.m1"], cap * 1e15, slew * 1e-9, math.sqrt(white), math.sqrt(var) * 1e12, hand * 1e12))
    assert 0.6 < math.sqrt(var) / hand < 1.6
