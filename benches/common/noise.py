"""Random jitter from device noise"""
import math
import os

import numpy as np

import blocks
import spice

F_REF = 150e6
WARM_CYCLES = 2
# 15 cycles give each of the stage's three classes 20 kicks over the four kicked stages
KICK_CYCLES = 15
PRE_CYCLES = 1
SNAP_CYCLE = 1
F_LOW = 1e4

# rising output edges come from the even taps; k indexes them (taps 0, 2, 4, 6)
EDGE_TAPS = (0, 2, 4, 6)
KICKED_STAGES = (1, 3, 5, 7)
SNAP_STAGE = 3

# node classes: (group, direction of the crossing that leads to a rising output edge, charge)
# The charges keep each kick's edge shift to a few picoseconds on the class's own capacitance.
# The line's kicks are larger because the two lines' offset drifts by about 0.1 ps over the
# run, which a small kick would read as sensitivity.
CLASSES = {
    "rx_n1": ("rx", "fall", 0.3e-15),
    "rx_out": ("rx", "rise", 1.0e-15),
    "stage_m1": ("line", "fall", 1.0e-15),
    "stage_m2": ("line", "rise", 1.0e-15),
    "stage_tap": ("line", "rise", 1.0e-15),
    "comb_tb": ("comb", "fall", 0.1e-15),
    "comb_o": ("comb", "rise", 0.1e-15),
    "comb_ob": ("comb", "fall", 0.1e-15),
    "comb_out": ("comb", "rise", 0.2e-15),
    "mux_mb": ("obuf", "fall", 0.1e-15),
    "mux_out": ("obuf", "rise", 0.1e-15),
    "obuf_a": ("obuf", "fall", 0.2e-15),
    "obuf_out": ("obuf", "rise", 1.0e-15),
}
CHAIN = ("rx_n1", "rx_out", "stage_m1", "stage_m2", "stage_tap")
STAGE = ("stage_m1", "stage_m2", "stage_tap")
# A ramp node's instant is the one at which the sharpener it drives crosses VDD/2 (the ramp
# then sits at that inverter's switching level); every other node's is its own VDD/2 crossing.
TIMED_BY = {"stage_m1": ("a1", "rise"), "stage_m2": ("a3", "fall")}
RAMPS = {"stage_m1": "m1", "stage_m2": "m2"}
OUTPUT = ("comb_tb", "comb_o", "comb_ob", "comb_out", "mux_mb", "mux_out", "obuf_a", "obuf_out")
GROUPS = ("rx", "line", "comb", "obuf", "vctrl")

# kick window around the crossing, in units of the node's 20-80 % transition time, and a fixed
# lead for the charge that a held node lets decay before its own transition
WINDOW_BEFORE = 2.5
WINDOW_AFTER = 1.0
WINDOW_LEAD = 200e-12
KICK_HALF_WIDTH = {"rx": 3e-12, "line": 10e-12, "comb": 3e-12, "obuf": 3e-12}

STAGES = ["xrep"] + ["xs%d" % k for k in range(1, 9)] + ["xdum"]


# ---------------------------------------------------------------- arithmetic

def isf_transform(tau, gamma, freq, points=1500):
    """G(f) = integral of gamma(tau) exp(-j 2 pi f tau) dtau, gamma linear between the kicked
    phases and zero outside them."""
    tau = np.asarray(tau, dtype=float)
    gamma = np.asarray(gamma, dtype=float)
    if len(tau) < 3 or len(tau) != len(gamma) or np.any(~np.isfinite(gamma)):
        raise spice.SimError("impulse sensitivity needs at least three finite points")
    order = np.argsort(tau)
    tau, gamma = tau[order], gamma[order]
    grid = np.linspace(tau[0], tau[-1], points)
    g = np.interp(grid, tau, gamma)
    step = grid[1] - grid[0]
    weights = np.full(points, step)
    weights[0] = weights[-1] = step / 2
    phase = np.exp(-2j * np.pi * np.outer(np.asarray(freq, dtype=float), grid))
    return phase @ (g * weights)


def edge_psd(freq, s_i, g):
    """One-sided spectrum of one node's edge timing, S_i(f) |G(f)|^2 (s^2/Hz)."""
    s_i = np.asarray(s_i, dtype=float)
    if np.any(~np.isfinite(s_i)) or np.any(s_i < 0):
        raise spice.SimError("noise current density is not finite and positive")
    return s_i * np.abs(g) ** 2


def integrate(freq, s, f1=None, f2=None):
    """Integral of S over [f1, f2], log-log interpolation between the given points."""
    freq = np.asarray(freq, dtype=float)
    s = np.asarray(s, dtype=float)
    f1 = freq[0] if f1 is None else f1
    f2 = freq[-1] if f2 is None else f2
    if not freq[0] <= f1 < f2 <= freq[-1] * (1 + 1e-12):
        raise spice.SimError("integration band %.3g-%.3g Hz outside the spectrum" % (f1, f2))
    grid = np.logspace(math.log10(f1), math.log10(f2), 4000)
    values = loglog(freq, s, grid)
    trap = getattr(np, "trapezoid", None) or np.trapz
    return float(trap(values, grid))


