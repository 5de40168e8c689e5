"""Megdel loop bench"""
import glob
import importlib.util
import json
import os
import subprocess
import sys
import threading

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "common"))
import spice  # noqa: E402

F_REF = 150e6
T = 1.0 / F_REF
T_OUT = T / 4
LOCK_CYCLES = 32
SOURCE_OHMS = 1000
SOURCE_EDGE = 1e-9
FIRST_EDGE = 5e-9
PIN_WIRE_F = 21e-15
STEP = 0.01
STEP_EDGE = 12
SETTLE_STOP_NS = 2000
STEP_TAIL = 6
SETTLE_WIN1 = 8
OUT_WARM = 14
OUT_WIN1 = 20
OUT_WIN4 = 4
STEP_MAX_CYCLES = 330
# The step's 6.7 ps settling band is finer than the edge placement of a 50 ps grid (about 5 ps
# at ff_cold, alternating with the half-rate logic), so the step part runs on a finer one.
STEP_TMAX = 33e-12
# The sharp tap edges need a step cap of T/200 in every part: on the free step the line's D
# wandered by 5 ps from cycle to cycle (failure note "Sharp tap edges on a free time step").
LINE_TMAX = 33e-12
WINDOW_WARM = 8
WINDOW_TMAX = 8.3e-12
DISTURB_EDGE = 60
DISTURB_SHIFT = 0.015
DISTURB_CYCLES = 100
SENSE_DV = 0.02
REL_GAIN = 1.3
LOCK_STEPS = 2
DEFAULT_PARTS = ("settle", "output", "step")
# The combiner's output in the core without its output path stands for the inputs it drives in
# the whole core: the /2 divider's clock input (29.9 fF) and omux's d1 at /1 (26.6 fF, its NOR
# and the pass gates on to obuf), each the charge drawn on a 60 ps edge at tt over vdd, and
# 6 fF of route. The taps do not see this load, which acts only behind the combiner's own inputs.
COMB_LOAD_F = 62e-15

# core ports and the bench nets on them
CORE_NETS = {
    "ref_in": "ref_in", "clk_out": "clk_out", "clk_ctl": "clk_ctl", "lost": "lost",
    "su": "su", "sd": "sd", "shl": "shl", "shs": "shs",
    "preset0": "p0", "preset1": "p1", "gear0": "g0", "gear1": "g1",
    "icp0": "icp0", "icp1": "icp1", "b0": "b0", "b1": "b1", "b2": "b2",
    "div0": "dv0", "div1": "dv1", "vctrl": "vctrl", "vdd": "vdd", "vss": "0",
}
# the logic's pins to the core, in ctrl_cosim's output order, then its flags
PINS = ["p1", "p0", "g1", "g0", "b2", "b1", "b0", "icp1", "icp0", "dv1", "dv0"]
FLAGS = ["lockv", "lolv", "rerrv", "donev"]
SENSED = ["lost", "shs", "shl", "sd", "su", "clk_ctl"]

_trapz = getattr(np, "trapezoid", None) or getattr(np, "trapz")


# ---------------------------------------------------------------- decks

def deck(c, title, body, control, core_text=None):
    root = c["root"]
    lines = ["* %s" % title,
             ".include %s" % c["header"],
             ".include %s" % c["netlist"],
             ".include %s/analog/dline.sp" % root]
    if core_text is None:
        lines.append(".include %s/analog/megdel_core.sp" % root)
    else:
        lines.append(core_text)
    # ngspice drops trtol to 1 in a deck that holds XSPICE instances, which takes 2.4 times
    # the steps; xtrtol keeps the default of the transistor-only decks
    return "\n".join(lines + [".option method=trap xtrtol=7", body, ".control", "set num_threads=1",
                              control, ".endc", ".end", ""])


def run_to_done(c, tran, raw, vec):
    """Control lines of a part the logic ends: stop when it raises done, then write the raw file."""
    return "\n".join(["stop when v(donev) > %g" % (c["vdd"] / 2), tran, "set filetype=binary",
                      "write %s %s" % (raw, vec)])


def _logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return out


def subckt(text, name):
    """(ports, instance lines) of subcircuit NAME in TEXT."""
    lines = _logical_lines(text)
    for k, line in enumerate(lines):
        tok = line.split()
        if tok[0].lower() == ".subckt" and tok[1].lower() == name:
            ports = [p for p in tok[2:] if "=" not in p]
            body = []
            for inner in lines[k + 1:]:
                if inner.split()[0].lower() == ".ends":
                    return ports, body
                body.append(inner)
            break
    raise spice.SimError("no subcircuit %s" % name)


def _nodes(line):
    tok = [t for t in line.split() if "=" not in t]
    return tok[1:-1], tok[-1].lower()


def core_without_output(text):
    """megdel_core without what the combiner's output drives (dividers, select, buffer and their
    wires), as subcircuit megdel_core_noout. The combiner itself stays, so every tap carries
    exactly the load it has in the whole core, and its output carries COMB_LOAD_F instead."""
    ports, body = subckt(text, "megdel_core")
    supplies = {"vdd", "vss"}
    combs = [line for line in body if _nodes(line)[1] == "comb"]
    if len(combs) != 1:
        raise spice.SimError("megdel_core has %d comb instances, not one" % len(combs))
    comb = combs[0]
    nodes = _nodes(comb)[0]
    if len(nodes) != 11:
        raise spice.SimError("comb has %d nodes, not 11" % len(nodes))
    out = nodes[8]
    # drop by graph from the combiner's output, every instance but the tap inputs
    kept = [line for line in body if line != comb]
    dropped = {out}
    changed = True
    while changed:
        changed = False
        for line in list(kept):
            nodes, cell = _nodes(line)
            if line[0].lower() == "x" and cell != "tload" and dropped & set(nodes):
                kept.remove(line)
                dropped |= set(nodes) - supplies
                changed = True
    load = "%s_load %s %s cparasitic c=%gf" % (comb.split()[0], out, _nodes(comb)[0][10], COMB_LOAD_F * 1e15)
    at = body.index(comb)
    kept = [line for line in body[:at] if line in kept] + [comb, load] + \
        [line for line in body[at + 1:] if line in kept]
    ports = [p for p in ports if p not in dropped]
    return "\n".join([".subckt megdel_core_noout " + " ".join(ports)] + kept +
                     [".ends megdel_core_noout", ""]), ports


