"""Block runs for the loop model"""
import math
import os
import resource
import sys
import threading
import types

import numpy as np
from scipy.optimize import curve_fit

import spice

# Put the project's root first on the path: benches/model.py would otherwise shadow the model
# package for a script started from benches/.
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
if ROOT in sys.path:
    sys.path.remove(ROOT)
sys.path.insert(0, ROOT)
from model.bandwidth import REFERENCES_HZ  # noqa: E402
from model.line import Line  # noqa: E402
from model.params import PARTS  # noqa: E402

BANDS = 8
SOURCE_OHMS = 1000
SOURCE_EDGE = 1e-9
# dense where the sign turns (near d T and (2 - d) T) and at lock, sparse where W = d T + |e|
PD_X = (0.40, 0.45, 0.50, 0.55, 0.60, 0.75, 0.90, 0.98,
        1.02, 1.10, 1.25, 1.40, 1.45, 1.50, 1.55, 1.60)
PD_DUTIES = (0.4, 0.5, 0.6)
IBIAS_HINT = (".nodeset v(xi.na)={vdd-0.54} v(xi.nb)=0.09 v(xi.pg)={vdd-0.32} v(xi.ng)=0.47"
              " v(ibias)=0.4")


def bits(band):
    return [(band >> k) & 1 for k in range(3)]


def band_sources(c, band):
    return ["vb%d b%d 0 %g" % (k, k, c["vdd"] * b) for k, b in enumerate(bits(band))]


def deck(c, title, body, control, line=False):
    lines = ["* %s" % title,
             ".include %s" % c["header"],
             ".include %s" % c["netlist"]]
    options = ".option method=trap"
    if line:
        lines.append(".include %s/analog/dline.sp" % c["root"])
        # start each operating point with gmin stepping, as the bands bench does: the plain
        # Newton start failed at ff_cold with the halved always-on bias branch
        options = ".option method=trap noopiter"
    return "\n".join(lines + [options, body, ".control", "set num_threads=1",
                              control, ".endc", ".end", ""])


def tap_loads(prefix="x"):
    """Three standard tap inputs on every tap, as the core places them."""
    return "\n".join("%sl%d%s tap%d vdd 0 tload" % (prefix, k, s, k) for k in range(9) for s in "abc")


def side_by_side(**calls):
    """Run the named calls in threads and return {name: result}; the first failure is raised
    once all have ended. spice.run bounds the ngspice runs they start by MEGDEL_SIM_JOBS."""
    results, errors = {}, {}

    def work(name, call):
        try:
            results[name] = call()
        except Exception as e:  # noqa: BLE001  (raised again below)
            errors[name] = e

    threads = [threading.Thread(target=work, args=item, name=item[0]) for item in calls.items()]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    for name in calls:
        if name in errors:
            raise errors[name]
    return results


def echo_values(text, prefix):
    """`PREFIX name = value` lines that a deck echoed, as {name: float}."""
    out = {}
    for line in text.splitlines():
        if not line.startswith(prefix + " "):
            continue
        name, _, value = line[len(prefix) + 1:].partition("=")
        try:
            number = float(value)
        except ValueError as e:
            raise spice.SimError("unreadable value in %r" % line) from e
        if not math.isfinite(number):
            raise spice.SimError("value is not finite in %r" % line)
        out[name.strip()] = number
    return out


# ---------------------------------------------------------------- measurements

def first_delay(t, a, b, level):
    """Time from A's first rising crossing of LEVEL to B's first rising crossing after it."""
    ra = spice.edges(t, a, level)
    if len(ra) == 0:
        raise spice.SimError("no rising edge at the line's input tap")
    rb = spice.edges(t, b, level)
    rb = rb[rb > ra[0]]
    if len(rb) == 0:
        raise spice.SimError("no rising edge at the line's output tap")
    return float(rb[0] - ra[0])


def slew_at(t, x, level, rising=True):
    """dV/dt (V/s, positive) at the first crossing of LEVEL in the given direction."""
    above = x > level
    idx = np.where(~above[:-1] & above[1:])[0] if rising else np.where(above[:-1] & ~above[1:])[0]
    if len(idx) == 0:
        raise spice.SimError("no %s crossing for a slew" % ("rising" if rising else "falling"))
    i = idx[0]
    lo, hi = max(i - 2, 0), min(i + 3, len(t) - 1)
    return abs(float((x[hi] - x[lo]) / (t[hi] - t[lo])))


def crossing(t, x, level, rising=True):
    """Time of the first crossing of LEVEL in the given direction."""
    times = spice.edges(t, x, level, rising=rising)
    if len(times) == 0:
        raise spice.SimError("no %s crossing" % ("rising" if rising else "falling"))
    return float(times[0])


def slope_at(t, x, when, span=10e-12):
    """|dV/dt| (V/s) of X at the instant WHEN, from the waveform SPAN either side of it."""
    if not t[0] <= when - span and when + span <= t[-1]:
        raise spice.SimError("no waveform around %.4g s for a slope" % when)
    a, b = np.interp([when - span, when + span], t, x)
    return abs(float(b - a)) / (2 * span)


def paired_delays(t, a, b, level):
    """t(b, k) - t(a, k) for rising edges paired by count (the line drops and adds none)."""
    ra = spice.edges(t, a, level)
    rb = spice.edges(t, b, level)
    n = min(len(ra), len(rb))
    if n == 0:
        raise spice.SimError("no edges to pair")
    return ra[:n], rb[:n] - ra[:n]


def lag_fit(t_edges, values, t_step):
    """Two time constants (s, the longer first) and the total change of a settling of VALUES
    after T_STEP through two real poles, against the last value before the step."""
    t_edges = np.asarray(t_edges, dtype=float)
    values = np.asarray(values, dtype=float)
    before = values[t_edges < t_step]
    after_t = t_edges[t_edges >= t_step] - t_step
    after = values[t_edges >= t_step]
    if len(before) < 1 or len(after) < 6:
        raise spice.SimError("too few edges around the step to fit a lag")
    base = before[-1]
    if abs(after[-1] - base) < 1e-15:
        raise spice.SimError("the step did not move the delay")

    # fit in units of the run's span and the change, so every unknown is near 1
    t_unit = after_t[-1]
    v_unit = after[-1] - base

    def model(x, tau, ratio, change):
        short = ratio * tau
        return change * (1 - (tau * np.exp(-x / tau) - short * np.exp(-x / short)) / (tau - short))

    try:
        (tau, ratio, change), _ = curve_fit(model, after_t / t_unit, (after - base) / v_unit,
                                            p0=(0.25, 0.2, 1.0), bounds=([1e-3, 1e-3, -10], [10, 0.9, 10]))
    except (RuntimeError, ValueError) as e:
        raise spice.SimError("lag fit failed: %s" % e) from e
    return float(tau * t_unit), float(ratio * tau * t_unit), float(change * v_unit)


def pump_charge(dv_up, dv_dn, c_loop):
    """Tracking current times width and the signed charge per cycle from up-only and dn-only
    trains: dv_up = (-I W + q)/C, dv_dn = (I W + q)/C."""
    if not dv_up < 0 < dv_dn:
        raise spice.SimError("up train raised or dn train lowered vctrl (up %.3g V, dn %.3g V)"
                             % (dv_up, dv_dn))
    return c_loop * (dv_dn - dv_up) / 2, c_loop * (dv_up + dv_dn) / 2


