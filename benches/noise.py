"""Noise bench"""
import json
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
# this file shares its name with benches/common/noise.py: keep its own folder off the path
sys.path = [p for p in sys.path if os.path.abspath(p or os.curdir) != HERE]
sys.path.insert(0, os.path.join(HERE, "common"))
import blocks  # noqa: E402
import noise  # noqa: E402
import spice  # noqa: E402
from model.bandwidth import at_reference  # noqa: E402
from model.detector import Detector  # noqa: E402
from model.params import Params, ParamError  # noqa: E402

ESTIMATE = ("an ESTIMATE from simulated impulse sensitivities and device noise at the cycle's bias"
            " points (ngspice has no periodic noise analysis)")
F_OUT = 4 * noise.F_REF


def loop_at_corner(corner):
    """The search's band, lock point and linearised loop at 150 MHz from the corner's parameter
    set, which the model bench wrote and tests/cases keeps."""
    path = os.path.join(ROOT, "tests", "cases", "model_%s.json" % corner)
    try:
        params = Params.load(path)
    except (ParamError, OSError) as e:
        raise spice.SimError("no usable parameter set for corner %s: %s" % (corner, e)) from e
    r = at_reference(params, noise.F_REF)
    if r["v_lock"] is None:
        raise spice.SimError("band %d cannot reach T at 150 MHz in the parameter set" % r["band"])
    w0 = Detector(params, 0.5).w0 / noise.F_REF
    return {"band": r["band"], "v_lock": r["v_lock"], "k": r["k"], "kdl": r["kdl"],
            "c_loop": params.c_loop, "w0": w0, "f_bw": r["f_bw"], "source": path}


def report_isf(isf):
    """One line a class: its kicks, peak sensitivity and what is left at each end of its window
    (the last node's own edge ends its window at the peak)."""
    for name, points in isf.items():
        g = np.abs(points["gamma"])
        spice.say("# %s: %d kicks over %.0f ps, peak %.3g ps/fC, %.0f %% and %.0f %% of it at the window's ends" % (
            name, len(g), (points["tau"][-1] - points["tau"][0]) * 1e12, g.max() * 1e-3,
            100 * g[0] / g.max(), 100 * g[-1] / g.max()))


def report_bias(spectra, f=1e7, count=3):
    """The bias devices with the largest noise current at the stage nodes, at F."""
    for name in noise.STAGE:
        s = spectra[name]
        i = int(np.argmin(np.abs(s["freq"] - f)))
        ranked = sorted(s["devices"].items(), key=lambda item: -item[1][i])[:count]
        spice.say("# %s at %.0f MHz: bias devices %.0f %% of the node's noise current density; largest %s" % (
            name, f / 1e6, 100 * s["bias"][i] / s["total"][i],
            ", ".join("%s %.0f %%" % (d.split(".")[-2], 100 * v[i] / s["bias"][i]) for d, v in ranked)))


def main():
    c = spice.corner()
    folder = c["dir"]
    blocks.progress("noise bench at %s" % c["name"])
    loop = loop_at_corner(c["name"])
    blocks.progress("150 MHz: band %d, lock at %.4f V, K %.3f a cycle (f_bw %.2f MHz), Kdl %.2f ns/V,"
                    " C %.2f pF, W0 %.2f ns, from %s" % (
                        loop["band"], loop["v_lock"], loop["k"], loop["f_bw"] / 1e6, loop["kdl"] * 1e9,
                        loop["c_loop"] * 1e12, loop["w0"] * 1e9, os.path.relpath(loop["source"], ROOT)))

    # reference cycles first: they place the kicks and set the bias points
    pre = noise.prerun(c, folder, loop["band"], loop["v_lock"])
    snap = noise.snapshot_points(c, pre)
    for name, info in snap.items():
        spice.say("# %s crosses %.3f ns into the cycle, 20-80 %% in %.0f ps" % (
            name, info["offset"] * 1e9, info["transition"] * 1e12))

    # kicks and noise side by side
    plan = noise.kick_plan(snap)
    blocks.progress("%d kicks in one transient over %d cycles" % (len(plan), noise.KICK_CYCLES))
    got = blocks.side_by_side(
        kicks=lambda: noise.main_run(c, folder, loop["band"], loop["v_lock"], plan),
        spectra=lambda: noise.noise_runs(c, folder, loop["band"], loop["v_lock"], snap))
    d_run = noise.running_delay(c, got["kicks"])
    blocks.progress("running line at the lock point: D = %.3f ns against T = %.3f ns" % (
        d_run * 1e9, 1e9 / noise.F_REF))
    isf = noise.sensitivities(c, got["kicks"], plan)
    report_isf(isf)
    blocks.progress("kicks and noise done")

    report_bias(got["spectra"])
    at, spectra_out, rj = noise.estimate(isf, got["spectra"], loop)
    print("# every rj figure below is %s" % ESTIMATE, flush=True)
    spice.figure("rj_ps", rj["total"] * 1e12)
    for group in noise.GROUPS:
        spice.figure("rj_%s_ps" % group, rj[group] * 1e12)
    spice.say("# vctrl (estimate): %.3f ps from the bias lines (m1, m2 and tap in phase), %.3f ps from the pump" % (
        rj["vctrl_bias"] * 1e12, rj["vctrl_pump"] * 1e12))
    spice.figure("loop_bw_mhz", loop["f_bw"] / 1e6)

    # spectra for the plot
    data = {"corner": c["name"], "f_out_hz": F_OUT, "f_ref_hz": noise.F_REF, "note": ESTIMATE,
            "freq_hz": [float(f) for f in at],
            "l_dbc_hz": {g: [float(x) for x in noise.phase_noise_dbc(spectra_out[g], F_OUT)] for g in noise.GROUPS},
            "rj_ps": {g: rj[g] * 1e12 for g in rj if not g.startswith("vctrl_")},
            "isf": {name: {"tau_ps": [x * 1e12 for x in p["tau"]], "gamma_ps_per_fc": [x * 1e-3 for x in p["gamma"]]}
                    for name, p in isf.items()}}
    with open(os.path.join(folder, "noise_spectra.json"), "w") as f:
        json.dump(data, f)
        f.write("\n")
    blocks.progress("noise bench done; its rj figures are %s" % ESTIMATE)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, OSError) as e:
        print("noise bench error: %s" % e, file=sys.stderr)
        sys.exit(1)