def core_instance(ports, cell):
    try:
        return "xcore " + " ".join(CORE_NETS[p] for p in ports) + " " + cell
    except KeyError as e:
        raise spice.SimError("megdel_core has a port the bench does not know: %s" % e) from e


def core_ports(c):
    with open(os.path.join(c["root"], "analog/megdel_core.sp")) as f:
        return subckt(f.read(), "megdel_core")[0]


def reference(period=T, step_edge=None, step=0.0, n_edges=0, duty=0.5):
    """ref_in through the source impedance: a pulse train high for DUTY of the period, or
    rising edges with the period stepped by STEP from edge STEP_EDGE on."""
    lines = ["rsrc src ref_in %d" % SOURCE_OHMS]
    if step_edge is None:
        lines.insert(0, "vsrc src 0 pulse(0 {vdd} %.6fn %.6fn %.6fn %.6fn %.6fn)" % (
            FIRST_EDGE * 1e9, SOURCE_EDGE * 1e9, SOURCE_EDGE * 1e9,
            (duty * period - SOURCE_EDGE) * 1e9, period * 1e9))
        return "\n".join(lines)
    rises = ref_edges(period, step_edge, step, n_edges)
    # times to the femtosecond: a 1 us edge written to 6 digits is off by up to 5 ps
    pts = ["0 0"]
    for k, r in enumerate(rises):
        p = period * (1 + step) if k >= step_edge else period
        pts += ["%.6fn 0" % (r * 1e9), "%.6fn {vdd}" % ((r + SOURCE_EDGE) * 1e9),
                "%.6fn {vdd}" % ((r + p / 2) * 1e9), "%.6fn 0" % ((r + p / 2 + SOURCE_EDGE) * 1e9)]
    lines.insert(0, "vsrc src 0 pwl(%s)" % " ".join(pts))
    return "\n".join(lines)


def ref_edges(period, step_edge, step, n_edges):
    k = np.arange(n_edges)
    after = np.maximum(k - step_edge, 0)
    return FIRST_EDGE + np.minimum(k, step_edge) * period + after * period * (1 + step)


def logic(c, program, supply="vddl"):
    """The control RTL under d_cosim; its pins reach the core through the kit's buffers."""
    half = c["vdd"] / 2
    q = ["q_" + p for p in PINS + FLAGS]
    d = ["d_" + s for s in SENSED]
    lines = [
        "aadc [%s] [%s] adcb" % (" ".join(SENSED), " ".join(d)),
        ".model adcb adc_bridge in_low=%g in_high=%g rise_delay=1p fall_delay=1p" % (half, half),
        "actl [%s] [%s] ctl" % (" ".join(d), " ".join(q)),
        '.model ctl d_cosim simulation="ivlng" sim_args=["%s"] delay=1p' % program,
        "adac [%s] [%s] dacb" % (" ".join(q), " ".join(["n_" + p for p in PINS] + FLAGS)),
        ".model dacb dac_bridge out_low=0 out_high=%g t_rise=50p t_fall=50p" % c["vdd"],
    ]
    # output stages and pin wires
    for p in PINS:
        lines += ["xdrv_%s %s n_%s %s 0 sg13g2_buf_2" % (p, p, p, supply),
                  "xwp_%s %s 0 cparasitic c=%gf" % (p, p, PIN_WIRE_F * 1e15)]
    return "\n".join(lines)


def compile_logic(c, folder, program, **params):
    """Build the control RTL with the bench wrapper into FOLDER/PROGRAM."""
    rtl = sorted(glob.glob(os.path.join(c["root"], "rtl", "*.sv")))
    if not rtl:
        raise spice.SimError("no control RTL in rtl/")
    wrapper = os.path.join(c["root"], "benches/common/ctrl_cosim.sv")
    os.makedirs(folder, exist_ok=True)
    cmd = ["iverilog", "-g2012", "-s", "ctrl_cosim", "-o", os.path.join(folder, program)]
    cmd += ["-Pctrl_cosim.%s=%s" % (k, v) for k, v in sorted(params.items())]
    p = subprocess.run(cmd + [wrapper] + rtl, capture_output=True, text=True)
    if p.returncode != 0:
        raise spice.SimError("iverilog: " + (p.stderr or p.stdout).strip())


# ---------------------------------------------------------------- line runs

def core_idle(text):
    """megdel_core without its output path and with the pump's up and dn inputs tied low, as
    subcircuit megdel_core_idle: every tap keeps the load it has in the core."""
    noout, ports = core_without_output(text)
    lines = []
    for line in noout.splitlines():
        tok = line.split()
        if tok and tok[0] == ".subckt":
            line = line.replace("megdel_core_noout", "megdel_core_idle")
        elif tok and tok[0] == ".ends":
            line = ".ends megdel_core_idle"
        elif tok and _nodes(line)[1] == "cp":
            tok[1:3] = ["vss", "vss"]
            line = " ".join(tok)
        lines.append(line)
    if not any(_nodes(line)[1] == "cp" for line in lines if line and line[0] in "xX"):
        raise spice.SimError("megdel_core has no cp instance")
    return "\n".join(lines), ports


def line_body(c, band, ic, supply="{vdd}"):
    """The core with its pump idle and the pins on fixed levels: the line with the loads it has
    in the core. The pump takes the v_mid preset for IC's preset 'mid'."""
    b = [(band >> k) & 1 for k in range(3)]
    preset1 = "{vdd}" if ic.get("preset") == "mid" else "0"
    with open(os.path.join(c["root"], "analog/megdel_core.sp")) as f:
        _, ports = core_idle(f.read())
    return "\n".join([
        "vdd vdd 0 %s" % supply,
        reference(),
        core_instance(ports, "megdel_core_idle"),
        "vp1 p1 0 %s" % preset1, "vp0 p0 0 0", "vg1 g1 0 0", "vg0 g0 0 0",
        "vicp1 icp1 0 0", "vicp0 icp0 0 {vdd}",
    ] + ["vb%d b%d 0 {vdd*%d}" % (k, k, b[k]) for k in range(3)] + [".ic v(vctrl)=%g" % ic["v(vctrl)"]])