def high_time(t, x, level, start, end):
    """Time X spends above LEVEL between START and END (s), crossings interpolated."""
    grid = np.concatenate(([start], t[(t > start) & (t < end)], [end]))
    y = np.interp(grid, t, x) - level
    total = 0.0
    for a, b, ya, yb in zip(grid[:-1], grid[1:], y[:-1], y[1:]):
        if ya >= 0 and yb >= 0:
            total += b - a
        elif ya >= 0 or yb >= 0:
            cross = a + (b - a) * ya / (ya - yb)
            total += (cross - a) if ya >= 0 else (b - cross)
    return total


def net_decisions(t, up, dn, windows, level):
    """Per window: sign of the net pump time (+1 up, -1 dn, 0 none), its width (s), and
    whether both outputs were high in it."""
    out = []
    for start, end in windows:
        if end <= start or start < t[0] or end > t[-1]:
            raise spice.SimError("detector window %.4g-%.4g s lies outside the run" % (start, end))
        wu = high_time(t, up, level, start, end)
        wd = high_time(t, dn, level, start, end)
        net = wu - wd
        sign = 1 if net > 0 else -1 if net < 0 else 0
        out.append((sign, abs(net), bool(wu > 0 and wd > 0)))
    return out


# ---------------------------------------------------------------- bias levels

def measure_levels(c, folder):
    """v_slow, v_mid, v_fast of ibias at the corner's operating point, and C of lf from an AC run
    beside it (a run on the pump would need the pump's own operating point again)."""
    body = "\n".join(["vdd vdd 0 {vdd}", "xi ibias v_fast v_mid v_slow vdd 0 ibias", IBIAS_HINT,
                      "vca ca 0 dc 0 ac 1", "xlf ca 0 lf"])
    ctl = "\n".join(["op", "echo \"lvl v_slow = $&v(v_slow)\"", "echo \"lvl v_mid = $&v(v_mid)\"",
                     "echo \"lvl v_fast = $&v(v_fast)\"", "ac lin 1 1meg 1meg",
                     "let x = imag(i(vca))/(2*pi*1e6)", "echo \"lvl c_loop = $&x\""])
    out = spice.run(deck(c, "bias levels and loop capacitor, %s" % c["name"], body, ctl), folder, "levels")
    got = echo_values(out, "lvl")
    for k in ("v_slow", "v_mid", "v_fast", "c_loop"):
        if k not in got:
            raise spice.SimError("levels: %s not printed" % k)
    if not 0 < got["v_slow"] < got["v_mid"] < got["v_fast"] < c["vdd"]:
        raise spice.SimError("levels out of order: %r" % got)
    # i(vca) flows into the source's + pin, so a capacitor to ground reads negative
    got["c_loop"] = abs(got["c_loop"])
    return got


# ---------------------------------------------------------------- delay line

def line_points(levels):
    """vctrl points: the three levels and halfway between v_slow and v_mid, where the curve bends
    most. A point three quarters of the way to v_mid, where the lock points fall, changed the
    curve there by at most 2.6 ps and its slope by no more than it stood off a finer sweep, so it
    is left out (doc/model.md, "Block runs")."""
    slow, mid, fast = levels["v_slow"], levels["v_mid"], levels["v_fast"]
    return [slow, (slow + mid) / 2, mid, fast]


def line_body(c, vctrl, band):
    return "\n".join([
        "vdd vdd 0 {vdd}",
        "vsrc src 0 pulse(0 {vdd} 0.2n %g %g 40n 80n)" % (SOURCE_EDGE, SOURCE_EDGE),
        "rsrc src ref_in %d" % SOURCE_OHMS,
        "xrx ref_in rxo vdd 0 rx",
        "xl rxo tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl b0 b1 b2 vdd 0 dline",
        tap_loads(),
        "vc vctrl 0 %g" % vctrl,
    ] + band_sources(c, band))


LINE_DECKS = 2
# Hold the step of every run that times line edges to 33 ps: the sharp tap edges wander by a
# few picoseconds on a free step of 50 ps or more.
LINE_TMAX = 33e-12

# the stage's nodes in signal order, each node's direction on a rising stage input, and the
# node that sits at VDD/2 where it sits at its next inverter's switching level (out: out itself,
# as the taps are read)
STAGE_NODES = ("m1", "a1", "a2", "m2", "a3", "out")
STAGE_RISING = (False, True, False, True, False, True)
STAGE_NEXT = (("a1", True), ("a2", False), ("m2", True), ("a3", False), ("out", True), ("out", True))
# the ramps, each with the sharpener it drives
RAMPS = {"m1": "a1", "m2": "a3"}


def find_level(source, low, high, probe, level):
    """Control lines that set SOURCE where PROBE sits at LEVEL: a 10 mV sweep, then a 0.5 mV
    sweep around its crossing."""
    return ["dc %s %g %g 0.01" % (source, low, high),
            "meas dc sw when %s=%g" % (probe, level),
            "let lo = sw - 0.015", "let hi = sw + 0.015",
            "set lo = \"$&lo\"", "set hi = \"$&hi\"",
            "dc %s $lo $hi 0.0005" % source,
            "meas dc sw when %s=%g" % (probe, level), "set sw = \"$&sw\"",
            "alter %s dc = $sw" % source, "op"]


def switching_levels(c, folder):
    """Each ramp's level where the sharpener it drives sits at VDD/2, from a DC run of one
    stage with the ramps forced. A plain inverter's, so neither vctrl nor the band moves it."""
    half = c["vdd"] / 2
    body = ["vdd vdd 0 {vdd}", "vc vctrl 0 0.6", "xbias vctrl vcn vcp vdd 0 dlbias",
            "vb0 b0 0 0", "vb1 b1 0 0", "vb2 b2 0 0", "vi in 0 0",
            "xs in out vcn vcp b0 b1 b2 vdd 0 dstage", "xla out vdd 0 tload"]
    body += ["vf%s xs.%s 0 %g" % (ramp, ramp, half) for ramp in RAMPS]
    ctl = []
    for ramp, sharp in RAMPS.items():
        ctl += find_level("vf" + ramp, 0, c["vdd"], "v(xs.%s)" % sharp, half)
        ctl += ["let x = v(xs.%s)" % sharp, "echo \"swl %s_sharp = $&x\"" % ramp,
                "let x = v(xs.%s)" % ramp, "echo \"swl %s = $&x\"" % ramp]
    got = echo_values(spice.run(deck(c, "switching levels of the ramps, %s" % c["name"], "\n".join(body),
                                     "\n".join(ctl)), folder, "switch"), "swl")
    for ramp in RAMPS:
        if ramp not in got or abs(got.get(ramp + "_sharp", 0) - half) > 0.05 * c["vdd"]:
            raise spice.SimError("switching level of %s not found (%r)" % (ramp, got))
    return {ramp: got[ramp] for ramp in RAMPS}


def line_probe(node):
    """The vector of NODE of stage 5 in the line run (its out is tap5)."""
    return "v(tap5)" if node == "out" else "v(xl.xs5.%s)" % node


