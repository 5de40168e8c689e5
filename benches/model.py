"""Model bench"""
import json
import os
import resource
import sys
import types
import xml.etree.ElementTree as ET

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
COMMON = os.path.join(HERE, "common")
# this file shares its name with the model package: keep its own folder off the path
sys.path = [p for p in sys.path if os.path.abspath(p or os.curdir) != HERE]
sys.path.insert(0, COMMON)
sys.path.insert(0, ROOT)
import blocks  # noqa: E402
import spice  # noqa: E402
from model.bandwidth import REFERENCES_HZ, at_reference  # noqa: E402
from model.line import Line  # noqa: E402
from model.params import Params  # noqa: E402

F_MAIN = 150e6
DR21_SHIFT = 0.015


def cpu_minutes():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60


def progress(text):
    print("# %s (%.1f CPU-min so far)" % (text, cpu_minutes()), flush=True)


def lock_points(levels, line):
    """The search's band and the lock vctrl at each reference, from the measured D(v)."""
    shape = types.SimpleNamespace(line_v=np.array(line["vctrl"]), line_d=line["delay"],
                                  v_mid=levels["v_mid"])
    model_line = Line(shape)
    points = {}
    for f in REFERENCES_HZ:
        band = model_line.search(1 / f)
        points[f] = (band, model_line.lock_point(band, 1 / f))
    return points


def at_lock(line, band, vctrl, key):
    return float(np.interp(vctrl, line["vctrl"], line[key][band]))


def detector_tree(table):
    tree = {"x": list(blocks.PD_X), "dead_zone_s": 0.0, "sign": {}, "width": {}}
    for duty, rows in table.items():
        if list(rows["x"]) != list(blocks.PD_X):
            raise spice.SimError("detector table is missing points at duty %.1f" % duty)
        key = "d%d" % round(duty * 100)
        tree["sign"][key] = [int(s) for s in rows["sign"]]
        tree["width"][key] = [round(float(w), 5) for w in rows["width"]]
    return tree


def measure(c):
    folder = c["dir"]
    levels = blocks.measure_levels(c, folder)
    progress("levels: v_slow %.4f V, v_mid %.4f V, v_fast %.4f V" % (
        levels["v_slow"], levels["v_mid"], levels["v_fast"]))

    line = blocks.measure_line(c, folder, levels)
    for band in range(blocks.BANDS):
        progress("band %d: D = %s ns at vctrl %s V" % (
            band, " ".join("%.3f" % (d * 1e9) for d in line["delay"][band]),
            " ".join("%.3f" % v for v in line["vctrl"])))

    points = lock_points(levels, line)
    for f, (band, v) in points.items():
        progress("%.0f MHz: band %d, lock at %s" % (f / 1e6, band, "%.4f V" % v if v else "none"))
    band, v_lock = points[F_MAIN]
    if v_lock is None:
        raise spice.SimError("the search's band at %.0f MHz cannot reach T" % (F_MAIN / 1e6))

    detector = blocks.measure_detector(c, folder, band, v_lock, F_MAIN)
    for duty, rows in detector.items():
        right = [x for x, s in zip(rows["x"], rows["sign"]) if (s == 1) == (x < 1) and s != 0]
        both = [x for x, b in zip(rows["x"], rows["both"]) if b]
        progress("detector, duty %.1f: right sign for D/T %.2f-%.2f of the points, both outputs at %s" % (
            duty, min(right), max(right), both or "none"))

    lag = blocks.measure_lag(c, folder, band, v_lock, F_MAIN)
    progress("bias lag %.1f ns, line gain in a running line %.2f ns/V" % (
        lag["tau_s"] * 1e9, lag["kdl_train"] * 1e9))
    supply = blocks.measure_supply(c, folder, band, v_lock)
    progress("supply: %.3f ps/mV" % (supply["dd_dv"] * 1e9))

    cases = []
    for f in REFERENCES_HZ:
        b, v = points[f]
        if v is None:
            continue
        cases.append((b, v, at_lock(line, b, v, "slew_mid"), at_lock(line, b, v, "slew_tap")))
    sigma = blocks.measure_sigma(c, folder, cases)
    jitter_f = [f for f in REFERENCES_HZ if points[f][1] is not None]
    for f, s in zip(jitter_f, sigma):
        progress("%.0f MHz: sigma of D %.2f ps (a short estimate from .noise)" % (f / 1e6, s["sigma_s"] * 1e12))

    dc = blocks.measure_pump_dc(c, folder, v_lock)
    pump = blocks.pump_currents(dc)
    train = blocks.measure_pump_train(c, folder, band, F_MAIN)
    charge, q_cycle = blocks.pump_charge(train["dv_up"], train["dv_dn"], dc["c_loop"])
    q_pulse = charge - pump["track_a"][band] * train["width_s"]
    progress("pump: tracking %.0f nA in band %d, charge a pulse %.3f fC beyond I*W, %.3f fC a cycle" % (
        pump["track_a"][band] * 1e9, band, q_pulse * 1e15, q_cycle * 1e15))

    tree = {
        "generator": "benches/model.py (model bench) from its block runs at corner %s; tests/cases keeps a copy of the run folder's file" % c["name"],
        "corner": c["name"],
        "c_loop_f": dc["c_loop"],
        "sigma_s": sigma[jitter_f.index(F_MAIN)]["sigma_s"],
        "jitter": {"f_ref_hz": jitter_f, "sigma_s": [s["sigma_s"] for s in sigma]},
        "bias_lag_s": lag["tau_s"],
        "supply_rel_per_v": supply["rel_per_v"],
        "tsamp_delay_s": 0.3e-9,
        "levels": {"v_slow_v": levels["v_slow"], "v_mid_v": levels["v_mid"], "v_fast_v": levels["v_fast"]},
        "preset": {"slew_v_per_s": train["slew_v_per_s"], "fast_offset_v": train["fast_offset_v"],
                   "mid_offset_v": train["mid_offset_v"]},
        "line": {"vctrl_v": [float(v) for v in line["vctrl"]],
                 "delay_s": [[float(d) for d in row] for row in line["delay"]]},
        "pump": dict(pump, q_cycle_c=q_cycle, q_pulse_c=q_pulse),
        "detector": detector_tree(detector),
    }
    extras = {"kdl_train": lag["kdl_train"], "d_train": lag["d_train_s"], "dd_dv": supply["dd_dv"],
              "band": band, "v_lock": v_lock, "relay": charge}
    return tree, extras