def line_delay(c, band, folder, name, ic, supply="{vdd}"):
    """D = t(tap8) - t(tap0) of the last edges of a 65 ns run."""
    ctl = "\n".join(["tran 20p 65n 0 %gp" % (LINE_TMAX * 1e12), "set filetype=binary",
                     "write %s.raw v(xcore.tap0) v(xcore.tap8) v(vctrl)" % name])
    with open(os.path.join(c["root"], "analog/megdel_core.sp")) as f:
        core_text, _ = core_idle(f.read())
    spice.run(deck(c, "line delay, band %d" % band, line_body(c, band, ic, supply), ctl, core_text),
              folder, name)
    w = spice.read_raw(os.path.join(folder, name + ".raw"))
    t = w["time"]
    half = c["vdd"] / 2
    r0 = spice.edges(t, w["v(xcore.tap0)"], half)
    r8 = spice.edges(t, w["v(xcore.tap8)"], half)
    # the k-th edge out of tap8 is the k-th edge into tap0: the line loses and adds none,
    # and all taps start low, so edges pair by count whatever D is (no aliasing at D > T)
    n = min(len(r0), len(r8))
    ds = [r8[k] - r0[k] for k in range(n) if r0[k] > 20e-9]
    if len(ds) < 2:
        raise spice.SimError("band %d: the line gave too few edges to measure D" % band)
    return float(np.mean(ds[-2:])), float(w["v(vctrl)"][-1])


def band_search(c, folder):
    """Three successive-approximation steps: keep the slowest band with D(v_mid) < T, with
    vctrl held at v_mid by the pump's own preset."""
    band = 0
    seen = {}
    for bit in (2, 1, 0):
        trial = band | (1 << bit)
        seen[trial] = line_delay(c, trial, folder, "dmid_b%d" % trial,
                                 {"preset": "mid", "v(vctrl)": 0.63})
        d, vmid = seen[trial]
        spice.say("# band %d: D(v_mid = %.3f V) = %.1f ps (T = %.1f ps)" % (trial, vmid, d * 1e12, T * 1e12))
        if d < T:
            band = trial
    if band not in seen:
        seen[band] = line_delay(c, band, folder, "dmid_b%d" % band, {"preset": "mid", "v(vctrl)": 0.63})
    return band, seen


def lock_point(c, band, folder, d_mid, v_mid):
    """vctrl where D = T in BAND, by two secant steps with the pump idle. The first step assumes
    the line's relative gain of about 1.3 per volt near v_mid, so the second lands within a few
    picoseconds."""
    points = [(v_mid, d_mid)]
    v = v_mid + (d_mid - T) / (REL_GAIN * d_mid)
    for k in range(LOCK_STEPS):
        d, _ = line_delay(c, band, folder, "lockpt_%d" % k, {"v(vctrl)": v})
        spice.say("# lock point search: D(%.4f V) = %.2f ps" % (v, d * 1e12))
        points.append((v, d))
        (va, da), (vb, db) = sorted(points, key=lambda p: abs(p[1] - T))[:2]
        if da == db:
            raise spice.SimError("lock point search: the line did not move with vctrl")
        v = va + (T - da) * (vb - va) / (db - da)
        if not 0.2 < v < c["vdd"]:
            raise spice.SimError("lock point search left the control range (%.3f V)" % v)
    return v


# ---------------------------------------------------------------- parts

def settle_run(c, folder, band, v_mid, core_text, ports):
    """From v_mid in the forced band, released by the logic, to the lock flag and WIN1 clk_ctl
    cycles beyond it, on the core without its output path."""
    compile_logic(c, folder, "ctl_settle", FORCE_BAND=band, TEST=4, HANDOVER=1, HOLD_PRESET=2,
                  HOLD_GEAR=3, WIN1=SETTLE_WIN1, DIV_STEPS=0)
    body = "\n".join([
        "vdd vdd 0 {vdd}", "vddl vddl 0 {vdd}",
        reference(),
        core_instance(ports, "megdel_core_noout"),
        logic(c, "ctl_settle"),
        ".ic v(vctrl)=%g v(xcore.xlos.vc)=0" % v_mid,
    ])
    vec = " ".join(["v(xcore.tap%d)" % k for k in range(9)] +
                   ["v(vctrl)", "v(xcore.up)", "v(xcore.dn)", "v(lockv)", "v(g0)", "v(g1)",
                    "v(p0)", "v(p1)", "v(dv0)", "v(dv1)", "v(lost)"])
    ctl = run_to_done(c, "tran 50p %gn 0 %gp" % (SETTLE_STOP_NS, LINE_TMAX * 1e12), "settle.raw", vec)
    spice.run(deck(c, "Megdel loop settling, %s" % c["name"], body, ctl, core_text), folder, "settle",
              timeout_s=3600)
    return spice.read_raw(os.path.join(folder, "settle.raw"))


def output_run(c, folder, band, v_lock):
    """The whole core from the lock point, released straight into tracking: OUT_WIN1 clk_ctl
    cycles at /1 from the hand-over, then /2 and /4."""
    compile_logic(c, folder, "ctl_output", FORCE_BAND=band, TEST=5, HANDOVER=1, HOLD_PRESET=0,
                  HOLD_GEAR=0, WAIT_LOCK=0, WIN1=OUT_WIN1, WIN2=0, WIN4=OUT_WIN4, DIV_STEPS=1)
    body = "\n".join([
        "vdd vdd 0 {vdd}", "vddl vddl 0 {vdd}",
        reference(),
        core_instance(core_ports(c), "megdel_core"),
        "cload clk_out 0 100f",
        logic(c, "ctl_output"),
        ".ic v(vctrl)=%g v(xcore.xlos.vc)=0" % v_lock,
    ])
    vec = " ".join(["v(xcore.tap%d)" % k for k in range(9)] +
                   ["v(clk_out)", "v(vctrl)", "v(xcore.up)", "v(xcore.dn)", "v(lockv)",
                    "v(dv0)", "v(dv1)", "v(g0)", "v(g1)", "v(p0)", "v(p1)", "v(lost)", "i(vdd)"])
    ctl = run_to_done(c, "tran 50p %gn 0 %gp" % (SETTLE_STOP_NS, LINE_TMAX * 1e12), "output.raw", vec)
    spice.run(deck(c, "Megdel loop output path at lock, %s" % c["name"], body, ctl), folder, "output",
              timeout_s=3600)
    return spice.read_raw(os.path.join(folder, "output.raw"))