def line_deck(c, folder, points, bands, name):
    """One deck of single-edge runs, every point of BANDS; returns (band, point, raw file)."""
    half = c["vdd"] / 2
    runs = []
    ctl = ["set filetype=binary"]
    for band in bands:
        for k, v in enumerate(points):
            raw = "%s_b%d_%d.raw" % (name, band, k)
            ctl += ["alter vc dc = %g" % v]
            ctl += ["alter vb%d dc = %g" % (j, c["vdd"] * b) for j, b in enumerate(bits(band))]
            ctl += ["delete all", "stop when v(tap8) > %g" % (half + 0.1),
                    "tran 20p 40n 0 %gp" % (LINE_TMAX * 1e12),
                    "write %s v(tap0) v(tap4) v(tap8) %s" % (raw, " ".join(
                        line_probe(n) for n in STAGE_NODES)),
                    "destroy all"]
            runs.append((band, k, raw))
    spice.run(deck(c, "delay line D(v), %s" % c["name"], line_body(c, points[0], bands[0]),
                   "\n".join(ctl), line=True), folder, name)
    return runs


def measure_line(c, folder, levels, bands=range(BANDS)):
    """D(v) of BANDS from one rising edge at each vctrl point, and the slews at tap4; a band left
    out has a row of None. The bands are shared out over LINE_DECKS decks run side by side."""
    points = line_points(levels)
    half = c["vdd"] / 2
    switch = switching_levels(c, folder)
    bands = list(bands)
    share = [bands[k::LINE_DECKS] for k in range(LINE_DECKS) if bands[k::LINE_DECKS]]
    decks = side_by_side(**{"line%d" % k: (lambda k=k, b=b: line_deck(c, folder, points, b, "line%d" % k))
                            for k, b in enumerate(share)})
    runs = [r for k in range(len(share)) for r in decks["line%d" % k]]
    out = {"vctrl": points, "switch": switch, "delay": np.full((BANDS, len(points)), np.nan),
           "slew_tap": np.full((BANDS, len(points)), np.nan)}
    for node in STAGE_NODES[:-1]:
        out["slew_" + node] = np.full((BANDS, len(points)), np.nan)
    for band, k, name in runs:
        w = spice.read_raw(os.path.join(folder, name))
        t = w["time"]
        out["delay"][band, k] = first_delay(t, w["v(tap0)"], w["v(tap8)"], half)
        out["slew_tap"][band, k] = slew_at(t, w["v(tap4)"], half, rising=True)
        # each inner node of stage 5 where it crosses its sharpener's switching level (a ramp)
        # or VDD/2 (a sharp node)
        for node, rising in zip(STAGE_NODES[:-1], STAGE_RISING[:-1]):
            x = w[line_probe(node)]
            when = crossing(t, x, switch.get(node, half), rising)
            out["slew_" + node][band, k] = slope_at(t, x, when)
        os.remove(os.path.join(folder, name))
    return out


# ---------------------------------------------------------------- detector

def pd_schedule(period):
    """Source edges for the detector sweep: one cycle a point, walking out from lock to each
    end after two settling cycles. Returns (ref rises, dly rises, points), where a point is
    (D/T, index of its dly edge, segment: +1 above lock, -1 below)."""
    above = [x for x in PD_X if x > 1]
    below = [x for x in PD_X if x < 1][::-1]
    plan = []
    for sign, side in ((1, above), (-1, below)):
        # a cycle with no dly edge keeps the walk back to lock from overlapping pulses
        plan += [(None, 0), (side[0], 0), (side[0], 0)]
        plan += [(x, sign) for x in side]
    t0 = 4e-9
    # one more ref edge closes the last window
    ref = [t0 + k * period for k in range(len(plan) + 1)]
    dly, points = [], []
    for k, (x, seg) in enumerate(plan):
        if x is None:
            continue
        if seg:
            points.append((x, len(dly), seg))
        dly.append(t0 + k * period + x * period)
    return ref, dly, points


def pd_windows(ref_pins, dly_pins, points, period):
    """One window a judged cycle, tiling each segment: from 0.1 T before the winner's edge
    (dly below lock, the ref edge before dly above it) to the next cycle's window."""
    starts = []
    for x, k, seg in points:
        if seg < 0:
            starts.append(dly_pins[k] - 0.1 * period)
        else:
            before = ref_pins[ref_pins < dly_pins[k] - 0.01 * period]
            if len(before) == 0:
                raise spice.SimError("detector: no ref edge before dly edge %d" % k)
            starts.append(before[-1] - 0.1 * period)
    windows = []
    for i, (x, k, seg) in enumerate(points):
        if i + 1 < len(points) and points[i + 1][2] == seg:
            end = starts[i + 1]
        else:
            end = starts[i] + period
        windows.append((starts[i], end))
    return windows


def pwl_train(rises, high, edge, vdd, end):
    pts = [(0.0, 0.0)]
    for r in rises:
        pts += [(r, 0.0), (r + edge, vdd), (r + high, vdd), (r + high + edge, 0.0)]
    pts.append((end, 0.0))
    return " ".join("%.6gn %.4g" % (t * 1e9, v) for t, v in pts)


def pd_body(c, band, vctrl, period, duty, ref, dly, end):
    vdd = c["vdd"]
    high = duty * period
    return "\n".join([
        # Hold reltol at 1e-4, as the detector's own bench does. At the default the steps of
        # about 70 ps skipped the 40 ps race between the latch's arming and its set at ff_cold.
        ".option reltol=1e-4",
        "vdd vdd 0 {vdd}",
        "vpd vdp 0 {vdd}",
        "vc vctrl 0 %g" % vctrl,
        "xbias vctrl vcn vcp vdd 0 dlbias",
        "vsr sr0 0 pwl(%s)" % pwl_train(ref, high, SOURCE_EDGE, vdd, end),
        "vsd sd0 0 pwl(%s)" % pwl_train(dly, high, SOURCE_EDGE, vdd, end),
        "rsr sr0 sr %d" % SOURCE_OHMS,
        "rsd sd0 sd %d" % SOURCE_OHMS,
        "xrr sr srx vdd 0 rx",
        "xrd sd sdx vdd 0 rx",
        "xdr srx ref vcn vcp b0 b1 b2 vdd 0 dstage",
        "xdd sdx dly vcn vcp b0 b1 b2 vdd 0 dstage",
        "xnr ref t1 vcn vcp b0 b1 b2 vdd 0 dstage",
        "xnd dly t9 vcn vcp b0 b1 b2 vdd 0 dstage",
        "xlr1 ref vdd 0 tload", "xlr2 ref vdd 0 tload",
        "xld1 dly vdd 0 tload", "xld2 dly vdd 0 tload",
        "xwr ref 0 cparasitic c=12f", "xwd dly 0 cparasitic c=12f",
        "xpd ref dly up dn vdp 0 pd",
        "xwu up 0 cparasitic c=7f", "xwn dn 0 cparasitic c=7f",
    ] + band_sources(c, band))


