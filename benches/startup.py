"""Megdel start-up bench"""
import argparse
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "common"))
import loop  # noqa: E402
import spice  # noqa: E402

RAMP = 100e-9
RESET_RELEASE = RAMP + 20e-9
STOP_NS = 2600
LOCK_HELD = 8


def startup_run(c, folder, period, duty, stop_ns):
    """Supply ramp from 0 V with no initial condition, the logic's own band search, to lock, on
    the core without its output path, which does not act on the loop."""
    loop.compile_logic(c, folder, "ctl_startup", HANDOVER=0, RESET_NS="%.1f" % (RESET_RELEASE * 1e9),
                       WIN1=LOCK_HELD, DIV_STEPS=0)
    ramp = "pwl(0 0 %gn {vdd})" % (RAMP * 1e9)
    with open(os.path.join(c["root"], "analog/megdel_core.sp")) as f:
        core_text, ports = loop.core_without_output(f.read())
    body = "\n".join([
        "vdd vdd 0 %s" % ramp, "vddl vddl 0 %s" % ramp,
        loop.reference(period, duty=duty),
        loop.core_instance(ports, "megdel_core_noout"),
        loop.logic(c, "ctl_startup"),
    ])
    vec = " ".join(["v(xcore.tap0)", "v(xcore.tap8)", "v(vctrl)", "v(lockv)", "v(rerrv)", "v(donev)",
                    "v(b0)", "v(b1)", "v(b2)", "v(g0)", "v(g1)", "v(p0)", "v(p1)", "v(lost)"])
    ctl = loop.run_to_done(c, "tran 50p %gn 0 %gp" % (stop_ns, loop.LINE_TMAX * 1e12), "startup.raw", vec)
    spice.run(loop.deck(c, "Megdel start-up from a supply ramp, %s" % c["name"], body, ctl, core_text), folder,
              "startup", timeout_s=2400)
    return spice.read_raw(os.path.join(folder, "startup.raw"))


def analyse(c, w, period):
    """Lock flag from reset release, held to the end of the run, with the band in use."""
    t = w["time"]
    half = c["vdd"] / 2
    codes = sum((w["v(b%d)" % k] > half).astype(int) << k for k in range(3))
    first = int(np.searchsorted(t, RESET_RELEASE))
    changes = [first] + [i for i in range(first + 1, len(codes)) if codes[i] != codes[i - 1]]
    spice.say("# band codes from the reset release (reference cycles: band): %s" % ", ".join(
        "%.0f: %d" % ((t[i] - RESET_RELEASE) / period, codes[i]) for i in changes))
    rises = spice.edges(t, w["v(lockv)"], half)
    falls = spice.edges(t, w["v(lockv)"], half, rising=False)
    if len(rises) == 0:
        spice.say("# no lock flag in %.0f ns" % (t[-1] * 1e9))
        return {"locked": 0}
    t_lock = rises[0]
    held = not np.any(falls > t_lock) and w["v(rerrv)"][-1] < half and w["v(donev)"][-1] > half
    band = sum(int(w["v(b%d)" % k][-1] > half) << k for k in range(3))
    out = {"locked": int(held), "lock_cycles": (t_lock - RESET_RELEASE) / period,
           "t_lock_ns": t_lock * 1e9, "band": band}
    # the line drops edges while it is nearly stopped at power-up, so edges do not pair by count:
    # after the lock flag each tap8 edge is paired with the nearest tap0 edge
    r0 = spice.edges(t, w["v(xcore.tap0)"], half)
    r8 = spice.edges(t, w["v(xcore.tap8)"], half)
    r8 = r8[r8 > t_lock]
    if len(r8) < 4 or len(r0) == 0:
        raise spice.SimError("too few line cycles after the lock flag")
    errors = np.array([e - r0[np.argmin(np.abs(r0 - e))] for e in r8])
    out["err_max"] = float(np.max(np.abs(errors)))
    return out


def model_lock_cycles(c, folder):
    """Reset release to lock flag in the loop model at this corner, with the control RTL."""
    _, path = loop.model_params(c, os.path.join(folder, "model"))
    bench = loop.model_bench(c)

    # cocotb's simulator gets this sys.path: keep benches/ off it, where model.py would shadow
    # the model package
    saved = list(sys.path)
    sys.path[:] = [p for p in sys.path if os.path.abspath(p or os.curdir) != HERE]
    try:
        records, failed = bench.run_cocotb("cold_start_cases", path, os.path.join(folder, "model"),
                                           {"MEGDEL_REFERENCES": "%g" % loop.F_REF})
    finally:
        sys.path[:] = saved
    if failed or len(records) != 1 or records[0].get("lock_cycles") is None:
        raise spice.SimError("the model's cold start at %.0f MHz gave no lock flag" % (loop.F_REF / 1e6))
    return float(records[0]["lock_cycles"])


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--ref", type=float, default=loop.F_REF, help="reference frequency (Hz)")
    ap.add_argument("--duty", type=float, default=0.5, help="reference duty")
    ap.add_argument("--cycles", type=int, default=None,
                    help="stop this many reference cycles after the reset release (default %g ns in all)" % STOP_NS)
    ap.add_argument("--no-model", action="store_true", help="leave out the loop model's cold start")
    args = ap.parse_args()
    period = 1.0 / args.ref
    stop_ns = STOP_NS if args.cycles is None else (RESET_RELEASE + args.cycles * period) * 1e9
    c = spice.corner()
    folder = c["dir"]
    spice.say("# reference %.1f MHz, duty %.0f %%, run to %.0f ns" % (args.ref / 1e6, args.duty * 100, stop_ns))
    run = loop.Part("startup", lambda: startup_run(c, folder, period, args.duty, stop_ns))
    model = None if args.no_model else loop.Part("model", lambda: model_lock_cycles(c, folder))
    for part in (run, model):
        if part:
            part.start()
    for part in (run, model):
        if part:
            part.join()
    if run.error:
        raise spice.SimError("start-up run failed: %s" % run.error)
    r = analyse(c, run.result, period)
    spice.figure("locked_from_0v", r["locked"])
    if "lock_cycles" in r:
        spice.figure("lock_cycles", r["lock_cycles"])
        spice.figure("band", r["band"])
        spice.figure("err_max_ps", r["err_max"] * 1e12)
        if model is None:
            pass
        elif model.error:
            spice.say("# model_lock_cycles not measured: %s" % model.error)
        else:
            spice.figure("model_lock_cycles", model.result)
            spice.figure("lock_match_pct", abs(model.result - r["lock_cycles"]) / r["lock_cycles"] * 100)
    print("# ngspice CPU-minutes: %s" % ", ".join(
        "%s %.1f" % (k, v / 60) for k, v in spice.CPU_SECONDS.items()), flush=True)
    if model is not None and model.error:
        raise spice.SimError("model part failed: %s" % model.error)


if __name__ == "__main__":
    try:
        main()
    except spice.SimError as e:
        print("startup bench error: %s" % e, file=sys.stderr)
        sys.exit(1)
