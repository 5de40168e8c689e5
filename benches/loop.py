"""loop bench: the corner's whole transistor deck at 150 MHz (specification, "loop").

    python3 benches/loop.py

It prints locked, spe_ps, dj_pp_ps, duty_min_pct, duty_max_pct, div_errors and power_mw (the
specification's "loop"), and the project's own figures. The run starts from power-up with the
loop capacitor at 0 V (DR6: the line is nearly stopped, clk_ctl is slow or absent) and rst_n
low for 2 ns: the preset to v_fast must come from the asynchronous reset, not from clk_ctl.

Run by signoff as a command bench (every leaf in `cell`): it reads $SIGNOFF_HEADER and
$SIGNOFF_NETLIST and works in $SIGNOFF_DIR. Every analog block is the transistor leaf of
analog/. Until the control RTL exists, the sequence (preset to v_fast, the band, release
from v_mid with the gear ladder, tracking) comes from a BEHAVIOURAL SEQUENCER in the deck,
benches/common/seq_beh.v, run by d_cosim; it is a bench stand-in, not the product's logic.
The band is the search's rule (the slowest band with D(v_mid) < T, by three successive
approximation steps) applied to D(v_mid) measured here, per band, on the same transistor
core at the same corner, with the pump's own v_mid preset holding vctrl.
"""
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "common"))
import spice  # noqa: E402

F_REF = 150e6
T = 1.0 / F_REF
T_OUT = T / 4                      # the 600 MHz output period
LOCK_CYCLES = 32                   # cycles judged for `locked`, spe, dj, duty
STOP_NS = 2200                     # the run ends at `done` from the sequencer, or here


_trapz = getattr(np, "trapezoid", None) or np.trapz


def deck(c, body, control, title):
    root = c["root"]
    return "\n".join([
        "* %s" % title,
        ".include %s" % c["header"],
        ".include %s" % c["netlist"],
        ".include %s/analog/dline.sp" % root,
        ".include %s/analog/megdel_core.sp" % root,
        ".option method=trap",
        body,
        ".control",
        "set num_threads=1",
        control,
        ".endc",
        ".end", ""])


def core_line(band, ic_vctrl):
    b = [(band >> k) & 1 for k in range(3)]
    src = ["vb%d b%d 0 {vdd*%d}" % (k, k, b[k]) for k in range(3)]
    return "\n".join([
        "vdd vdd 0 {vdd}",
        "vref ref_in 0 pulse(0 {vdd} 5n 100p 100p %.6gn %.6gn)" % (T / 2 * 1e9 - 0.1, T * 1e9),
        "xcore ref_in clk_out clk_ctl lost su sd shl shs p0 p1 g0 g1 icp0 icp1 b0 b1 b2 dv0 dv1"
        " vctrl vdd 0 megdel_core",
        "cload clk_out 0 100f",
        "* icp = 01, the default",
        "vicp0 icp0 0 {vdd}", "vicp1 icp1 0 0",
    ] + src + [".ic v(vctrl)=%g" % ic_vctrl])