def measure_detector(c, folder, band, vctrl, f_ref=150e6, duties=PD_DUTIES):
    """Net sign and width over D/T at each duty, the line's edges from BAND at VCTRL; one run a
    duty, side by side."""
    runs = side_by_side(**{"d%d" % round(d * 100): (lambda d=d: detector_run(c, folder, band, vctrl, f_ref, d))
                           for d in duties})
    return {d: runs["d%d" % round(d * 100)] for d in duties}


def detector_run(c, folder, band, vctrl, f_ref, duty):
    """One duty's table: x, sign, width (of T) and whether both outputs were high."""
    period = 1.0 / f_ref
    half = c["vdd"] / 2
    ref, dly, points = pd_schedule(period)
    end = ref[-1] + 0.8 * period
    name = "pd_d%d" % round(duty * 100)
    # largest step T/160, as on the detector's own bench, and at most LINE_TMAX for the stages'
    # edges into it
    ctl = "\n".join(["tran 10p %.6gn 0 %.4gp" % (end * 1e9, min(period / 160, LINE_TMAX) * 1e12),
                     "set filetype=binary",
                     "write %s.raw v(ref) v(dly) v(up) v(dn)" % name])
    spice.run(deck(c, "detector response, duty %.1f, %s" % (duty, c["name"]),
                   pd_body(c, band, vctrl, period, duty, ref, dly, end), ctl), folder, name)
    w = spice.read_raw(os.path.join(folder, name + ".raw"))
    os.remove(os.path.join(folder, name + ".raw"))
    t = w["time"]
    ref_pins = spice.edges(t, w["v(ref)"], half)
    dly_pins = spice.edges(t, w["v(dly)"], half)
    if len(ref_pins) != len(ref) or len(dly_pins) != len(dly):
        raise spice.SimError("detector: %d/%d ref and %d/%d dly edges at the pins"
                             % (len(ref_pins), len(ref), len(dly_pins), len(dly)))
    windows = pd_windows(ref_pins, dly_pins, points, period)
    got = net_decisions(t, w["v(up)"], w["v(dn)"], windows, half)
    rows = sorted(zip([x for x, _, _ in points], got))
    return {"x": [x for x, _ in rows], "sign": [g[0] for _, g in rows],
            "width": [g[1] / period for _, g in rows], "both": [g[2] for _, g in rows]}


# ---------------------------------------------------------------- pump and loop capacitor

PUMP_PINS = "up dn g0 g1 i0 i1 b0 b1 b2 p0 p1 ibias v_fast v_mid v_slow vctrl vdd 0 cp"
CONTROLS = ("up", "dn", "g0", "g1", "i0", "i1", "b0", "b1", "b2", "p0", "p1")


GRAY = (0, 1, 3, 2, 6, 7, 5, 4)


def pump_cases():
    """(label, controls set high) for every DC current the model takes: every up case, the idle
    pump, then the dn cases in reverse. The steering switches then turn over once, and the band
    bits walk in Gray code, because most cases whose controls changed more failed to converge
    from the previous one and fell back to gmin stepping."""
    settings = []
    for code, (g1, g0) in ((3, (1, 1)), (2, (1, 0)), (1, (0, 1))):
        settings.append(("gear%d" % code, ["i0"] + [n for n, b in (("g1", g1), ("g0", g0)) if b]))
    for band in GRAY:
        settings.append(("track%d" % band, ["i0"] + ["b%d" % k for k, x in enumerate(bits(band)) if x]))
    for icp in (0, 2, 3):
        settings.append(("icp%d" % icp, ["b0", "b1"] + [n for n, x in (("i0", icp & 1), ("i1", icp >> 1)) if x]))
    return ([(label + "_up", ["up"] + high) for label, high in settings] + [("idle", ["i0"])]
            + [(label + "_dn", ["dn"] + high) for label, high in settings[::-1]])


def measure_pump_dc(c, folder, v_hold, cases=None):
    """Currents into vctrl (A, positive raises vctrl) with vctrl held at V_HOLD.

    One DC sweep walks through the cases, each control ramping between cases over six small
    sweep steps: an operating point per case, or a step of a whole control swing, costs
    hundreds of Newton iterations in gmin stepping, a small step a few."""
    vdd = c["vdd"]
    cases = cases or pump_cases()
    steps = 8
    lines = []
    for n in CONTROLS:
        table = []
        for k, (_, high) in enumerate(cases):
            level = vdd if n in high else 0
            table += ["%d,%g" % (k * steps - 1, level), "%d,%g" % (k * steps + 1, level)]
        lines.append("b%s %s 0 v = pwl(v(case), %s)" % (n, n, ", ".join(table)))
    body = "\n".join(["vdd vdd 0 {vdd}", "xi ibias v_fast v_mid v_slow vdd 0 ibias", IBIAS_HINT,
                      "xp %s" % PUMP_PINS, "vh vctrl 0 %g" % v_hold, "vcase case 0 0"] + lines)
    # whole-volt sweep steps: a fractional step makes ngspice warn about the point count
    ctl = ["dc vcase 0 %d 1" % ((len(cases) - 1) * steps)]
    for k, (label, _) in enumerate(cases):
        ctl += ["let x = i(vh)[%d]" % (k * steps), "echo \"cp %s = $&x\"" % label]
    out = spice.run(deck(c, "pump currents, %s" % c["name"], body, "\n".join(ctl)), folder, "pump_dc")
    got = echo_values(out, "cp")
    missing = [label for label, _ in cases if label not in got]
    if missing:
        raise spice.SimError("pump: %s not printed" % ", ".join(missing))
    return got


def pump_currents(dc):
    """Gear and tracking currents (mean of up and dn magnitudes), icp scale, idle current; what
    the sweep left out is left out here too (a band's tracking current as None)."""
    def mean(label):
        up, dn = -dc[label + "_up"], dc[label + "_dn"]
        if up <= 0 or dn <= 0:
            raise spice.SimError("pump %s: up %.3g A, dn %.3g A (wrong sign)" % (label, up, dn))
        return (up + dn) / 2
    out = {"track_a": [mean("track%d" % b) if "track%d_up" % b in dc else None for b in range(BANDS)],
           "leak_a": dc["idle"]}
    if "gear3_up" in dc:
        out["gear_a"] = {str(code): mean("gear%d" % code) for code in (3, 2, 1)}
    if "icp0_up" in dc:
        base = out["track_a"][3]
        out["icp_scale"] = [mean("icp0") / base, 1.0, mean("icp2") / base, mean("icp3") / base]
    return out


PRESET_FAST_NS = 80
# the v_mid preset creeps for about 100 ns after its slew, and the band search reads the line
# only after that
PRESET_MID_NS = 120
TRAIN = 8
TRAIN_LEAD = 2