def step_run(c, folder, band, v_lock, core_text, ports):
    """+1 % reference period step in track, tracking gear held, loss of lock masked."""
    t_step = ref_edges(T, STEP_EDGE, STEP, STEP_EDGE + 1)[-1]
    compile_logic(c, folder, "ctl_step", FORCE_BAND=band, TEST=7, HANDOVER=1, HOLD_PRESET=0,
                  HOLD_GEAR=0, STEP_NS="%.4f" % (t_step * 1e9), TAIL=STEP_TAIL)
    n_edges = STEP_EDGE + STEP_MAX_CYCLES + 4
    stop = ref_edges(T, STEP_EDGE, STEP, n_edges)[-1] - T
    body = "\n".join([
        "vdd vdd 0 {vdd}", "vddl vddl 0 {vdd}",
        reference(T, STEP_EDGE, STEP, n_edges),
        core_instance(ports, "megdel_core_noout"),
        logic(c, "ctl_step"),
        ".ic v(vctrl)=%g v(xcore.xlos.vc)=0" % v_lock,
    ])
    vec = "v(xcore.tap0) v(xcore.tap8) v(vctrl) v(g0) v(g1) v(p1) v(lockv)"
    ctl = run_to_done(c, "tran 50p %.6gn 0 %gp" % (stop * 1e9, STEP_TMAX * 1e12), "step.raw", vec)
    spice.run(deck(c, "Megdel loop, reference period step, %s" % c["name"], body, ctl, core_text),
              folder, "step", timeout_s=3600)
    return spice.read_raw(os.path.join(folder, "step.raw")), t_step


def window_run(c, folder, band, v_lock):
    """From the lock point in track, at most 8.3 ps a time step (200 a 600 MHz cycle)."""
    compile_logic(c, folder, "ctl_window", FORCE_BAND=band, TEST=5, HANDOVER=1, HOLD_PRESET=0,
                  HOLD_GEAR=0, WIN1=0, DIV_STEPS=0)
    stop = FIRST_EDGE + (WINDOW_WARM + LOCK_CYCLES + 3) * T
    body = "\n".join([
        "vdd vdd 0 {vdd}", "vddl vddl 0 {vdd}",
        reference(),
        core_instance(core_ports(c), "megdel_core"),
        "cload clk_out 0 100f",
        logic(c, "ctl_window"),
        ".ic v(vctrl)=%g v(xcore.xlos.vc)=0" % v_lock,
    ])
    vec = " ".join(["v(xcore.tap%d)" % k for k in range(9)] +
                   ["v(clk_out)", "v(vctrl)", "v(xcore.up)", "v(xcore.dn)", "i(vdd)"])
    ctl = "\n".join([
        "tran 5p %.6gn 0 %gp" % (stop * 1e9, WINDOW_TMAX * 1e12),
        "set filetype=binary",
        "write window.raw %s" % vec,
    ])
    spice.run(deck(c, "Megdel loop window at 8.3 ps, %s" % c["name"], body, ctl), folder, "window",
              timeout_s=3600)
    return spice.read_raw(os.path.join(folder, "window.raw"))


def supply_sensitivity(c, band, folder, v_lock):
    """dD/dVDD at the lock point, from the line with the supply SENSE_DV low."""
    d0, _ = line_delay(c, band, folder, "supply_nom", {"v(vctrl)": v_lock})
    d1, _ = line_delay(c, band, folder, "supply_low", {"v(vctrl)": v_lock}, "%g" % (c["vdd"] - SENSE_DV))
    spice.say("# line supply sensitivity at the lock point: %.3f ps/mV" % ((d0 - d1) / SENSE_DV * 1e9))
    return (d0 - d1) / SENSE_DV


def disturb_run(c, folder, band, v_lock, core_text, ports, kind, dv=0.0):
    """From the lock point in track, a reference period step or a supply step that moves the
    lock point by DISTURB_SHIFT of T, with the gear step-up and loss of lock left on."""
    name = "disturb_" + kind
    compile_logic(c, folder, "ctl_" + name, FORCE_BAND=band, TEST=5, TEST_AFTER=4, HANDOVER=1,
                  HOLD_PRESET=0, HOLD_GEAR=0, WIN1=100000, DIV_STEPS=0)
    n_edges = DISTURB_EDGE + DISTURB_CYCLES + 4
    t_d = ref_edges(T, DISTURB_EDGE, 0.0, DISTURB_EDGE + 1)[-1]
    if kind == "reference":
        src, supply = reference(T, DISTURB_EDGE, DISTURB_SHIFT, n_edges), "{vdd}"
        stop = ref_edges(T, DISTURB_EDGE, DISTURB_SHIFT, n_edges)[-1] - T
    else:
        # the step falls between two reference edges, over 1 ns
        t_s = t_d - T / 2
        src = reference()
        supply = "pwl(0 {vdd} %.6fn {vdd} %.6fn %.6g)" % (t_s * 1e9, (t_s + 1e-9) * 1e9, c["vdd"] - dv)
        stop = ref_edges(T, DISTURB_EDGE, 0.0, n_edges)[-1] - T
    body = "\n".join([
        "vdd vdd 0 %s" % supply, "vddl vddl 0 {vdd}",
        src,
        core_instance(ports, "megdel_core_noout"),
        logic(c, "ctl_" + name),
        ".ic v(vctrl)=%g v(xcore.xlos.vc)=0" % v_lock,
    ])
    ctl = "\n".join([
        "tran 50p %.6gn 0 %gp" % (stop * 1e9, LINE_TMAX * 1e12),
        "set filetype=binary",
        "write %s.raw v(xcore.tap0) v(xcore.tap8) v(vctrl) v(g0) v(g1) v(lockv)" % name,
    ])
    spice.run(deck(c, "Megdel loop, %s step in lock, %s" % (kind, c["name"]), body, ctl, core_text),
              folder, name, timeout_s=3600)
    return spice.read_raw(os.path.join(folder, name + ".raw")), t_d