def bandwidths(params):
    rows = []
    for f in REFERENCES_HZ:
        r = at_reference(params, f)
        if r["v_lock"] is None:
            raise spice.SimError("%.0f MHz: band %d cannot reach T, no bandwidth" % (f / 1e6, r["band"]))
        print("# %.0f MHz: band %d, lock %.4f V, Kdl %.2f ns/V, I %.0f nA, W0 %.3f ns, delta %.3f ps,"
              " sigma %.2f ps (estimate), delta/sigma %.3f, K %.3f, f_bw %.2f MHz = %.2f %% of f_ref" % (
                  f / 1e6, r["band"], r["v_lock"], r["kdl"] * 1e9, r["i_track"] * 1e9, r["w0"] * 1e9,
                  r["delta"] * 1e12, r["sigma"] * 1e12, r["delta"] / r["sigma"], r["k"], r["f_bw"] / 1e6,
                  r["bw_pct"]), flush=True)
        rows.append(r)
    return rows


# ---------------------------------------------------------------- the control RTL around the model

def logic_root():
    """Where the control RTL and its cocotb harness live: this project, or MEGDEL_LOGIC_ROOT."""
    root = os.environ.get("MEGDEL_LOGIC_ROOT", ROOT)
    for need in ("rtl", os.path.join("tests", "logic", "harness.py"), os.path.join("tests", "logic", "runner.py")):
        if not os.path.exists(os.path.join(root, need)):
            raise spice.SimError("the control RTL or its cocotb harness is missing (%s)" % os.path.join(root, need))
    return root


def run_cocotb(module, params_path, folder, env):
    root = logic_root()
    sys.path.insert(0, os.path.join(root, "tests", "logic"))
    if COMMON not in sys.path:
        sys.path.append(COMMON)
    import runner
    result = os.path.join(folder, module + ".jsonl")
    if os.path.exists(result):
        os.remove(result)
    xml = runner.run(module, params_path, os.path.join(folder, "cocotb_" + module),
                     rtl_dir=os.path.join(root, "rtl"), results_xml=module + ".xml",
                     log_file=os.path.join(folder, "cocotb_%s.log" % module),
                     extra_env=dict(env, MEGDEL_RESULT=result))
    failed = sum(1 for case in ET.parse(xml).iter("testcase")
                 if case.find("failure") is not None or case.find("error") is not None)
    records = []
    if os.path.exists(result):
        with open(result) as f:
            records = [json.loads(line) for line in f if line.strip()]
    return records, failed