def measure_pump_train(c, folder, band, v_hold, f_ref=150e6):
    """Preset slew and levels from vctrl = 0 V on one pump, and tracking up-only and dn-only
    trains on a second pump whose loop capacitor starts at V_HOLD.

    The trains get their own pump and bias because vctrl drifts by up to 0.4 mV a cycle for about
    six cycles after a preset is released, which a train that follows the preset would read as
    pump charge."""
    vdd = c["vdd"]
    period = 1.0 / f_ref
    t_mid = PRESET_FAST_NS * 1e-9
    t_rel = t_mid + PRESET_MID_NS * 1e-9
    t_up = TRAIN_LEAD * period
    t_dn = t_up + TRAIN * period
    t_end = max(t_dn + (TRAIN + 0.5) * period, t_rel + 2e-9)
    edge = 50e-12
    b = bits(band)

    def level(on):
        return vdd if on else 0

    def pulses(t_first):
        pts = ["0 0"]
        for k in range(TRAIN):
            s = t_first + k * period
            pts += ["%.6gn 0" % (s * 1e9), "%.6gn %g" % ((s + edge) * 1e9, vdd),
                    "%.6gn %g" % ((s + period / 2) * 1e9, vdd), "%.6gn 0" % ((s + period / 2 + edge) * 1e9)]
        return " ".join(pts)

    body = "\n".join([
        "vdd vdd 0 {vdd}",

        # presets from 0 V
        "xi ibias v_fast v_mid v_slow vdd 0 ibias", IBIAS_HINT,
        "xp 0 0 g0 g1 i0 i1 b0 b1 b2 p0 p1 ibias v_fast v_mid v_slow vctrl vdd 0 cp",
        "xlf vctrl 0 lf", "xwv vctrl 0 cparasitic c=15f",
        "vp0 p0 0 pwl(0 %g %.6gn %g %.6gn 0)" % (vdd, t_mid * 1e9, vdd, (t_mid + edge) * 1e9),
        "vp1 p1 0 pwl(0 0 %.6gn 0 %.6gn %g %.6gn %g %.6gn 0)" % (
            t_mid * 1e9, (t_mid + edge) * 1e9, vdd, t_rel * 1e9, vdd, (t_rel + edge) * 1e9),

        # trains from the hold point
        "xj jbias j_fast j_mid j_slow vdd 0 ibias", IBIAS_HINT.replace("xi.", "xj.").replace("v(ibias)", "v(jbias)"),
        "xq up dn g0 g1 i0 i1 b0 b1 b2 0 0 jbias j_fast j_mid j_slow vtrain vdd 0 cp",
        "xlt vtrain 0 lf", "xwt vtrain 0 cparasitic c=15f",
        "xwu up 0 cparasitic c=7f", "xwd dn 0 cparasitic c=7f",
        "vup up 0 pwl(%s)" % pulses(t_up),
        "vdn dn 0 pwl(%s)" % pulses(t_dn),

        "vg0 g0 0 0", "vg1 g1 0 0", "vi0 i0 0 %g" % vdd, "vi1 i1 0 0",
    ] + ["vb%d b%d 0 %g" % (k, k, level(x)) for k, x in enumerate(b)]
      + [".ic v(vctrl)=0 v(vtrain)=%g" % v_hold])
    ctl = "\n".join(["tran 20p %.6gn 0 200p" % (t_end * 1e9), "set filetype=binary",
                     "write pump_train.raw v(vctrl) v(v_fast) v(v_mid) v(vtrain)"])
    spice.run(deck(c, "pump presets and trains, %s" % c["name"], body, ctl), folder, "pump_train")
    w = spice.read_raw(os.path.join(folder, "pump_train.raw"))
    os.remove(os.path.join(folder, "pump_train.raw"))
    t, v = w["time"], w["v(vctrl)"]
    out = preset_figures(t, v, t_mid, t_rel)
    out["fast_offset_v"] = out["fast_v"] - float(np.interp(t_mid - 1e-9, t, w["v(v_fast)"]))
    out["mid_offset_v"] = out["mid_v"] - float(np.interp(t_rel - 1e-9, t, w["v(v_mid)"]))
    out["dv_up"] = train_step(t, w["v(vtrain)"], t_up, period)
    out["dv_dn"] = train_step(t, w["v(vtrain)"], t_dn, period)
    out["width_s"] = period / 2
    return out


def preset_figures(t, v, t_mid, t_rel):
    """Slew from 0.2 to 0.6 V after power-up, and where each preset has settled."""
    rise = spice.edges(t, v, 0.2)
    top = spice.edges(t, v, 0.6)
    if len(rise) == 0 or len(top) == 0 or top[0] <= rise[0]:
        raise spice.SimError("the v_fast preset never lifted vctrl from 0.2 V to 0.6 V")
    return {"slew_v_per_s": 0.4 / (top[0] - rise[0]),
            "fast_v": float(np.interp(t_mid - 1e-9, t, v)),
            "mid_v": float(np.interp(t_rel - 1e-9, t, v))}


POWERUP_RAMP = 100e-9
POWERUP_RUN = 600e-9


def measure_powerup(c, folder):
    """vctrl (time, volts) after a supply ramp with the v_fast preset asserted through it, as
    the logic holds it in reset: the bias, pump and loop capacitor from 0 V with no initial
    condition. powerup_delay reads the bias's start from it."""
    ramp = "pwl(0 0 %gn {vdd})" % (POWERUP_RAMP * 1e9)
    body = "\n".join([
        "vdd vdd 0 %s" % ramp,
        "xi ibias v_fast v_mid v_slow vdd 0 ibias",
        "xp 0 0 0 0 vdd 0 0 0 0 vdd 0 ibias v_fast v_mid v_slow vctrl vdd 0 cp",
        "xlf vctrl 0 lf", "xwv vctrl 0 cparasitic c=15f"])
    ctl = "\n".join(["stop when v(vctrl) > 0.25", "tran 100p %gn 0 1n" % (POWERUP_RUN * 1e9),
                     "set filetype=binary", "write powerup.raw v(vctrl)"])
    spice.run(deck(c, "preset from power-up, %s" % c["name"], body, ctl), folder, "powerup")
    w = spice.read_raw(os.path.join(folder, "powerup.raw"))
    os.remove(os.path.join(folder, "powerup.raw"))
    return w["time"], w["v(vctrl)"]


def powerup_delay(t, v, slew):
    """The preset's start after the supply ramp: its 0.2 V crossing less the time the slew takes
    from 0 V, never below zero."""
    cross = spice.edges(t, v, 0.2)
    if len(cross) == 0:
        raise spice.SimError("the v_fast preset never lifted vctrl to 0.2 V within %.0f ns of power-up"
                             % (t[-1] * 1e9))
    return max(0.0, float(cross[0]) - POWERUP_RAMP - 0.2 / slew)


def train_step(t, v, t_first, period):
    """vctrl change per cycle over a train, from a line through the samples just before each
    pulse, the first cycle left out."""
    samples = t_first + period * np.arange(1, TRAIN + 1) - 0.05 * period
    values = np.interp(samples, t, v)
    if samples[-1] > t[-1]:
        raise spice.SimError("the train runs past the end of the run")
    return float(np.polyfit(np.arange(len(samples)), values, 1)[0])


# ---------------------------------------------------------------- bias lag and supply

LAG_STEP_V = 0.005
LAG_WARM = 2
LAG_CYCLES = 12
SUPPLY_STEP_V = 0.01