def analyse_disturb(c, w, t_d):
    """Cycles from the disturbance until |D - T| stays below 20 ps, and whether the lock flag,
    set before it, stayed up."""
    t = w["time"]
    half = c["vdd"] / 2
    rises = spice.edges(t, w["v(lockv)"], half)
    falls = spice.edges(t, w["v(lockv)"], half, rising=False)
    if len(rises) == 0 or rises[0] > t_d:
        raise spice.SimError("no lock flag before the disturbance")
    held = int(not np.any(falls > rises[0]))
    _, errors = cycle_errors(t, w["v(xcore.tap0)"], w["v(xcore.tap8)"], half, t_d - 0.5 * T, t[-1])
    return {"cycles": settle_cycles(errors, 20e-12, 16), "held": held,
            "shift": float(np.max(np.abs(errors[:10])))}


# ---------------------------------------------------------------- measurements

def cycle_errors(t, tap0, tap8, level, t_from, t_to):
    """(tap0 rises, D - T of each cycle): t(tap8, n) - t(tap0, n+1) for the cycles whose tap0
    edge lies in [t_from, t_to), paired by count."""
    r0 = spice.edges(t, tap0, level)
    r8 = spice.edges(t, tap8, level)
    n = min(len(r0) - 1, len(r8))
    sel = np.where((r0[:n] >= t_from) & (r0[:n] < t_to))[0]
    return r0[sel], r8[sel] - r0[sel + 1]


def locked_window(c, w, w0, w1):
    """The specification's lock figures over the cycles whose tap0 edge lies in [w0, w1)."""
    t = w["time"]
    half = c["vdd"] / 2
    taps = [spice.edges(t, w["v(xcore.tap%d)" % k], half) for k in range(9)]
    starts = taps[0][(taps[0] >= w0) & (taps[0] < w1)]
    if len(starts) < LOCK_CYCLES + 1:
        raise spice.SimError("only %d cycles in the window (need %d)" % (len(starts), LOCK_CYCLES + 1))
    starts = starts[-(LOCK_CYCLES + 1):]
    tk = np.zeros((LOCK_CYCLES, 9))
    d = np.zeros(LOCK_CYCLES)
    for n in range(LOCK_CYCLES):
        for k in range(9):
            e = taps[k][(taps[k] > starts[n] - 0.2 * T) & (taps[k] < starts[n] + 1.6 * T)]
            if k > 0:
                e = e[e > tk[n, k - 1]]
            if len(e) == 0:
                raise spice.SimError("tap%d has no edge in cycle %d of the window" % (k, n))
            tk[n, k] = e[0]
        d[n] = tk[n, 8] - starts[n + 1]
    a, b = starts[0], starts[-1]
    up = spice.edges(t, w["v(xcore.up)"], half)
    dn = spice.edges(t, w["v(xcore.dn)"], half)
    n_up = int(np.sum((up > a) & (up < b)))
    n_dn = int(np.sum((dn > a) & (dn < b)))
    out = {"locked": int(n_up > 0 and n_dn > 0 and np.all(np.abs(d) < 20e-12)),
           "n_up": n_up, "n_dn": n_dn, "spe": abs(float(np.mean(d))),
           "dmax": float(np.max(np.abs(d))), "w0": a, "w1": b}
    # systematic tap spacing (DR3): each stage's mean spacing against T/8
    spacing = np.mean(np.diff(tk, axis=1), axis=0)
    out["spacing_pct"] = (spacing - T / 8) / (T / 8) * 100
    out["tap_sys_pct"] = float(np.max(np.abs(out["spacing_pct"])))
    # each tap's duty (DR23): its high time in every cycle of the window, over T
    falls = [spice.edges(t, w["v(xcore.tap%d)" % k], half, rising=False) for k in range(9)]
    out["tap_duty"] = tap_duty(tk, falls)
    out["tap_duty_min"] = float(np.min(out["tap_duty"]))
    out["tap_duty_max"] = float(np.max(out["tap_duty"]))
    return out


def tap_duty(tk, falls):
    """Duty in % of T of each tap in each cycle: from the rising edge TK[n, k] to the next
    falling edge of tap k."""
    duty = np.zeros(tk.shape)
    for (n, k), r in np.ndenumerate(tk):
        f = falls[k][(falls[k] > r) & (falls[k] < r + T)]
        if len(f) == 0:
            raise spice.SimError("tap%d has no falling edge within T of its rise in cycle %d" % (k, n))
        duty[n, k] = (f[0] - r) / T * 100
    return duty


def output_clock(c, w, w0, w1):
    """dj and duty of the 600 MHz output over [w0, w1)."""
    t = w["time"]
    half = c["vdd"] / 2
    cr = spice.edges(t, w["v(clk_out)"], half)
    cf = spice.edges(t, w["v(clk_out)"], half, rising=False)
    rw = cr[(cr > w0) & (cr < w1)]
    if len(rw) < 8:
        raise spice.SimError("600 MHz output: %d rising edges in the window" % len(rw))
    n = np.arange(len(rw))
    fit = np.polyfit(n, rw, 1)
    if abs(fit[0] - T_OUT) > 0.02 * T_OUT:
        raise spice.SimError("600 MHz output: period %.1f ps" % (fit[0] * 1e12))
    duty = []
    for a, b in zip(rw[:-1], rw[1:]):
        f = cf[(cf > a) & (cf < b)]
        if len(f) != 1:
            raise spice.SimError("600 MHz output: %d falling edges in one cycle" % len(f))
        duty.append((f[0] - a) / (b - a) * 100)
    return {"dj": float(np.ptp(rw - np.polyval(fit, n))), "duty_min": min(duty), "duty_max": max(duty)}


def supply_power(c, w, w0, w1):
    """Mean power of the analog core's supply over [w0, w1), in mW."""
    t = w["time"]
    sel = (t > w0) & (t < w1)
    if np.sum(sel) < 10:
        raise spice.SimError("too few points for the supply power")
    ivdd = -w["i(vdd)"][sel]
    return {"power_mw": float(_trapz(ivdd, t[sel]) / (t[sel][-1] - t[sel][0]) * c["vdd"] * 1e3),
            "vctrl": float(np.mean(w["v(vctrl)"][sel]))}