def d_mid(c, band, folder):
    """D = t(tap8) - t(tap0) of one edge with vctrl held at v_mid by the pump's preset 10.

    The line as placed in the core (rx, dline, three standard tap inputs on every tap: tload
    stands for the comb, pd, tsamp and divider inputs, which are the same inverter), with the
    core's own ibias, cp and lf making v_mid; the rest of the core is left out to keep the
    search's runs short."""
    b = [(band >> k) & 1 for k in range(3)]
    loads = "\n".join("xl%d%s tap%d vdd 0 tload" % (k, s, k) for k in range(9) for s in "abc")
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        "vref ref_in 0 pulse(0 {vdd} 5n 100p 100p %.6gn %.6gn)" % (T / 2 * 1e9 - 0.1, T * 1e9),
        "xrx ref_in rxo vdd 0 rx",
        "xline rxo tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl b0 b1 b2 vdd 0 dline",
        loads,
        "* preset 10 (v_mid), pump stopped, gear 00, icp 01",
        "xcp 0 0 0 0 vdd 0 b0 b1 b2 0 vdd ibias v_fast v_mid v_slow vctrl vdd 0 cp",
        "xlf vctrl 0 lf",
        "xbias ibias v_fast v_mid v_slow vdd 0 ibias",
    ] + ["vb%d b%d 0 {vdd*%d}" % (k, k, b[k]) for k in range(3)] + [".ic v(vctrl)=0.63"])
    ctl = "\n".join([
        "tran 20p 65n 0 50p",
        "set filetype=binary",
        "write dmid.raw v(tap0) v(tap8) v(vctrl)",
    ])
    name = "dmid_b%d" % band
    spice.run(deck(c, body, ctl, "D(v_mid), band %d" % band), folder, name)
    w = spice.read_raw(os.path.join(folder, "dmid.raw"))
    t = w["time"]
    half = c["vdd"] / 2
    r0 = spice.edges(t, w["v(tap0)"], half)
    r8 = spice.edges(t, w["v(tap8)"], half)
    # the k-th edge out of tap8 is the k-th edge into tap0: the line loses and adds none,
    # and all taps start low, so edges pair by count whatever D is (no aliasing at D > T)
    n = min(len(r0), len(r8))
    ds = [r8[k] - r0[k] for k in range(n) if r0[k] > 20e-9]
    if len(ds) < 2:
        raise spice.SimError("band %d: the line gave too few edges to measure D(v_mid)" % band)
    vmid = float(w["v(vctrl)"][-1])
    return float(np.mean(ds[-2:])), vmid


def band_search(c, folder):
    """Three successive-approximation steps: keep the slowest band with D(v_mid) < T."""
    band = 0
    seen = {}
    for bit in (2, 1, 0):
        trial = band | (1 << bit)
        d, vmid = d_mid(c, trial, folder)
        seen[trial] = d
        print("# band %d: D(v_mid = %.3f V) = %.1f ps (T = %.1f ps)" % (trial, vmid, d * 1e12, T * 1e12))
        if d < T:
            band = trial
    return band, seen


def compile_seq(c, folder):
    src = os.path.join(c["root"], "benches/common/seq_beh.v")
    cmd = ["iverilog", "-g2012", "-o", os.path.join(folder, "seq_beh"), src]
    p = subprocess.run(cmd, capture_output=True, text=True)
    if p.returncode != 0:
        raise spice.SimError("iverilog: " + p.stderr.strip())


def loop_run(c, band, folder):
    compile_seq(c, folder)
    body = core_line(band, 0.0) + "\n" + "\n".join([
        "* power-on reset: rst_n low for 2 ns; cklos's lost resets too",
        "vrstn rstn 0 pwl(0 0 2n 0 2.05n {vdd})",
        "aadc [clk_ctl su sd lost rstn] [dck dsu dsd dlost drstn] adcb",
        ".model adcb adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        "arst [dlost ~drstn] drst or2",
        ".model or2 d_or rise_delay=1p fall_delay=1p",
        "* behavioural sequencer (bench stand-in for the control RTL)",
        "aseq [drst dsd dsu dck] [q_p1 q_p0 q_g1 q_g0 q_lock q_dv1 q_dv0 q_done] seq",
        '.model seq d_cosim simulation="ivlng" sim_args=["seq_beh"]',
        "adac [q_p1 q_p0 q_g1 q_g0 q_lock q_dv1 q_dv0 q_done] [p1 p0 g1 g0 lockv dv1 dv0 donev] dacb",
        ".model dacb dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p",
    ])
    vec = " ".join(["v(xcore.tap%d)" % k for k in range(9)] +
                   ["v(clk_out)", "v(vctrl)", "v(xcore.up)", "v(xcore.dn)", "v(lockv)",
                    "v(dv0)", "v(dv1)", "v(g0)", "v(g1)", "v(p0)", "v(p1)", "v(lost)", "i(vdd)"])
    ctl = "\n".join([
        "stop when v(donev) > {vdd/2}".replace("{vdd/2}", "%g" % (c["vdd"] / 2)),
        # natural time steps, at most 50 ps (see doc/failures/loop-window-step.md)
        "tran 50p %gn" % STOP_NS,
        "set filetype=binary",
        "write loop.raw %s" % vec,
    ])
    spice.run(deck(c, body, ctl, "Megdel transistor loop, %s" % c["name"]), folder, "loop",
              timeout_s=5400)
    return spice.read_raw(os.path.join(folder, "loop.raw"))