def measure_lag(c, folder, band, vctrl, f_ref=150e6):
    """Two copies of the line at VCTRL on one reference: one copy's vctrl steps by LAG_STEP_V
    after LAG_WARM cycles. The step response is the difference of their D(n), because the
    bias lines are still settling to the switching load of a running reference then (D moves
    about 50 ps over the first 6 cycles at tt), with a time constant like the lag's own."""
    period = 1.0 / f_ref
    half = c["vdd"] / 2
    t_step = 2e-9 + (LAG_WARM + 0.5) * period
    t_end = t_step + LAG_CYCLES * period
    copies = []
    for name, vc in (("s", "pwl(0 %g %.6gn %g %.6gn %g)" % (
            vctrl, t_step * 1e9, vctrl, t_step * 1e9 + 0.1, vctrl + LAG_STEP_V)),
                     ("r", "%g" % vctrl)):
        copies += [
            "rsrc%s src in%s %d" % (name, name, SOURCE_OHMS),
            "xrx%s in%s rxo%s vdd 0 rx" % (name, name, name),
            "xl%s rxo%s %s vc%s b0 b1 b2 vdd 0 dline" % (
                name, name, " ".join("%s%d" % (name, k) for k in range(9)), name),
            "\n".join("xl%s%d%s %s%d vdd 0 tload" % (name, k, x, name, k)
                      for k in range(9) for x in "abc"),
            "vc%s vc%s 0 %s" % (name, name, vc)]
    body = "\n".join(["vdd vdd 0 {vdd}",
                      "vsrc src 0 pulse(0 {vdd} 2n %g %g %.6gn %.6gn)" % (
                          SOURCE_EDGE, SOURCE_EDGE, (period / 2 - SOURCE_EDGE) * 1e9, period * 1e9)]
                     + copies + band_sources(c, band))
    ctl = "\n".join(["tran 20p %.6gn 0 %gp" % (t_end * 1e9, LINE_TMAX * 1e12), "set filetype=binary",
                     "write lag.raw v(s0) v(s8) v(r0) v(r8)"])
    spice.run(deck(c, "bias lag, %s" % c["name"], body, ctl, line=True), folder, "lag")
    w = spice.read_raw(os.path.join(folder, "lag.raw"))
    os.remove(os.path.join(folder, "lag.raw"))
    starts, stepped = paired_delays(w["time"], w["v(s0)"], w["v(s8)"], half)
    _, held = paired_delays(w["time"], w["v(r0)"], w["v(r8)"], half)
    n = min(len(stepped), len(held))
    response = stepped[:n] - held[:n]
    # stamp each edge at the middle of its flight through the line
    stamps = starts[:n] + stepped[:n] / 2
    tau, tau2, change = lag_fit(stamps, response, t_step)
    return {"tau_s": tau, "tau2_s": tau2, "kdl_train": abs(change) / LAG_STEP_V,
            "d_train_s": float(held[n - 1])}


def measure_supply(c, folder, band, vctrl):
    """dD/dVdd at VCTRL from one edge each at vdd -+ SUPPLY_STEP_V."""
    half = c["vdd"] / 2
    body = line_body(c, vctrl, band).replace("vdd vdd 0 {vdd}", "vdd vdd 0 %g" % c["vdd"])
    ctl = ["set filetype=binary"]
    for k, dv in enumerate((-SUPPLY_STEP_V, SUPPLY_STEP_V)):
        ctl += ["alter vdd dc = %g" % (c["vdd"] + dv), "delete all",
                "stop when v(tap8) > %g" % (half + 0.1), "tran 20p 40n 0 %gp" % (LINE_TMAX * 1e12),
                "write supply_%d.raw v(tap0) v(tap8)" % k, "destroy all"]
    spice.run(deck(c, "line supply sensitivity, %s" % c["name"], body, "\n".join(ctl), line=True),
              folder, "supply")
    d = []
    for k in range(2):
        path = os.path.join(folder, "supply_%d.raw" % k)
        w = spice.read_raw(path)
        os.remove(path)
        d.append(first_delay(w["time"], w["v(tap0)"], w["v(tap8)"], half))
    slope = (d[1] - d[0]) / (2 * SUPPLY_STEP_V)
    return {"dd_dv": slope, "rel_per_v": slope / ((d[0] + d[1]) / 2)}


# ---------------------------------------------------------------- line jitter

NOISE_STAGES = 10


def measure_sigma(c, folder, cases):
    """A short estimate of the jitter of D at the detector, one (band, vctrl, slews) a case,
    where SLEWS holds the slope of each of the stage's nodes in the line run: a ramp's where it
    crosses its sharpener's switching level, a sharp node's at VDD/2.

    Every node of the stage has its own copy of the stage as placed (its next stage, three tap
    inputs and its wire). The input of the node's driver is held at the DC level where the
    node's next node sits at VDD/2 (out: where out itself does), so the node sits at its next
    inverter's switching level. .noise there gives the node's noise density v_n(f) from the
    devices that drive it; the node's timing error over its transition is the change of that
    noise across the transition time dt = VDD/slew, divided by the slew:
        sigma_t^2 = int v_n^2 4 sin^2(pi f dt) df / slew^2.
    D sums the six nodes of the eight stages and of the replica stage twice (its noise reaches
    tap0 and tap8 on different reference edges); the receiver and detector are left out."""
    vdd = c["vdd"]
    half = vdd / 2
    out = ""
    # one short deck a node, so each noise analysis sees one copy's devices
    for k, node in enumerate(STAGE_NODES):
        body = ["vdd vdd 0 {vdd}", "vc vctrl 0 0.6", "xbias vctrl vcn vcp vdd 0 dlbias",
                "vb0 b0 0 0", "vb1 b1 0 0", "vb2 b2 0 0",
                "xs%d in%d out%d vcn vcp b0 b1 b2 vdd 0 dstage" % (k, k, k),
                "xn%d out%d nxt%d vcn vcp b0 b1 b2 vdd 0 dstage" % (k, k, k),
                "xwo%d out%d 0 cparasitic c=12f" % (k, k), "xwn%d nxt%d 0 cparasitic c=12f" % (k, k)]
        body += ["xl%d%s out%d vdd 0 tload" % (k, x, k) for x in "abc"]
        body.append("vf%d %s 0 dc %g ac 1" % (k, sigma_node(k, DRIVEN_BY[node]), half))
        if DRIVEN_BY[node] != "in":
            body.append("vi%d in%d 0 dc 0" % (k, k))
        after = sigma_node(k, STAGE_NEXT[k][0])
        ctl = ["set filetype=binary"]
        for i, (band, vctrl, _) in enumerate(cases):
            ctl += ["alter vc dc = %g" % vctrl]
            ctl += ["alter vb%d dc = %g" % (j, vdd * b) for j, b in enumerate(bits(band))]
            ctl += find_level("vf%d" % k, 0, vdd, "v(%s)" % after, half)
            ctl += ["let x = v(%s)" % after, "echo \"sw %d_%s_next = $&x\"" % (i, node),
                    "let x = v(%s)" % sigma_node(k, node), "echo \"sw %d_%s_level = $&x\"" % (i, node),
                    "noise v(%s) vf%d dec 20 1e4 1e11 1" % (sigma_node(k, node), k)]
            # the noise analysis adds a spectrum plot, then an integral plot
            ctl += ["setplot previous", "write sigma_%d_%s.raw" % (i, node),
                    "setplot const", "alter vf%d dc = %g" % (k, half)]
        out += spice.run(deck(c, "line jitter estimate, node %s, %s" % (node, c["name"]), "\n".join(body),
                              "\n".join(ctl)), folder, "sigma_%s" % node)
    got = echo_values(out, "sw")
    results = []
    for i, (band, vctrl, slews) in enumerate(cases):
        parts, levels = {}, {}
        for k, node in enumerate(STAGE_NODES):
            level = got.get("%d_%s_next" % (i, node))
            if level is None or abs(level - half) > 0.05 * vdd:
                raise spice.SimError("sigma: %s of case %d not held where %s sits at VDD/2 (%r)" % (
                    node, i, STAGE_NEXT[k][0], level))
            levels[node] = got.get("%d_%s_level" % (i, node))
            path = os.path.join(folder, "sigma_%d_%s.raw" % (i, node))
            w = read_noise(path)
            os.remove(path)
            if "frequency" not in w:
                raise spice.SimError("sigma: no noise spectrum in %s" % path)
            density = own_noise(w, ["xs%d.%s" % (k, d) for d in DRIVERS[node]])
            parts[node] = window_sigma(w["frequency"], density, vdd / slews[node], slews[node])
        sigma = math.sqrt(NOISE_STAGES * sum(p ** 2 for p in parts.values()))
        row = {"band": band, "vctrl": vctrl, "sigma_s": sigma}
        row.update({"stage_%s_s" % n: parts[n] for n in STAGE_NODES})
        row.update({"level_%s_v" % n: levels[n] for n in STAGE_NODES})
        results.append(row)
    return results