def divider_errors(c, w, t_div2, t_div4):
    """Cycles at /2 and /4 with a wrong period, a missing or extra edge, or duty outside 46-54 %."""
    t = w["time"]
    half = c["vdd"] / 2
    cr = spice.edges(t, w["v(clk_out)"], half)
    cf = spice.edges(t, w["v(clk_out)"], half, rising=False)
    errs = 0
    checked = 0
    for ratio, ta, tb in ((2, t_div2, t_div4), (4, t_div4, t[-1])):
        per = ratio * T_OUT
        # omux retimes a ratio change on the /4 clock: judge from two new periods after that
        rr = cr[(cr > ta + 4 * T_OUT + 2 * per) & (cr < tb - 0.5 * per)]
        if len(rr) < 3:
            raise spice.SimError("divide by %d: only %d output cycles" % (ratio, len(rr)))
        for a, b in zip(rr[:-1], rr[1:]):
            checked += 1
            f = cf[(cf > a) & (cf < b)]
            bad = abs((b - a) - per) > 0.02 * per or len(f) != 1
            if not bad:
                duty = (f[0] - a) / (b - a) * 100
                bad = duty < 46 or duty > 54
            errs += int(bad)
    return {"div_errors": errs, "div_cycles": checked}


def analyse_settle(c, w):
    """Figures of the settling part: reference cycles from the release to the lock flag, and the
    lock figures over the last cycles of the run, which reach back before the flag."""
    t = w["time"]
    half = c["vdd"] / 2
    lock_t = spice.edges(t, w["v(lockv)"], half)
    if len(lock_t) == 0:
        spice.say("# no lock flag in %.0f ns" % (t[-1] * 1e9))
        return {"locked": 0}
    t_lock = lock_t[0]
    release = spice.edges(t, w["v(p1)"], half, rising=False)
    release = release[release < t_lock]
    if len(release) == 0:
        raise spice.SimError("the logic never released the pump before the lock flag")
    out = {"lock_cycles": (t_lock - release[-1]) / T, "t_lock_ns": t_lock * 1e9}
    # the run ends SETTLE_WIN1 clk_ctl cycles after the flag: the specification's lock criteria
    # decide over the last 32 cycles, whatever the flag did
    out.update(locked_window(c, w, release[-1], t[-1] - 1.5 * T))
    sel = (t > out["w0"]) & (t < out["w1"])
    out["vctrl"] = float(np.mean(w["v(vctrl)"][sel]))
    return out


class NotLocked(spice.SimError):
    """The output part's window is not locked: its figures would describe a loop in motion."""

    def __init__(self, reason, lock):
        super().__init__(reason)
        self.lock = lock


def unlocked_reason(r):
    """Why the window R of locked_window, with its lock flag, is not locked; "" when it is."""
    why = []
    if r["n_up"] == 0 or r["n_dn"] == 0:
        why.append("the detector gave %d up and %d dn pulses in the window (both signs needed)"
                   % (r["n_up"], r["n_dn"]))
    if r["dmax"] >= 20e-12:
        why.append("|D - T| reached %.1f ps (20 ps allowed), static phase error %.1f ps"
                   % (r["dmax"] * 1e12, r["spe"] * 1e12))
    if r.get("lock_flag", 1) != 1:
        why.append("the lock flag did not rise and hold")
    return "; ".join(why)


def analyse_output(c, w):
    """Figures of the output part: the lock figures, the 600 MHz clock and the supply power over
    the last cycles at /1, then the divider windows, and whether the lock flag rose and held.
    A window that is not locked, or a lock flag that did not hold, raises NotLocked."""
    t = w["time"]
    half = c["vdd"] / 2
    div2 = spice.edges(t, w["v(dv0)"], half)
    div4 = spice.edges(t, w["v(dv1)"], half)
    if len(div2) == 0:
        raise spice.SimError("the run did not reach divide by 2")
    out = locked_window(c, w, FIRST_EDGE + OUT_WARM * T, div2[0] - 1.5 * T)
    # report the warm-up before the window: the last cycle with |D - T| of 20 ps or more
    _, warm = cycle_errors(t, w["v(xcore.tap0)"], w["v(xcore.tap8)"], half, 0.0, out["w0"])
    bad = np.where(np.abs(warm) >= 20e-12)[0]
    spice.say("# output part: %d cycles before the window, |D - T| below 20 ps from cycle %d on, "
              "%.1f ps at the window's start" % (len(warm), bad[-1] + 1 if len(bad) else 0,
                                                 warm[-1] * 1e12 if len(warm) else float("nan")))
    rises = spice.edges(t, w["v(lockv)"], half)
    falls = spice.edges(t, w["v(lockv)"], half, rising=False)
    out["lock_flag"] = int(len(rises) > 0 and not np.any(falls > rises[0]))
    why = unlocked_reason(out)
    if out["locked"] != 1 or why:
        raise NotLocked("the output part's window is not locked: %s" % (why or "not locked"), out)
    for part in (output_clock, supply_power):
        try:
            out.update(part(c, w, out["w0"], out["w1"]))
        except (spice.SimError, IndexError, ValueError) as e:
            spice.say("# %s: not measured: %s" % (part.__doc__.split(" of")[0], e))
    try:
        if len(div4) == 0:
            raise spice.SimError("the run did not reach divide by 4")
        out.update(divider_errors(c, w, div2[0], div4[0]))
    except (spice.SimError, IndexError, ValueError) as e:
        spice.say("# div_errors: not measured: %s" % e)
    return out


def settle_cycles(errors, bound, tail):
    """Cycles from the first until |error| stays below BOUND, with at least TAIL cycles after."""
    bad = np.where(np.abs(errors) >= bound)[0]
    n = int(bad[-1]) + 1 if len(bad) else 0
    if len(errors) - n < tail:
        raise spice.SimError("the error did not stay below %.1f ps for %d cycles (%d after the last miss)"
                             % (bound * 1e12, tail, len(errors) - n))
    return n