def loglog(freq, s, at):
    """S at AT, interpolated on log-log axes (zero where S is zero)."""
    floor = 1e-300
    return np.exp(np.interp(np.log(at), np.log(freq), np.log(np.maximum(s, floor))))


def fold(freq, s, rate, at):
    """One-sided spectrum on (0, rate/2) of a continuous process sampled at RATE: every image
    folds in, so the integral over (0, rate/2) is the process's variance."""
    at = np.asarray(at, dtype=float)
    if np.any(at <= 0) or np.any(at > rate / 2 * (1 + 1e-9)):
        raise spice.SimError("folded spectrum asked outside (0, rate/2)")
    top = freq[-1]
    total = np.zeros_like(at)
    m = 0
    while m * rate < top:
        for image in (m * rate + at, (m + 1) * rate - at):
            inside = (image >= freq[0]) & (image <= top)
            total[inside] += loglog(freq, s, image[inside])
            # below the first analysed point the spectrum is held at its first value
            below = image < freq[0]
            total[below] += s[0]
        m += 1
    return total


def loop_gain_filter(k, z):
    """H_L = K / (z - 1 + K): the controlled delay D_c = -H_L E for a detector error E."""
    return k / (z - 1 + k)


def chain_edges(position, k_loop, z):
    """Sensitivity of the four rising output edges to a timing error at line POSITION, with the
    loop closed: -1 the receiver, 0 the replica, 1..8 the stages. The detector sees the error in
    tap8 of its cycle, and an error ahead of tap0 also in tap0 of the next cycle; the loop moves
    tap m by (m+1)/8 of the controlled delay."""
    h = loop_gain_filter(k_loop, z)
    error = (1 - z) if position <= 0 else np.ones_like(z)
    out = []
    for tap in EDGE_TAPS:
        direct = 1.0 if position <= tap else 0.0
        out.append(direct - (tap + 1) / 8 * h * error)
    return np.array(out)


def bias_edges(k_loop, z):
    """The same for a timing error common to every stage (the bias lines): tap m moves by m+1
    stages' worth, and the detector sees 9 of them in tap8 less 1 in the next tap0."""
    h = loop_gain_filter(k_loop, z)
    return np.array([(tap + 1) * (1 - h * (9 - z) / 8) for tap in EDGE_TAPS])


def pump_edges(k_loop, kdl, c_loop, z):
    """The same per coulomb of pump charge in a cycle: vctrl moves by q/C, the line by Kdl q/C,
    and the loop takes it back as D_c = (Kdl/C) Q / (z - 1 + K)."""
    d_c = kdl / c_loop / (z - 1 + k_loop)
    return np.array([(tap + 1) / 8 * d_c for tap in EDGE_TAPS])


def edge_combination(weights, f, f_ref):
    """|sum_k a_k exp(-j 2 pi f k T/4)|^2 / 16: the share of a per-cycle error that reaches the
    600 MHz edge train at offset F, for edge weights a_k."""
    phase = np.exp(-2j * np.pi * np.outer(np.arange(4), f) / (4 * f_ref))
    return np.abs(np.sum(weights * phase, axis=0)) ** 2 / 16


def phase_noise_dbc(s_x, f0):
    """Single-sideband phase noise (dBc/Hz) of a clock at F0 from its timing spectrum."""
    return 10 * np.log10((2 * np.pi * f0) ** 2 * np.maximum(s_x, 1e-300) / 2)


# ---------------------------------------------------------------- decks

def line_lines(prefix, src, loads):
    """Receiver and line of one copy; LOADS(tap) lists the standard tap inputs on a tap."""
    taps = " ".join("%st%d" % (prefix, k) for k in range(9))
    lines = ["r%s %s %sin %d" % (prefix, src, prefix, blocks.SOURCE_OHMS),
             "x%srx %sin %srxo vdd 0 rx" % (prefix, prefix, prefix),
             "x%sl %srxo %s vctrl b0 b1 b2 vdd 0 dline" % (prefix, prefix, taps)]
    for k in range(9):
        lines += ["x%sl%d%s %st%d vdd 0 tload" % (prefix, k, s, prefix, k) for s in "abc"[:loads(k)]]
    return lines


def output_lines(prefix, line):
    """Combiner, dividers, select at /1 and buffer into 100 fF, on line LINE's taps."""
    taps = " ".join("%st%d" % (line, k) for k in range(8))
    p = prefix
    return ["x%scomb %s %sc600 vdd 0 comb" % (p, taps, p),
            "x%sd2 %sc600 %sc300 vdd 0 tspc" % (p, p, p),
            "x%sd4 %sc300 %sc150 vdd 0 tspc" % (p, p, p),
            "x%smux %sc600 %sc300 %sc150 0 0 %smo vdd 0 omux" % (p, p, p, p, p),
            "x%sob %smo %sout vdd 0 obuf" % (p, p, p),
            "c%sload %sout 0 100f" % (p, p),
            "x%swc6 %sc600 0 cparasitic c=6f" % (p, p),
            "x%swc3 %sc300 0 cparasitic c=6f" % (p, p),
            "x%swc1 %sc150 0 cparasitic c=5f" % (p, p),
            "x%swmo %smo 0 cparasitic c=4f" % (p, p)]