def sigma_node(k, node):
    """NODE of copy K in the jitter deck."""
    return "%s%d" % (node, k) if node in ("in", "out") else "xs%d.%s" % (k, node)


# the input of each node's driver, and the devices that drive each node (with its band capacitors)
DRIVEN_BY = {"m1": "in", "a1": "m1", "a2": "a1", "m2": "a2", "a3": "m2", "out": "a3"}
DRIVERS = {"m1": ("xmps1.", "xmpi1.", "xmni1.", "xmns1.", "xc0a.", "xc1a.", "xc2a."),
           "a1": ("xmf1n.", "xmf1p."),
           "a2": ("xmf2n.", "xmf2p."),
           "m2": ("xmps2.", "xmpi2.", "xmni2.", "xmns2.", "xc0b.", "xc1b.", "xc2b."),
           "a3": ("xmf3n.", "xmf3p."),
           "out": ("xmf4n.", "xmf4p.")}


def own_noise(vectors, prefixes):
    """Noise density (V/rtHz) at the probed node from the named devices alone: the root sum of
    squares of their per-device totals (onoise_<instance>.<model>, no component suffix)."""
    total = None
    found = 0
    for name, values in vectors.items():
        if not name.startswith("onoise_"):
            continue
        device, _, model = name[len("onoise_"):].rpartition(".")
        if model not in ("nsg13_lv_nmos", "nsg13_lv_pmos"):
            continue
        if not any(("." + device + ".").find("." + p) >= 0 for p in prefixes):
            continue
        found += 1
        total = values ** 2 if total is None else total + values ** 2
    if found == 0:
        raise spice.SimError("noise: no contribution from %s" % ", ".join(prefixes))
    return np.sqrt(total)


def window_sigma(freq, vnoise, dt, slew):
    """Timing error (s) of one crossing: the node noise's change across DT, over the slew."""
    freq = np.asarray(freq, dtype=float)
    vn = np.asarray(vnoise, dtype=float)
    if len(freq) < 10 or np.any(~np.isfinite(vn)) or np.any(vn < 0):
        raise spice.SimError("noise spectrum unreadable")
    integrand = vn ** 2 * 4 * np.sin(np.pi * freq * dt) ** 2
    trap = getattr(np, "trapezoid", None) or np.trapz
    var = trap(integrand, freq)
    if not var > 0:
        raise spice.SimError("noise integral is not positive")
    return math.sqrt(var) / slew


def read_noise(path):
    """An ngspice binary raw file of a noise spectrum: real vectors against frequency."""
    with open(path, "rb") as f:
        data = f.read()
    marker = b"Binary:\n"
    if marker not in data:
        raise spice.SimError("%s: not an ngspice binary raw file" % path)
    head_end = data.index(marker) + len(marker)
    head = data[:head_end].decode("latin-1").splitlines()
    flags = [line.split(":", 1)[1].strip() for line in head if line.startswith("Flags:")]
    if flags and "complex" in flags[0]:
        raise spice.SimError("%s: complex noise vectors are not expected" % path)
    return spice.read_raw(path)


# ---------------------------------------------------------------- the whole set

F_MAIN = 150e6


def cpu_minutes():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60


def progress(text):
    print("# %s (%.1f CPU-min so far)" % (text, cpu_minutes()), flush=True)


def line_rows(line):
    """The measured rows of D(v), None for a band left out."""
    return [None if np.any(np.isnan(row)) else row for row in line["delay"]]


def lock_points(levels, line, band=None):
    """The search's band (or BAND) and the lock vctrl at each reference, from the measured D(v)."""
    shape = types.SimpleNamespace(line_v=np.array(line["vctrl"]), line_d=line_rows(line),
                                  v_mid=levels["v_mid"])
    model_line = Line(shape)
    points = {}
    for f in REFERENCES_HZ if band is None else (F_MAIN,):
        b = model_line.search(1 / f) if band is None else band
        points[f] = (b, model_line.lock_point(b, 1 / f))
    return points


def at_lock(line, band, vctrl, key):
    return float(np.interp(vctrl, line["vctrl"], line[key][band]))


def detector_tree(table):
    tree = {"x": list(PD_X), "dead_zone_s": 0.0, "sign": {}, "width": {}, "both": {}}
    for duty, rows in table.items():
        if list(rows["x"]) != list(PD_X):
            raise spice.SimError("detector table is missing points at duty %.1f" % duty)
        key = "d%d" % round(duty * 100)
        tree["sign"][key] = [int(s) for s in rows["sign"]]
        tree["width"][key] = [round(float(w), 5) for w in rows["width"]]
        tree["both"][key] = [int(bool(b)) for b in rows["both"]]
    return tree


STEP_PARTS = ("levels", "line", "detector", "lag", "pump")