def analyse_step(c, w, t_step):
    """n_t: reference cycles from the step until |D - T_new| stays below 10 % of the step."""
    t = w["time"]
    half = c["vdd"] / 2
    # the first cycle of the new period starts at the tap0 edge the stepped source edge makes
    starts, errors = cycle_errors(t, w["v(xcore.tap0)"], w["v(xcore.tap8)"], half,
                                  t_step, t[-1])
    if len(errors) < 10 or errors[0] > -0.5 * STEP * T:
        raise spice.SimError("no period step seen at the line (first error %.1f ps)"
                             % (errors[0] * 1e12 if len(errors) else float("nan")))
    return settle_cycles(errors, 0.1 * STEP * T, 16), errors


def model_bench(c):
    """The model bench's own code (benches/model.py), for its block runs at this corner."""
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(c["root"], "benches", "model.py"))
    if spec is None:
        raise spice.SimError("benches/model.py is missing")
    bench = importlib.util.module_from_spec(spec)
    path = list(sys.path)
    try:
        spec.loader.exec_module(bench)
    except (OSError, ImportError) as e:
        raise spice.SimError("the loop model cannot be loaded: %s" % e) from e
    finally:
        sys.path[:] = path + [p for p in sys.path if p not in path]
    return bench


def model_params(c, folder, band=None):
    """(Params, path of their JSON) from the model's block runs at this corner, in FOLDER: every
    run, or with BAND only those a step in the tracking gear needs."""
    import blocks
    sys.path.insert(0, c["root"])
    from model.params import Params
    os.makedirs(folder, exist_ok=True)
    # blocks.py without STEP_PARTS measures every block only
    step_only = {}
    if band is not None and hasattr(blocks, "STEP_PARTS"):
        step_only = {"parts": blocks.STEP_PARTS, "band": band}
    tree, _ = blocks.measure_model(dict(c, dir=folder), **step_only)
    path = os.path.join(folder, "model_%s.json" % c["name"])
    with open(path, "w") as f:
        json.dump(tree, f, indent=1)
    return Params.load(tree), path


def model_step(c, folder, band):
    """n_m: the loop model's own +1 % step count at this corner, noiseless like the run."""
    params, _ = model_params(c, os.path.join(folder, "model"), band)
    from model.step import step_response
    n, _ = step_response(params, F_REF, step=STEP, band=band)
    if n is None:
        raise spice.SimError("the model never stayed within 10 % of the step")
    return n


# ---------------------------------------------------------------- main

class Part(threading.Thread):
    """One part of the bench in its own thread; its ngspice runs are separate processes."""

    def __init__(self, name, work):
        super().__init__(name=name)
        self.work = work
        self.result = None
        self.error = None

    def run(self):
        try:
            self.result = self.work()
        except Exception as e:  # noqa: BLE001  (any failure of a part fails the bench)
            self.error = e
            spice.say("# part %s failed: %s: %s" % (self.name, type(e).__name__, e))


def print_figures(r, names):
    for name, key, scale in names:
        if key in r:
            spice.figure(name, r[key] * scale)
        else:
            spice.say("# %s not measured" % name)


SETTLE_FIGURES = (("spe_ps", "spe", 1e12), ("tap_sys_pct", "tap_sys_pct", 1),
                  ("lock_cycles", "lock_cycles", 1), ("vctrl_lock_v", "vctrl", 1),
                  ("d_err_max_ps", "dmax", 1e12))
DUTY_FIGURES = (("tap_duty_min_pct", "tap_duty_min", 1), ("tap_duty_max_pct", "tap_duty_max", 1))
OUTPUT_LOCK_FIGURES = (("output_locked", "locked", 1), ("output_lock_flag", "lock_flag", 1),
                       ("output_spe_ps", "spe", 1e12), ("output_d_err_max_ps", "dmax", 1e12))
OUTPUT_FIGURES = (("dj_pp_ps", "dj", 1e12),
                  ("duty_min_pct", "duty_min", 1), ("duty_max_pct", "duty_max", 1),
                  ("div_errors", "div_errors", 1), ("power_mw", "power_mw", 1),
                  ("output_tap_sys_pct", "tap_sys_pct", 1), ("output_vctrl_v", "vctrl", 1))
WINDOW_FIGURES = (("window_locked", "locked", 1), ("window_spe_ps", "spe", 1e12),
                  ("window_dj_pp_ps", "dj", 1e12), ("window_duty_min_pct", "duty_min", 1),
                  ("window_duty_max_pct", "duty_max", 1))


def report_output(c, w):
    """Print the output part's figures, only from a locked window with the lock flag held.
    Returns (names not measured, whether the window was refused as not locked)."""
    try:
        r = analyse_output(c, w)
    except NotLocked as e:
        print_figures(e.lock, OUTPUT_LOCK_FIGURES)
        spice.say("# output figures not printed: %s" % e)
        return [], True
    except (spice.SimError, IndexError, ValueError) as e:
        spice.say("# output analysis failed: %s" % e)
        return ["output"], False
    print_figures(r, OUTPUT_LOCK_FIGURES + OUTPUT_FIGURES)
    return [n for n, k, _ in OUTPUT_FIGURES if k not in r], False