def stage_node(line, j, name):
    """Node of stage class NAME at stage J of LINE's line."""
    return "%st%d" % (line, j) if name == "stage_tap" else "x%sl.xs%d.%s" % (line, j, RAMPS[name])


def timing_node(name, node):
    """(node, direction) whose VDD/2 crossing gives class NAME's instant, for its NODE."""
    if name not in TIMED_BY:
        return node, CLASSES[name][1]
    after, direction = TIMED_BY[name]
    return node.rpartition(".")[0] + "." + after, direction


def class_nodes(prefix, line):
    """Node of each class in a copy: the line's snapshot stage, the combiner's tap-2 input."""
    return {"rx_n1": "x%srx.n1" % line, "rx_out": "%srxo" % line,
            "stage_m1": stage_node(line, SNAP_STAGE, "stage_m1"),
            "stage_m2": stage_node(line, SNAP_STAGE, "stage_m2"),
            "stage_tap": stage_node(line, SNAP_STAGE, "stage_tap"),
            "comb_tb": "x%scomb.tb2" % prefix, "comb_o": "x%scomb.o" % prefix,
            "comb_ob": "x%scomb.ob" % prefix, "comb_out": "%sc600" % prefix,
            "mux_mb": "x%smux.mb" % prefix, "mux_out": "%smo" % prefix,
            "obuf_a": "x%sob.a" % prefix, "obuf_out": "%sout" % prefix}


def line_held(line):
    """Line nodes held in the noise deck: every gate output from the receiver to the dummy."""
    return (["%sin" % line, "x%srx.n1" % line, "%srxo" % line] + ["%st%d" % (line, k) for k in range(9)]
            + ["x%sl.%s.%s" % (line, s, n) for s in STAGES for n in ("m1", "a1", "a2", "m2", "a3")]
            + ["x%sl.dumo" % line])


def output_held(prefix, line):
    """Output-path nodes held in the noise deck: gate outputs and the dividers' and select's
    state nodes. Series-stack nodes and the select's pass-gate outputs stay free, so the noise
    of a stacked device reaches the gate output through the stack."""
    p = prefix
    # the combiner's gate outputs: tap inputs, even-tap parity inverters, window gates
    comb = ["x%scomb.tb%d" % (p, k) for k in range(8)] + ["x%scomb.h%d" % (p, k) for k in (0, 2, 4, 6)]
    comb += ["x%scomb.q%d" % (p, k) for k in (0, 2, 4, 6)] + ["x%scomb.p%d" % (p, k) for k in (1, 3, 5, 7)]
    comb += ["x%scomb.o" % p, "x%scomb.ob" % p, "%sc600" % p]
    tspc = []
    for d, q in (("d2", "c300"), ("d4", "c150")):
        tspc += ["x%s%s.%s" % (p, d, n) for n in ("cb", "ck", "x", "y", "z")] + ["%s%s" % (p, q)]
    mux = ["x%smux.%s" % (p, n) for n in ("w", "ax", "ay", "za", "q0", "bx", "by", "zb", "q1", "mb")]
    mux += ["%smo" % p, "x%sob.a" % p, "%sout" % p]
    return ["%st%d" % (line, k) for k in range(8)] + comb + tspc + mux


def reference_source(cycles, period):
    half = (period / 2 - blocks.SOURCE_EDGE) * 1e9
    return "vsrc src 0 pulse(0 {vdd} 2n %g %g %.6gn %.6gn %d)" % (
        blocks.SOURCE_EDGE, blocks.SOURCE_EDGE, half, period * 1e9, cycles + 2)


def path_body(c, band, vctrl, kicked):
    """Reference copy r, its line and output path. With KICKED, a second output path p on r's
    taps for the output kicks and a second line k for the chain kicks. Every tap carries three
    standard tap inputs: with KICKED r's taps hold the two combiners and a tload and k's taps
    three tloads, and without it r's taps hold its combiner and two tloads."""
    lines = ["vdd vdd 0 {vdd}", "vc vctrl 0 %g" % vctrl] + blocks.band_sources(c, band)
    if kicked:
        lines += line_lines("r", "src", lambda k: 3 if k == 8 else 1)
        lines += output_lines("r", "r") + output_lines("p", "r")
        lines += line_lines("k", "src", lambda k: 3)
    else:
        lines += line_lines("r", "src", lambda k: 3 if k == 8 else 2)
        lines += output_lines("r", "r")
    return lines


def saved_nodes():
    """Nodes the reference run writes: every node that a noise deck holds."""
    return sorted(set(line_held("r") + output_held("r", "r")))