def cold_start(params_path, folder):
    records, failed = run_cocotb("cold_start_cases", params_path, folder,
                                 {"MEGDEL_REFERENCES": ",".join("%g" % f for f in REFERENCES_HZ)})
    if len(records) != len(REFERENCES_HZ):
        raise spice.SimError("cold start: %d of %d references reported" % (len(records), len(REFERENCES_HZ)))
    for r in records:
        print("# cold start %.0f MHz: band %s, lock flag after %s reference cycles" % (
            r["f_ref_hz"] / 1e6, r["band"], r["lock_cycles"]), flush=True)
    worst = worst_lock(records)
    if worst is None or failed:
        missing = [r["f_ref_hz"] for r in records if r["lock_cycles"] is None]
        print("# cold start: no lock flag at %s MHz, lock_cycles not printed" % (
            ", ".join("%.0f" % (f / 1e6) for f in missing) or "-"), flush=True)
        return None
    return worst


def worst_lock(records):
    """The most reference cycles to the lock flag, or None if any reference never locked."""
    counts = [r["lock_cycles"] for r in records]
    if not counts or any(n is None for n in counts):
        return None
    return max(counts)


def bandwidth_figures(rows):
    """Least and largest bandwidth and delta/sigma over the references."""
    bw = [r["bw_pct"] for r in rows]
    ratio = [r["delta"] / r["sigma"] for r in rows]
    return {"bw_min_pct": min(bw), "bw_max_pct": max(bw),
            "delta_over_sigma_min": min(ratio), "delta_over_sigma_max": max(ratio)}


def disturbances(params, params_path, folder):
    dv = DR21_SHIFT / abs(params.supply_rel_per_v)
    records, failed = run_cocotb("model_disturb", params_path, folder,
                                 {"MEGDEL_SUPPLY_STEP_V": "%g" % (-dv if params.supply_rel_per_v < 0 else dv),
                                  "MEGDEL_SHIFT": "%g" % DR21_SHIFT})
    got = {r["case"]: r for r in records}
    for name in ("supply", "reference"):
        if name not in got:
            raise spice.SimError("DR21: the %s step case reported nothing" % name)
        r = got[name]
        print("# DR21 %s step at %.0f MHz: lock point moved %.1f ps, |e| < 20 ps after %s cycles, %d lock drops" % (
            name, r["f_ref_hz"] / 1e6, r["shift_s"] * 1e12, r["closed"], r["lock_drops"]), flush=True)
    return got, failed


def main():
    c = spice.corner()
    folder = c["dir"]
    progress("model bench at %s" % c["name"])
    tree, extras = measure(c)
    params = Params.load(tree)
    params_path = os.path.join(folder, "model_%s.json" % c["name"])
    with open(params_path, "w") as f:
        json.dump(tree, f, indent=1)
        f.write("\n")
    progress("parameters written to %s" % os.path.basename(params_path))

    rows = bandwidths(params)
    main_row = rows[REFERENCES_HZ.index(F_MAIN)]
    for name, value in bandwidth_figures(rows).items():
        spice.figure(name, value)
    print("# sigma_est_ps is a short estimate from .noise at the switching points, not a jitter run")
    spice.figure("sigma_est_ps", main_row["sigma"] * 1e12)
    spice.figure("delta_ps", main_row["delta"] * 1e12)
    spice.figure("kdl_ns_per_v", main_row["kdl"] * 1e9)
    spice.figure("kdl_running_ns_per_v", extras["kdl_train"] * 1e9)
    spice.figure("bias_lag_ns", params.bias_lag_s * 1e9)
    spice.figure("supply_ps_per_mv", extras["dd_dv"] * 1e9)
    spice.figure("q_cycle_pct", 100 * params.q_cycle / extras["relay"])
    spice.figure("c_loop_pf", params.c_loop * 1e12)

    worst = cold_start(params_path, folder)
    progress("cold start done")
    if worst is not None:
        spice.figure("lock_cycles", worst)
    got, failed = disturbances(params, params_path, folder)
    spice.figure("dr21_supply_cycles", got["supply"]["closed"])
    spice.figure("dr21_reference_cycles", got["reference"]["closed"])
    spice.figure("dr21_lock_drops", got["supply"]["lock_drops"] + got["reference"]["lock_drops"])
    progress("model bench done")
    if worst is None:
        raise spice.SimError("cold start: a reference never raised the lock flag")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, OSError) as e:
        print("model bench error: %s" % e, file=sys.stderr)
        sys.exit(1)