def measure_model(c, parts=PARTS, band=None):
    """Block runs at the corner: the parameter tree of the loop model, and a few figures the
    model itself does not keep.

    PARTS names the runs (every one by default). A set with fewer, such as STEP_PARTS, is what a
    reference step at 150 MHz in the tracking gear needs: then only BAND's line (every band when
    None), the detector at 50 % duty and BAND's tracking current are measured."""
    parts = tuple(parts)
    if set(parts) - set(PARTS) or "levels" not in parts:
        raise spice.SimError("block runs are %s, with levels; asked for %s" % (", ".join(PARTS), ", ".join(parts)))
    partial = set(parts) != set(PARTS)
    if partial and ("pump" in parts or "jitter" in parts) and "line" not in parts:
        raise spice.SimError("the pump and jitter runs need the line's lock point")
    if band is not None and not partial:
        raise spice.SimError("a band is chosen only for a set with fewer runs")
    folder = c["dir"]
    tree = {"generator": "benches/model.py (model bench) from its block runs at corner %s; tests/cases"
                         " keeps a copy of the run folder's file" % c["name"],
            "corner": c["name"], "tsamp_delay_s": 0.3e-9}
    if partial:
        tree["parts"] = list(parts)
    extras = {}

    levels = measure_levels(c, folder)
    progress("levels: v_slow %.4f V, v_mid %.4f V, v_fast %.4f V, loop capacitor %.2f pF" % (
        levels["v_slow"], levels["v_mid"], levels["v_fast"], levels["c_loop"] * 1e12))
    tree["levels"] = {"v_slow_v": levels["v_slow"], "v_mid_v": levels["v_mid"], "v_fast_v": levels["v_fast"]}
    if "line" not in parts:
        return tree, extras

    # line, and the power-up run beside it
    bands = range(BANDS) if band is None else (band,)
    first = {"line": lambda: measure_line(c, folder, levels, bands)}
    if "pump" in parts and not partial:
        first["powerup"] = lambda: measure_powerup(c, folder)
    first = side_by_side(**first)
    line = first["line"]
    for b in bands:
        progress("band %d: D = %s ns at vctrl %s V" % (
            b, " ".join("%.3f" % (d * 1e9) for d in line["delay"][b]),
            " ".join("%.3f" % v for v in line["vctrl"])))
    tree["line"] = {"vctrl_v": [float(v) for v in line["vctrl"]],
                    "delay_s": [None if r is None else [float(d) for d in r] for r in line_rows(line)]}
    points = lock_points(levels, line, band)
    for f, (b, v) in points.items():
        progress("%.0f MHz: band %d, lock at %s" % (f / 1e6, b, "%.4f V" % v if v else "none"))
    band, v_lock = points[F_MAIN]
    if v_lock is None:
        raise spice.SimError("band %d at %.0f MHz cannot reach T" % (band, F_MAIN / 1e6))
    extras.update(band=band, v_lock=v_lock)

    # every run at the lock point, side by side, the longest first
    calls = {}
    if "lag" in parts:
        calls["lag"] = lambda: measure_lag(c, folder, band, v_lock, F_MAIN)
    if "detector" in parts:
        calls["detector"] = lambda: measure_detector(c, folder, band, v_lock, F_MAIN,
                                                     (0.5,) if partial else PD_DUTIES)
    if "pump" in parts:
        cases = None
        if partial:
            cases = [(label, high) for label, high in pump_cases()
                     if label in ("track%d_up" % band, "track%d_dn" % band, "idle")]
        calls["train"] = lambda: measure_pump_train(c, folder, band, v_lock, F_MAIN)
        calls["pump"] = lambda: measure_pump_dc(c, folder, v_lock, cases)
    jitter_f, cases_jitter = [], []
    if "jitter" in parts:
        for f in REFERENCES_HZ:
            b, v = points.get(f, (None, None))
            if v is None:
                continue
            slews = {n: at_lock(line, b, v, "slew_" + ("tap" if n == "out" else n)) for n in STAGE_NODES}
            cases_jitter.append((b, v, slews))
            jitter_f.append(f)
        calls["jitter"] = lambda: measure_sigma(c, folder, cases_jitter)
    if "supply" in parts:
        calls["supply"] = lambda: measure_supply(c, folder, band, v_lock)
    got = side_by_side(**calls)

    if "detector" in parts:
        detector = got["detector"]
        for duty, rows in detector.items():
            right = [x for x, s in zip(rows["x"], rows["sign"]) if (s == 1) == (x < 1) and s != 0]
            both = [x for x, b in zip(rows["x"], rows["both"]) if b]
            progress("detector, duty %.1f: right sign from D/T %.2f to %.2f, both outputs at %s" % (
                duty, min(right), max(right), both or "none"))
        tree["detector"] = detector_tree(detector)

    if "lag" in parts:
        lag = got["lag"]
        progress("bias lag %.1f ns and %.1f ns, line gain in a running line %.2f ns/V" % (
            lag["tau_s"] * 1e9, lag["tau2_s"] * 1e9, lag["kdl_train"] * 1e9))
        tree.update(bias_lag_s=lag["tau_s"], bias_lag2_s=lag["tau2_s"])
        extras.update(kdl_train=lag["kdl_train"], d_train=lag["d_train_s"])

        # the running line's gain against the single edges' slope at the 150 MHz lock point
        single = Line(types.SimpleNamespace(line_v=np.array(line["vctrl"]), line_d=line_rows(line),
                                            v_mid=levels["v_mid"])).kdl(band, v_lock)
        tree["line"].update(running_gain=lag["kdl_train"] / single, running_pivot_v=v_lock)
        extras["kdl_single"] = single
        progress("running line's gain %.3f of the single edges' slope (%.2f ns/V)" % (
            lag["kdl_train"] / single, single * 1e9))

    if "supply" in parts:
        supply = got["supply"]
        progress("supply: %.3f ps/mV" % (supply["dd_dv"] * 1e9))
        tree["supply_rel_per_v"] = supply["rel_per_v"]
        extras["dd_dv"] = supply["dd_dv"]

    if "jitter" in parts:
        sigma = got["jitter"]
        for f, s in zip(jitter_f, sigma):
            progress("%.0f MHz: sigma of D %.2f ps (a short estimate from .noise)" % (f / 1e6, s["sigma_s"] * 1e12))
            progress("%.0f MHz: one stage's nodes (estimate), %s" % (f / 1e6, ", ".join(
                "%s %.3f ps at %.3f V" % (n, s["stage_%s_s" % n] * 1e12, s["level_%s_v" % n]) for n in STAGE_NODES)))
        progress("150 MHz: slopes %s V/ns; ramps read at %s" % (
            ", ".join("%s %.2f" % (n, v * 1e-9) for n, v in cases_jitter[jitter_f.index(F_MAIN)][2].items()),
            ", ".join("%s %.3f V" % item for item in line["switch"].items())))
        tree["sigma_s"] = sigma[jitter_f.index(F_MAIN)]["sigma_s"]
        tree["jitter"] = {"f_ref_hz": jitter_f, "sigma_s": [s["sigma_s"] for s in sigma]}

    if "pump" in parts:
        pump = pump_currents(got["pump"])
        train = got["train"]
        charge, q_cycle = pump_charge(train["dv_up"], train["dv_dn"], levels["c_loop"])
        q_pulse = charge - pump["track_a"][band] * train["width_s"]
        progress("pump: tracking %.0f nA in band %d, charge a pulse %.3f fC beyond I*W, %.3f fC a cycle" % (
            pump["track_a"][band] * 1e9, band, q_pulse * 1e15, q_cycle * 1e15))
        tree["c_loop_f"] = levels["c_loop"]
        tree["preset"] = {"slew_v_per_s": train["slew_v_per_s"], "fast_offset_v": train["fast_offset_v"],
                          "mid_offset_v": train["mid_offset_v"]}
        if not partial:
            delay = powerup_delay(*first["powerup"], train["slew_v_per_s"])
            progress("preset from power-up: vctrl starts %.1f ns after the supply ramp" % (delay * 1e9))
            tree["preset"]["powerup_delay_s"] = delay
        tree["pump"] = dict(pump, q_cycle_c=q_cycle, q_pulse_c=q_pulse)
        extras["relay"] = charge
    return tree, extras