def tran_control(stop, raw, nodes, max_step):
    return "\n".join(["tran 5p %.6gn 0 %.4gp" % (stop * 1e9, max_step * 1e12),
                      "set filetype=binary",
                      "write %s %s" % (raw, " ".join("v(%s)" % n for n in nodes))])


MAX_STEP = 20e-12


def prerun(c, folder, band, vctrl):
    """The reference copy alone for a few cycles: crossing times, transition times and the
    voltages of every held node at each class's crossing."""
    period = 1 / F_REF
    stop = 2e-9 + (PRE_CYCLES + 0.9) * period
    body = "\n".join(path_body(c, band, vctrl, False) + [reference_source(PRE_CYCLES, period)])
    nodes = saved_nodes()
    spice.run(blocks.deck(c, "noise bench, reference cycles, %s" % c["name"], body,
                          tran_control(stop, "pre.raw", nodes, MAX_STEP), line=True), folder, "pre")
    w = spice.read_raw(os.path.join(folder, "pre.raw"))
    os.remove(os.path.join(folder, "pre.raw"))
    return w


def crossings(t, x, level, direction):
    return spice.edges(t, x, level, rising=(direction == "rise"))


def transition_time(t, x, vdd, direction, near):
    """20-80 % time of the transition of X whose VDD/2 crossing is nearest NEAR."""
    lo, hi = 0.2 * vdd, 0.8 * vdd
    rising = direction == "rise"
    a = spice.edges(t, x, lo if rising else hi, rising)
    b = spice.edges(t, x, hi if rising else lo, rising)
    a = a[a <= near]
    b = b[b >= near]
    if len(a) == 0 or len(b) == 0:
        raise spice.SimError("no whole transition around %.4g s" % near)
    return float(b[0] - a[-1])


def snapshot_points(c, w):
    """Per class: the crossing in the snapshot cycle, its transition time, and the voltage of
    every held node at that instant."""
    vdd = c["vdd"]
    t = w["time"]
    period = 1 / F_REF
    start = 2e-9 + SNAP_CYCLE * period
    nodes = class_nodes("r", "r")
    held = line_held("r") + output_held("r", "r")
    out = {}
    tap2 = crossings(t, w["v(rt2)"], vdd / 2, "rise")
    tap2 = tap2[tap2 > start]
    if len(tap2) == 0:
        raise spice.SimError("reference run: no tap2 edge in the snapshot cycle")
    for name, (group, direction, _) in CLASSES.items():
        x = w["v(%s)" % nodes[name]]
        when, when_direction = timing_node(name, nodes[name])
        cross = crossings(t, w["v(%s)" % when], vdd / 2, when_direction)
        # line classes: the first crossing of the cycle; output classes: the first after tap2
        after = start if group in ("rx", "line") else tap2[0]
        cross = cross[cross > after]
        if len(cross) == 0:
            raise spice.SimError("reference run: %s never crosses in the snapshot cycle" % name)
        tc = float(cross[0])
        out[name] = {"t": tc, "transition": transition_time(t, x, vdd, direction, tc),
                     "offset": tc - start,
                     "held": {n: float(np.interp(tc, t, w["v(%s)" % n])) for n in held}}
        out[name]["held"][when] = vdd / 2
    return out


# ---------------------------------------------------------------- kicks

def kick_nodes():
    """Where each class is kicked: the line's odd stages on copy k, the other output path."""
    nodes = {"rx_n1": ["xkrx.n1"], "rx_out": ["krxo"],
             "stage_m1": [stage_node("k", j, "stage_m1") for j in KICKED_STAGES],
             "stage_m2": [stage_node("k", j, "stage_m2") for j in KICKED_STAGES],
             "stage_tap": [stage_node("k", j, "stage_tap") for j in KICKED_STAGES],
             "comb_tb": ["xpcomb.tb%d" % k for k in EDGE_TAPS]}
    for name in OUTPUT[1:]:
        nodes[name] = [class_nodes("p", "r")[name]]
    return nodes


def kick_windows(snap):
    """(before, after) the crossing that each class's kicks span: from a few transition times
    ahead of it to the edge that the kick is read on, at least one transition time after it."""
    period = 1 / F_REF
    tap0 = snap["stage_tap"]["offset"] - SNAP_STAGE * period / 8
    out_end = snap["obuf_out"]["offset"] + snap["obuf_out"]["transition"]
    ends = {"rx_n1": tap0, "rx_out": tap0, "stage_m1": snap["stage_m2"]["offset"],
            "stage_m2": snap["stage_tap"]["offset"], "stage_tap": snap["stage_m1"]["offset"] + period / 8}
    out = {}
    for name, info in snap.items():
        end = ends.get(name, out_end)
        out[name] = (WINDOW_BEFORE * info["transition"] + WINDOW_LEAD,
                     max(WINDOW_AFTER * info["transition"], end - info["offset"]))
    return out