def analyse(c, w):
    t = w["time"]
    half = c["vdd"] / 2
    lock_t = spice.edges(t, w["v(lockv)"], half)
    if len(lock_t) == 0:
        print("# no lock flag in %.0f ns" % (t[-1] * 1e9))
        return {"locked": 0}
    t_lock = lock_t[0]
    # release: preset goes to 00 for the last time before the lock flag
    rel = spice.edges(t, w["v(p1)"], half, rising=False)
    rel = rel[rel < t_lock]
    t_rel = rel[-1] if len(rel) else 0.0
    r0 = spice.edges(t, w["v(xcore.tap0)"], half)
    lock_cycles = (t_lock - (r0[r0 > 0][0] if len(r0) else 0.0)) / T
    out = {"lock_cycles": lock_cycles, "t_lock_ns": t_lock * 1e9}
    # the /1 window: from the lock flag to the switch to /2
    div2 = spice.edges(t, w["v(dv0)"], half)
    t_end1 = div2[0] if len(div2) else t[-1]
    taps = [spice.edges(t, w["v(xcore.tap%d)" % k], half) for k in range(9)]
    # cycles n whose tap0 edge lies in the window and whose tap8 edge follows
    starts = taps[0][(taps[0] > t_lock) & (taps[0] < t_end1 - 1.5 * T)]
    if len(starts) < LOCK_CYCLES + 1:
        raise spice.SimError("only %d locked cycles before /2 (need %d)" % (len(starts), LOCK_CYCLES + 1))
    starts = starts[-(LOCK_CYCLES + 1):]
    d = []
    tk = np.zeros((LOCK_CYCLES, 9))
    for n in range(LOCK_CYCLES):
        for k in range(9):
            e = taps[k][(taps[k] > starts[n] - 0.2 * T) & (taps[k] < starts[n] + 1.6 * T)]
            if k > 0:
                e = e[e > tk[n, k - 1]]
            tk[n, k] = e[0]
        d.append(tk[n, 8] - starts[n + 1])          # t(tap8, n) - t(tap0, n+1)
    d = np.array(d)
    w0, w1 = starts[0], starts[-1]
    up = spice.edges(t, w["v(xcore.up)"], half)
    dn = spice.edges(t, w["v(xcore.dn)"], half)
    n_up = np.sum((up > w0) & (up < w1))
    n_dn = np.sum((dn > w0) & (dn < w1))
    locked = int(n_up > 0 and n_dn > 0 and np.all(np.abs(d) < 20e-12))
    out.update(locked=locked, n_up=n_up, n_dn=n_dn, spe=abs(np.mean(d)), dmax=np.max(np.abs(d)))
    # systematic tap spacing over the window (DR3): mean spacing per stage against T/8
    sp = np.mean(np.diff(tk, axis=1), axis=0)
    out["tap_sys_pct"] = np.max(np.abs(sp - T / 8)) / (T / 8) * 100
    cr = spice.edges(t, w["v(clk_out)"], half)
    cf = spice.edges(t, w["v(clk_out)"], half, rising=False)
    for part in (_output, _power, _divider):
        try:
            out.update(part(c, w, t, w0, w1, cr, cf, div2))
        except (spice.SimError, IndexError, ValueError) as e:
            print("# %s: not measured: %s" % (part.__doc__.split(":")[0], e))
    return out