def main(parts, strict):
    c = spice.corner()
    folder = c["dir"]
    unknown = set(parts) - {"settle", "output", "step", "window", "disturb"}
    if unknown or not parts:
        raise spice.SimError("parts are settle, output, step, window and disturb; asked for %s"
                             % " ".join(parts))
    band, seen = band_search(c, folder)
    d_mid, v_mid = seen[band]
    spice.say("# band chosen by the search rule: %d" % band)
    spice.figure("band", band)

    with open(os.path.join(c["root"], "analog/megdel_core.sp")) as f:
        core_text, ports = core_without_output(f.read())
    threads = {}
    if "settle" in parts:
        threads["settle"] = Part("settle", lambda: settle_run(c, folder, band, v_mid, core_text, ports))
    lock = {}

    def find_lock():
        settle = threads.get("settle")
        if settle is None:
            lock["v"] = lock_point(c, band, folder, d_mid, v_mid)
            spice.say("# lock point from the line runs: vctrl = %.4f V" % lock["v"])
            return lock["v"]

        # The closed loop's own lock point: the line runs with the pump idle miss it by 10 to
        # 20 ps, which a step from there adds to or takes from the step.
        settle.join()
        if settle.error:
            raise spice.SimError("the settling part failed")
        r = analyse_settle(c, settle.result)
        if r["locked"] != 1:
            raise spice.SimError("the settling part did not lock")
        lock["v"] = r["vctrl"]
        spice.say("# lock point from the settling part: vctrl = %.4f V" % lock["v"])
        return lock["v"]

    ready = Part("lock point", find_lock) if {"output", "step", "window", "disturb"} & set(parts) else None
    if "output" in parts:
        def output():
            ready.join()
            if ready.error:
                raise spice.SimError("no lock point: %s" % ready.error)
            return output_run(c, folder, band, lock["v"])
        threads["output"] = Part("output", output)
    if "step" in parts:

        def step():
            ready.join()
            if ready.error:
                raise spice.SimError("no lock point: %s" % ready.error)
            return step_run(c, folder, band, lock["v"], core_text, ports)
        threads["step"] = Part("step", step)
        threads["model"] = Part("model", lambda: model_step(c, folder, band))
    if "window" in parts:
        def window():
            ready.join()
            if ready.error:
                raise spice.SimError("no lock point: %s" % ready.error)
            return window_run(c, folder, band, lock["v"])
        threads["window"] = Part("window", window)
    if "disturb" in parts:
        sense = {}

        def disturb(kind):
            ready.join()
            if ready.error:
                raise spice.SimError("no lock point: %s" % ready.error)
            if kind == "supply":
                sense["dd_dv"] = supply_sensitivity(c, band, folder, lock["v"])
                sense["dv"] = DISTURB_SHIFT * T / abs(sense["dd_dv"])
                return disturb_run(c, folder, band, lock["v"], core_text, ports, kind, sense["dv"])
            return disturb_run(c, folder, band, lock["v"], core_text, ports, kind)
        threads["disturb_reference"] = Part("disturb_reference", lambda: disturb("reference"))
        threads["disturb_supply"] = Part("disturb_supply", lambda: disturb("supply"))
    # the lock point may wait for the settling part, and the other parts wait for the lock point
    first = [threads["settle"]] if "settle" in threads else []
    for th in first + ([ready] if ready else []) + [th for th in threads.values() if th not in first]:
        th.start()
    for th in threads.values():
        th.join()

    failed = [name for name, th in threads.items() if th.error]
    missing = []
    if "settle" in threads and not threads["settle"].error:
        try:
            r = analyse_settle(c, threads["settle"].result)
        except (spice.SimError, IndexError, ValueError) as e:
            spice.say("# settling analysis failed: %s" % e)
            r = {"locked": 0}
        spice.figure("locked", r["locked"])
        if r["locked"] != 1:
            missing.append("locked")
        if "spe" in r:
            print_figures(r, SETTLE_FIGURES)
        # the taps' duty is given from a locked window only
        if r["locked"] == 1:
            spice.say("# tap duty over the window (%% of T), worst and mean a tap: %s" % ", ".join(
                "tap%d %.2f/%.2f" % (k, d[np.argmax(np.abs(d - 50))], np.mean(d))
                for k, d in enumerate(r["tap_duty"].T)))
            print_figures(r, DUTY_FIGURES)
        else:
            spice.say("# tap duty not given: the settling part's window is not locked")
        missing += [n for n, k, _ in SETTLE_FIGURES if k not in r]
        missing += [n for n, k, _ in DUTY_FIGURES if k not in r or r["locked"] != 1]
    refused = False
    if "output" in threads and not threads["output"].error:
        lost, refused = report_output(c, threads["output"].result)
        missing += lost
    if "step" in threads and not threads["step"].error and not threads["model"].error:
        w, t_step = threads["step"].result
        try:
            n_t, _ = analyse_step(c, w, t_step)
            n_m = threads["model"].result
            spice.figure("step_n_t", n_t)
            spice.figure("step_n_m", n_m)
            spice.figure("step_match_pct", abs(n_m - n_t) / max(n_t, 1) * 100)
        except (spice.SimError, IndexError, ValueError) as e:
            spice.say("# step_match_pct not measured: %s" % e)
            missing.append("step_match_pct")
    if "window" in threads and not threads["window"].error:
        w = threads["window"].result
        try:
            r = locked_window(c, w, w["time"][-1] - (LOCK_CYCLES + 2) * T, w["time"][-1])
            r.update(output_clock(c, w, r["w0"], r["w1"]))
            print_figures(r, WINDOW_FIGURES)
        except (spice.SimError, IndexError, ValueError) as e:
            spice.say("# window not measured: %s" % e)
            missing.append("window")
    for kind in ("reference", "supply"):
        th = threads.get("disturb_" + kind)
        if th is None or th.error:
            continue
        try:
            r = analyse_disturb(c, *th.result)
            if kind == "supply":
                spice.figure("dr21_supply_step_mv", sense["dv"] * 1e3)
            spice.figure("dr21_%s_shift_ps" % kind, r["shift"] * 1e12)
            spice.figure("dr21_%s_cycles" % kind, r["cycles"])
            spice.figure("dr21_%s_lock_held" % kind, r["held"])
        except (spice.SimError, IndexError, ValueError) as e:
            spice.say("# DR21 %s step not measured: %s" % (kind, e))
            missing.append("dr21_" + kind)
    cpu = sum(spice.CPU_SECONDS.values()) / 60
    print("# ngspice CPU-minutes: %s; total %.1f" % (
        ", ".join("%s %.1f" % (k, v / 60) for k, v in spice.CPU_SECONDS.items()), cpu), flush=True)
    if failed:
        raise spice.SimError("parts failed: %s" % ", ".join(failed))
    if refused:
        raise spice.SimError("the output part's window is not locked, so its figures are not given")
    if strict and missing:
        raise spice.SimError("not locked, or figures not measured: %s" % ", ".join(missing))


if __name__ == "__main__":
    args = sys.argv[1:]
    strict = "--strict" in args
    parts = [a for a in args if a != "--strict"] or list(DEFAULT_PARTS)
    try:
        main(parts, strict)
    except spice.SimError as e:
        print("loop bench error: %s" % e, file=sys.stderr)
        sys.exit(1)
