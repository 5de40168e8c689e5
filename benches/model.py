"""Model bench"""
import json
import os
import sys
import xml.etree.ElementTree as ET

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
from model.step import step_response  # noqa: E402

DR21_SHIFT = 0.015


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


# the reference duties of the datasheet's operating conditions
COLD_START_DUTIES = (0.4, 0.5, 0.6)


def cold_start(params_path, folder):
    """The worst cold start over every reference and duty, or None if any case never locked."""
    records, failed = run_cocotb("cold_start_cases", params_path, folder,
                                 {"MEGDEL_REFERENCES": ",".join("%g" % f for f in REFERENCES_HZ),
                                  "MEGDEL_DUTIES": ",".join("%g" % d for d in COLD_START_DUTIES)})
    cases = len(REFERENCES_HZ) * len(COLD_START_DUTIES)
    if len(records) != cases:
        raise spice.SimError("cold start: %d of %d cases reported" % (len(records), cases))
    for r in records:
        print("# cold start %.0f MHz, duty %.0f %%: band %s, lock flag after %s reference cycles%s" % (
            r["f_ref_hz"] / 1e6, 100 * r["duty"], r["band"], r["lock_cycles"],
            ", range_err set" if r.get("range_err") else ""), flush=True)
    worst = worst_lock(records)
    if worst is None or failed:
        missing = ["%.0f MHz %.0f %%" % (r["f_ref_hz"] / 1e6, 100 * r["duty"])
                   for r in records if r["lock_cycles"] is None]
        print("# cold start: no lock flag at %s, lock_cycles not printed" % (", ".join(missing) or "-"),
              flush=True)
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
    # a case that failed before its step wrote no record, which is caught below
    records, _ = run_cocotb("model_disturb", params_path, folder,
                                 {"MEGDEL_SUPPLY_STEP_V": "%g" % (-dv if params.supply_rel_per_v < 0 else dv),
                                  "MEGDEL_SHIFT": "%g" % DR21_SHIFT})
    got = {r["case"]: r for r in records}
    for name in ("supply", "reference"):
        if name not in got:
            print("# DR21 %s step: the case reported nothing (no lock before the step), so its "
                  "figures are not printed" % name, flush=True)
            continue
        r = got[name]
        print("# DR21 %s step at %.0f MHz: lock point moved %.1f ps, |e| < 20 ps after %s cycles, %d lock drops" % (
            name, r["f_ref_hz"] / 1e6, r["shift_s"] * 1e12, r["closed"], r["lock_drops"]), flush=True)
    return got


def main():
    c = spice.corner()
    folder = c["dir"]
    blocks.progress("model bench at %s" % c["name"])
    tree, extras = blocks.measure_model(c)
    params = Params.load(tree)
    params_path = os.path.join(folder, "model_%s.json" % c["name"])
    with open(params_path, "w") as f:
        json.dump(tree, f, indent=1)
        f.write("\n")
    blocks.progress("parameters written to %s" % os.path.basename(params_path))

    rows = bandwidths(params)
    main_row = rows[REFERENCES_HZ.index(blocks.F_MAIN)]
    for name, value in bandwidth_figures(rows).items():
        spice.figure(name, value)
    print("# sigma_est_ps is a short estimate from .noise at the switching points, not a jitter run")
    spice.figure("sigma_est_ps", main_row["sigma"] * 1e12)
    spice.figure("delta_ps", main_row["delta"] * 1e12)
    spice.figure("kdl_ns_per_v", main_row["kdl"] * 1e9)
    spice.figure("kdl_running_ns_per_v", extras["kdl_train"] * 1e9)
    spice.figure("kdl_single_ns_per_v", extras["kdl_single"] * 1e9)
    single = Line(params).delay(extras["band"], extras["v_lock"])
    spice.figure("d_running_offset_ps", (extras["d_train"] - single) * 1e12)
    spice.figure("bias_lag_ns", params.bias_lag_s * 1e9)
    spice.figure("bias_lag2_ns", params.bias_lag2_s * 1e9)
    spice.figure("supply_ps_per_mv", extras["dd_dv"] * 1e9)
    spice.figure("q_cycle_pct", 100 * params.q_cycle / extras["relay"])
    spice.figure("c_loop_pf", params.c_loop * 1e12)
    spice.figure("powerup_delay_ns", params.preset_delay * 1e9)

    # the model's side of the step comparison: noiseless, as the transistor run is
    steps, _ = step_response(params, blocks.F_MAIN, step=0.01)
    if steps is None:
        print("# +1 %% step: the model never settled within 10 %% of the step", flush=True)
    else:
        spice.figure("step_cycles", steps)

    # cold start and the DR21 steps, each its own simulator, side by side
    logic_root()
    runs = blocks.side_by_side(cold=lambda: cold_start(params_path, folder),
                               dr21=lambda: disturbances(params, params_path, folder))
    worst, got = runs["cold"], runs["dr21"]
    blocks.progress("cold start and DR21 steps done")
    # A figure that could not be measured is left out, so that its row fails for want of a
    # value while every figure measured at this corner still counts.
    if worst is not None:
        spice.figure("lock_cycles", worst)
    if "supply" in got:
        spice.figure("dr21_supply_cycles", got["supply"]["closed"])
    if "reference" in got:
        spice.figure("dr21_reference_cycles", got["reference"]["closed"])
    if "supply" in got and "reference" in got:
        spice.figure("dr21_lock_drops", got["supply"]["lock_drops"] + got["reference"]["lock_drops"])
    blocks.progress("model bench done")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, OSError) as e:
        print("model bench error: %s" % e, file=sys.stderr)
        sys.exit(1)