def _output(c, w, t, w0, w1, cr, cf, div2):
    """dj and duty: the 600 MHz output over the locked cycles"""
    out = {}
    rw = cr[(cr > w0) & (cr < w1)]
    n = np.arange(len(rw))
    fit = np.polyfit(n, rw, 1)
    tie = rw - np.polyval(fit, n)
    out["dj"] = np.ptp(tie)
    duty = []
    for a, b in zip(rw[:-1], rw[1:]):
        f = cf[(cf > a) & (cf < b)]
        if len(f) != 1:
            raise spice.SimError("600 MHz output: %d falling edges in one cycle" % len(f))
        duty.append((f[0] - a) / (b - a) * 100)
    out["duty_min"], out["duty_max"] = min(duty), max(duty)
    return out


def _power(c, w, t, w0, w1, cr, cf, div2):
    """power: mean supply power over the locked /1 window"""
    out = {}
    sel = (t > w0) & (t < w1)
    ivdd = -w["i(vdd)"][sel]
    out["power_mw"] = _trapz(ivdd, t[sel]) / (t[sel][-1] - t[sel][0]) * c["vdd"] * 1e3
    out["vctrl"] = float(np.mean(w["v(vctrl)"][sel]))
    return out


def _divider(c, w, t, w0, w1, cr, cf, div2):
    """div_errors: /2 and /4, every output cycle after the first full one of each ratio"""
    half = c["vdd"] / 2
    out = {}
    div4 = spice.edges(t, w["v(dv1)"], half)
    errs = 0
    checked = 0
    for ratio, ta, tb in ((2, div2[0] if len(div2) else None, div4[0] if len(div4) else None),
                          (4, div4[0] if len(div4) else None, t[-1])):
        if ta is None or tb is None:
            raise spice.SimError("the run did not reach divide by %d" % ratio)
        per = ratio * T_OUT
        # omux retimes a ratio change on the /4 clock: the change takes effect up to one /4
        # period after the select moves; judge from two new periods after that
        rr = cr[(cr > ta + 4 * T_OUT + 2 * per) & (cr < tb - 0.5 * per)]
        if len(rr) < 3:
            raise spice.SimError("divide by %d: only %d output cycles" % (ratio, len(rr)))
        for a, b in zip(rr[:-1], rr[1:]):
            checked += 1
            f = cf[(cf > a) & (cf < b)]
            bad = abs((b - a) - per) > 0.02 * per or len(f) != 1
            if not bad:
                dd = (f[0] - a) / (b - a) * 100
                bad = dd < 46 or dd > 54
            errs += int(bad)
    out["div_errors"] = errs
    out["div_cycles"] = checked
    return out


def main():
    c = spice.corner()
    folder = c["dir"]
    band, seen = band_search(c, folder)
    print("# band chosen by the search rule: %d" % band)
    w = loop_run(c, band, folder)
    spice.figure("band", band)
    # the simulation ran; a figure that cannot be measured from it is left unprinted (its
    # row then fails as missing) and the reason is logged, the rest are still printed
    try:
        r = analyse(c, w)
    except (spice.SimError, IndexError, ValueError) as e:
        print("# loop analysis failed: %s" % e)
        r = {"locked": 0, "failed": True}
    spice.figure("locked", r["locked"])
    # DR6: this run started from vctrl = 0 V at power-up
    spice.figure("locked_from_0v", r["locked"])
    if "spe" not in r:
        if "failed" not in r:
            print("# the loop did not lock: its other figures are not measured")
        return
    for name, key, scale in (("spe_ps", "spe", 1e12), ("dj_pp_ps", "dj", 1e12),
                             ("duty_min_pct", "duty_min", 1), ("duty_max_pct", "duty_max", 1),
                             ("div_errors", "div_errors", 1), ("power_mw", "power_mw", 1),
                             ("lock_cycles", "lock_cycles", 1), ("tap_sys_pct", "tap_sys_pct", 1),
                             ("vctrl_lock_v", "vctrl", 1), ("d_err_max_ps", "dmax", 1e12)):
        if key in r:
            spice.figure(name, r[key] * scale)
        else:
            print("# %s not measured: %s" % (name, r.get("why_" + key, "see above")))


if __name__ == "__main__":
    try:
        main()
    except spice.SimError as e:
        print("loop bench error: %s" % e, file=sys.stderr)
        sys.exit(1)