def kick_plan(snap):
    """Kicks of the main run: in every kick cycle one receiver node, the four odd stages and
    one output class on each of the four output edges. Phases sweep each class's window."""
    period = 1 / F_REF
    stage_offset = {j: snap["stage_m1"]["offset"] + (j - SNAP_STAGE) * period / 8 for j in KICKED_STAGES}
    plan = []
    counts = {name: 0 for name in CLASSES}
    totals = {name: 0 for name in CLASSES}
    # how many kicks each class gets, to spread its phases evenly
    for n in range(KICK_CYCLES):
        totals[CHAIN[n % 2]] += 1
        for j in KICKED_STAGES:
            totals[STAGE[(n + j // 2) % len(STAGE)]] += 1
        for k in range(4):
            totals[OUTPUT[(4 * n + k) % len(OUTPUT)]] += 1

    windows = kick_windows(snap)

    def phase(name):
        i = counts[name]
        counts[name] += 1
        before, after = windows[name]
        return -before + (before + after) * (i + 0.5) / totals[name]

    for n in range(KICK_CYCLES):
        cycle_start = 2e-9 + (WARM_CYCLES + n) * period
        rx = CHAIN[n % 2]
        plan.append({"class": rx, "node": kick_nodes()[rx][0], "cycle": n, "read": ("tap", -1, 0),
                     "planned": cycle_start + snap[rx]["offset"] + phase(rx)})
        for i, j in enumerate(KICKED_STAGES):
            name = STAGE[(n + j // 2) % len(STAGE)]
            base = stage_offset[j] + (snap[name]["offset"] - snap["stage_m1"]["offset"])
            plan.append({"class": name, "node": kick_nodes()[name][i], "cycle": n,
                         "read": ("tap", j - 1, j + 1), "planned": cycle_start + base + phase(name)})
        for k, tap in enumerate(EDGE_TAPS):
            name = OUTPUT[(4 * n + k) % len(OUTPUT)]
            node = kick_nodes()[name][k] if name == "comb_tb" else kick_nodes()[name][0]
            offset = snap[name]["offset"] + (tap - 2) * period / 8
            plan.append({"class": name, "node": node, "cycle": n, "read": ("out", k, None),
                         "tap": tap, "planned": cycle_start + offset + phase(name)})
    return plan


def kick_sources(plan):
    """One PWL current source a kicked node: a triangle of charge q per kick."""
    by_node = {}
    for kick in plan:
        by_node.setdefault(kick["node"], []).append(kick)
    lines = []
    for i, (node, kicks) in enumerate(sorted(by_node.items())):
        pts = [(0.0, 0.0)]
        for kick in sorted(kicks, key=lambda k: k["planned"]):
            group, _, q = CLASSES[kick["class"]]
            half = KICK_HALF_WIDTH[group]
            peak = q / half
            t0 = kick["planned"] - half
            pts += [(t0, 0.0), (t0 + half, peak), (t0 + 2 * half, 0.0)]
        # current from ground into the node: positive charge
        lines.append("ik%d 0 %s pwl(%s)" % (i, node, " ".join("%.7gn %.6g" % (t * 1e9, v) for t, v in pts)))
    return lines


def main_run(c, folder, band, vctrl, plan):
    period = 1 / F_REF
    cycles = WARM_CYCLES + KICK_CYCLES
    stop = 2e-9 + (cycles + 0.9) * period
    body = "\n".join(path_body(c, band, vctrl, True) + [reference_source(cycles, period)]
                     + kick_sources(plan))
    nodes = sorted(set(["rt%d" % k for k in range(9)] + ["kt%d" % k for k in range(9)]
                       + ["rout", "pout"] + [class_nodes("r", "r")[n] for n in CLASSES]
                       + [timing_node(n, stage_node("r", j, n))[0] for j in KICKED_STAGES for n in STAGE]
                       + ["xrcomb.tb%d" % k for k in EDGE_TAPS]))
    # The kick deck's operating point failed at sf_hot with the extracted tap loads, and 1 TOhm
    # from every node to ground lets it converge without moving a crossing.
    deck = blocks.deck(c, "noise bench, impulse sensitivity kicks, %s" % c["name"], body,
                       tran_control(stop, "kicks.raw", nodes, MAX_STEP), line=True)
    options = [l for l in deck.split("\n") if l.startswith(".option method=trap")]
    if not options:
        raise spice.SimError("kicks: the deck has no option line to extend")
    spice.run(deck.replace(options[0], options[0] + " rshunt=1e12", 1), folder, "kicks")
    w = spice.read_raw(os.path.join(folder, "kicks.raw"))
    os.remove(os.path.join(folder, "kicks.raw"))
    return w


LOCK_TOLERANCE = 0.05


def running_delay(c, w):
    """D of the reference line (tap0 to tap8) in the kick run's last cycle; the lock point from
    the parameter set must put it near T."""
    half = c["vdd"] / 2
    t = w["time"]
    r0, r8 = spice.edges(t, w["v(rt0)"], half), spice.edges(t, w["v(rt8)"], half)
    i = WARM_CYCLES + KICK_CYCLES - 1
    if len(r0) <= i or len(r8) <= i:
        raise spice.SimError("the reference line passed too few edges for its delay")
    d = float(r8[i] - r0[i])
    if abs(d * F_REF - 1) > LOCK_TOLERANCE:
        raise spice.SimError("line delay %.3f ns at the lock point, %.0f %% off T: the parameter set"
                             " does not fit this line" % (d * 1e9, 100 * (d * F_REF - 1)))
    return d


def sensitivities(c, w, plan):
    """(phase, gamma) per class from the main run: gamma = edge shift per coulomb, with the
    phase taken from the reference copy's own crossing of the class's node."""
    vdd = c["vdd"]
    t = w["time"]
    period = 1 / F_REF
    half = vdd / 2

    def rises(name):
        return crossings(t, w["v(%s)" % name], half, "rise")

    r_taps = [rises("rt%d" % k) for k in range(9)]
    k_taps = [rises("kt%d" % k) for k in range(9)]
    r_out, p_out = rises("rout"), rises("pout")

    cycles = WARM_CYCLES + KICK_CYCLES
    for m in range(9):
        if len(r_taps[m]) < cycles or len(k_taps[m]) < cycles:
            raise spice.SimError("tap%d passed %d and %d of %d edges" % (m, len(r_taps[m]), len(k_taps[m]), cycles))

    def shift(m, n):
        """Chain shift of copy k at tap M in kick cycle N, less the last warm cycle's offset."""
        if m < 0:
            return 0.0
        i = WARM_CYCLES + n
        base = k_taps[m][WARM_CYCLES - 1] - r_taps[m][WARM_CYCLES - 1]
        return float(k_taps[m][i] - r_taps[m][i] - base)

    points = {name: [] for name in CLASSES}
    for kick in plan:
        name = kick["class"]
        group, direction, q = CLASSES[name]
        n = kick["cycle"]
        kind, a, b = kick["read"]
        if kind == "tap":
            ref_node = {"rx_n1": "xrrx.n1", "rx_out": "rrxo"}.get(name)
            if ref_node is None:
                ref_node = stage_node("r", (a + b) // 2, name)
        else:
            ref_node = class_nodes("r", "r")[name]
            if name == "comb_tb":
                ref_node = "xrcomb.tb%d" % kick["tap"]
        # the phase is taken from the reference copy's crossing at the class's own instant
        ref_node, direction = timing_node(name, ref_node)
        cross = crossings(t, w["v(%s)" % ref_node], half, direction)
        if len(cross) == 0:
            raise spice.SimError("%s never crosses in the kick run" % ref_node)
        near = float(cross[np.argmin(np.abs(cross - kick["planned"]))])
        if kind == "tap":
            delta = shift(b, n) - shift(a, n)
        else:
            # the output edge that follows the node's own crossing, in both copies
            ro = r_out[r_out >= near - 2e-12]
            if len(ro) == 0 or len(p_out) == 0:
                raise spice.SimError("no output edge after %s at %.4g s" % (ref_node, near))
            po = p_out[np.argmin(np.abs(p_out - ro[0]))]
            if abs(po - ro[0]) > 0.1 * period / 4:
                raise spice.SimError("output edges of the two paths do not pair at %.4g s" % ro[0])
            delta = float(po - ro[0])
        points[name].append((kick["planned"] - near, delta / q))
    out = {}
    for name, pts in points.items():
        if len(pts) < 3:
            raise spice.SimError("class %s got %d kicks" % (name, len(pts)))
        pts.sort()
        out[name] = {"tau": [p for p, _ in pts], "gamma": [g for _, g in pts]}
    return out


# ---------------------------------------------------------------- noise at the cycle's bias points

NOISE_SWEEP = "dec 10 1e3 1e11"


def held_sources(nodes, values):
    """A voltage source on every held node; a unit transresistance reads the current the
    probed node's source takes, its short-circuit noise current."""
    return ["vh%d %s 0 dc %.6g ac 1" % (i, n, values[n]) for i, n in enumerate(nodes)]


def noise_control(analyses):
    """ANALYSES: (label, alters, source index) of one op and noise analysis each."""
    ctl = ["set filetype=binary"]
    for i, (label, alters, probe) in enumerate(analyses):
        ctl += alters
        ctl += ["op", "noise v(pr%d) vh%d %s 1" % (probe, probe, NOISE_SWEEP),
                "setplot noise%d" % (2 * i + 1), "write noise_%s.raw" % label, "setplot const"]
    return "\n".join(ctl)


def line_noise_deck(c, band, vctrl, snap):
    held = line_held("r")
    body = ["vdd vdd 0 {vdd}", "vc vctrl 0 %g" % vctrl, "vsrc src 0 0"] + blocks.band_sources(c, band)
    body += line_lines("r", "src", lambda k: 3)
    first = snap["rx_n1"]["held"]
    body += held_sources(held, first)
    probes = {}
    for name in CHAIN:
        index = held.index(class_nodes("r", "r")[name])
        probes[name] = index
    body += ["hp%d pr%d 0 vh%d 1" % (i, i, i) for i in sorted(set(probes.values()))]
    analyses = []
    for name in CHAIN:
        values = snap[name]["held"]
        alters = ["alter vh%d dc = %.6g" % (i, values[n]) for i, n in enumerate(held)]
        analyses.append((name, alters, probes[name]))
    return "\n".join(body), noise_control(analyses)


def output_noise_deck(c, snap):
    held = output_held("r", "r")
    body = ["vdd vdd 0 {vdd}"] + output_lines("r", "r")
    body += held_sources(held, snap["comb_tb"]["held"])
    probes = {name: held.index(class_nodes("r", "r")[name]) for name in OUTPUT}
    body += ["hp%d pr%d 0 vh%d 1" % (i, i, i) for i in sorted(set(probes.values()))]
    analyses = []
    for name in OUTPUT:
        values = snap[name]["held"]
        alters = ["alter vh%d dc = %.6g" % (i, values[n]) for i, n in enumerate(held)]
        analyses.append((name, alters, probes[name]))
    return "\n".join(body), noise_control(analyses)


PUMP_STATES = (("pump_up", 1, 0), ("pump_dn", 0, 1), ("pump_idle", 0, 0))


def pump_noise_deck(c, band, vctrl):
    """The pump in its tracking gear with vctrl held at the lock point: up, dn and idle."""
    vdd = c["vdd"]
    body = ["vdd vdd 0 {vdd}", "xi ibias v_fast v_mid v_slow vdd 0 ibias", blocks.IBIAS_HINT,
            "xp up dn 0 0 i0 0 b0 b1 b2 0 0 ibias v_fast v_mid v_slow vctrl vdd 0 cp",
            "vh0 vctrl 0 dc %.6g ac 1" % vctrl, "hp0 pr0 0 vh0 1",
            "vup up 0 dc 0", "vdn dn 0 dc 0", "vi0 i0 0 %g" % vdd] + blocks.band_sources(c, band)
    analyses = [(label, ["alter vup dc = %g" % (vdd * u), "alter vdn dc = %g" % (vdd * d)], 0)
                for label, u, d in PUMP_STATES]
    return "\n".join(body), noise_control(analyses)


# per-device totals in a noise file end in the model's name; component parts add a suffix
DEVICE_TOTALS = ("nsg13_lv_nmos", "nsg13_lv_pmos", "nr1")


def read_spectrum(folder, label, bias_prefix=None):
    """Short-circuit noise current density (A^2/Hz) of one analysis: the whole, and the part of
    the devices under BIAS_PREFIX (the line's bias) when given."""
    path = os.path.join(folder, "noise_%s.raw" % label)
    if not os.path.exists(path):
        raise spice.SimError("noise analysis %s wrote no spectrum" % label)
    w = blocks.read_noise(path)
    os.remove(path)
    if "frequency" not in w or "onoise_spectrum" not in w:
        raise spice.SimError("noise analysis %s: no spectrum in its file" % label)
    freq = w["frequency"]
    total = w["onoise_spectrum"] ** 2
    if np.any(~np.isfinite(total)) or not np.all(total > 0):
        raise spice.SimError("noise analysis %s: spectrum not finite and positive" % label)
    bias = np.zeros_like(total)
    devices = {}
    if bias_prefix:
        for name, values in w.items():
            if name.startswith("onoise_") and bias_prefix in name and name.rpartition(".")[2] in DEVICE_TOTALS:
                devices[name[len("onoise_"):]] = values ** 2
                bias += values ** 2
        if not devices:
            raise spice.SimError("noise analysis %s: no contribution from %s" % (label, bias_prefix))
    return {"freq": freq, "total": total, "bias": bias, "devices": devices}


def check_solver(c, folder, name):
    """.noise needs the Sparse solver: KLU gives wrong noise, so it must not be in force."""
    for path in (c["header"], c["netlist"]):
        with open(path) as f:
            if "klu" in f.read().lower():
                raise spice.SimError("%s sets KLU, which breaks .noise" % path)
    with open(os.path.join(folder, name + ".log")) as f:
        log = f.read()
    if "Using SPARSE" not in log:
        raise spice.SimError("%s: the run did not use the Sparse solver" % name)


def noise_runs(c, folder, band, vctrl, snap):
    """The three noise decks, one after another in one thread."""
    spectra = {}
    for name, (body, ctl) in (("noise_line", line_noise_deck(c, band, vctrl, snap)),
                              ("noise_output", output_noise_deck(c, snap)),
                              ("noise_pump", pump_noise_deck(c, band, vctrl))):
        spice.run(blocks.deck(c, "noise bench, %s at the cycle's bias points, %s" % (name[6:], c["name"]),
                              body, ctl,
                              line=(name == "noise_line")).replace(".option method=trap",
                                                                    ".option method=trap sparse"),
                  folder, name)
        check_solver(c, folder, name)
    for name in CHAIN:
        spectra[name] = read_spectrum(folder, name, "xrl.xbias." if name.startswith("stage") else None)
    for name in OUTPUT:
        spectra[name] = read_spectrum(folder, name)
    for label, _, _ in PUMP_STATES:
        spectra[label] = read_spectrum(folder, label)
    return spectra


# ---------------------------------------------------------------- combination

DENSE = np.logspace(3, 11, 2400)
SHARED = ("comb_o", "comb_ob", "comb_out", "mux_mb", "mux_out", "obuf_a", "obuf_out")


def node_psd(isf, spectrum, part="own"):
    """S_y(f) = S_i(f) |G(f)|^2 of one class on the dense grid, from its kicks and its noise;
    PART picks the devices: own (all but the line's bias), bias, or total."""
    s_i = spectrum["total"] - spectrum["bias"] if part == "own" else spectrum[part]
    s_i = loglog(spectrum["freq"], np.maximum(s_i, 0), DENSE)
    return edge_psd(DENSE, s_i, isf_transform(isf["tau"], isf["gamma"], DENSE))


def bias_psd(isf, spectra):
    """Edge timing of one stage from the bias devices: per device, its parts on m1, m2 and the
    tap add in phase (all move the edge the same way when they act through vcn and vcp
    together), and the devices add as independent sources."""
    devices = set(spectra[STAGE[0]]["devices"])
    if any(set(spectra[name]["devices"]) != devices for name in STAGE):
        raise spice.SimError("the bias devices differ between the stage's noise analyses")
    gains = {name: np.abs(isf_transform(isf[name]["tau"], isf[name]["gamma"], DENSE)) for name in STAGE}
    total = np.zeros_like(DENSE)
    for device in devices:
        part = np.zeros_like(DENSE)
        for name in STAGE:
            spectrum = spectra[name]
            part += gains[name] * np.sqrt(loglog(spectrum["freq"], spectrum["devices"][device], DENSE))
        total += part ** 2
    return total


def estimate(isf, spectra, loop, f_ref=F_REF, at=None):
    """Timing spectrum S_z(f) of the 600 MHz rising edges by group, on AT (default 10 kHz to
    f_ref/2), and rj by group. LOOP holds k (the linearised gain a cycle), kdl (s/V), c_loop (F)
    and w0 (s)."""
    at = np.logspace(math.log10(F_LOW), math.log10(f_ref / 2), 400) if at is None else np.asarray(at)
    z = np.exp(2j * np.pi * at / f_ref)
    out = {g: np.zeros_like(at) for g in GROUPS}

    # receiver and replica ahead of tap0, then the eight stages
    rx = fold(DENSE, node_psd(isf["rx_n1"], spectra["rx_n1"]) + node_psd(isf["rx_out"], spectra["rx_out"]),
              f_ref, at)
    stage = fold(DENSE, sum(node_psd(isf[name], spectra[name]) for name in STAGE), f_ref, at)
    out["rx"] += edge_combination(chain_edges(-1, loop["k"], z), at, f_ref) * rx
    for position in range(9):
        out["line"] += edge_combination(chain_edges(position, loop["k"], z), at, f_ref) * stage

    # bias lines: common to every stage; each device's parts on m1, m2 and the tap taken in phase
    bias = bias_psd(isf, spectra)
    parts = {"bias": edge_combination(bias_edges(loop["k"], z), at, f_ref) * fold(DENSE, bias, f_ref, at)}

    # pump: its up or dn source reaches vctrl for W0 of every cycle, the idle pump for the rest
    on = loop["w0"] * f_ref
    s_pump = {label: loglog(spectra[label]["freq"], spectra[label]["total"], DENSE) for label, _, _ in PUMP_STATES}
    s_ip = on * (s_pump["pump_up"] + s_pump["pump_dn"]) / 2 + (1 - on) * s_pump["pump_idle"]
    period = 1 / f_ref
    charge = fold(DENSE, s_ip * (period * np.sinc(DENSE * period)) ** 2, f_ref, at)
    parts["pump"] = edge_combination(pump_edges(loop["k"], loop["kdl"], loop["c_loop"], z), at, f_ref) * charge
    out["vctrl"] = parts["bias"] + parts["pump"]

    # combiner tap inputs act on one edge each; the nodes after them on all four
    out["comb"] += fold(DENSE, node_psd(isf["comb_tb"], spectra["comb_tb"], "total"), f_ref, at) / 4
    for name in SHARED:
        group = CLASSES[name][0]
        out[group] += fold(DENSE, node_psd(isf[name], spectra[name], "total"), 4 * f_ref, at)

    rj = {g: math.sqrt(integrate(at, out[g], F_LOW, f_ref / 2)) for g in GROUPS}
    rj["total"] = math.sqrt(sum(v ** 2 for k, v in rj.items()))
    for name, spectrum in parts.items():
        rj["vctrl_" + name] = math.sqrt(integrate(at, spectrum, F_LOW, f_ref / 2))
    return at, out, rj
