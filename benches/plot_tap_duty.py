"""Tap duty and stage spacing plot"""
import os
import sys
import textwrap

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "common"))
import loop  # noqa: E402
import spice  # noqa: E402


def main(raw, png, title):
    # read the settling part's waveforms and take its locked window
    w = spice.read_raw(raw)
    # take vdd as the level tap0 rests at when high (the most frequent value over vdd/2)
    x = w["v(xcore.tap0)"]
    high = x[x > np.max(x) / 2]
    count, level = np.histogram(high, bins=np.arange(np.min(high), np.max(high) + 2e-3, 1e-3))
    vdd = float(level[np.argmax(count)] + 0.5e-3)
    r = loop.analyse_settle({"vdd": vdd}, w)
    if r.get("locked") != 1:
        raise SystemExit("plot_tap_duty: the window of %s is not locked, so nothing is plotted" % raw)
    print("plot_tap_duty: %d cycles, tap duty %.2f to %.2f %%" % (len(r["tap_duty"]), r["tap_duty_min"],
                                                                   r["tap_duty_max"]))
    duty = r["tap_duty"]
    fig, ax = plt.subplots(2, 1, figsize=(6, 5.5))
    # each tap's duty over the window's cycles
    taps = np.arange(9)
    mean = np.mean(duty, axis=0)
    ax[0].errorbar(taps, mean, yerr=[mean - np.min(duty, axis=0), np.max(duty, axis=0) - mean],
                   fmt="o", ms=4, capsize=3)
    for limit in (47, 53):
        ax[0].axhline(limit, color="tab:red", lw=1)
    ax[0].axhline(50, color="0.6", lw=0.5)
    ax[0].set_xticks(taps)
    ax[0].set_xticklabels(["tap%d" % k for k in taps])
    ax[0].set_ylabel("high time (% of T)")
    # each stage's mean spacing against T/8
    stages = np.arange(8)
    ax[1].bar(stages, r["spacing_pct"], width=0.6)
    for sign in (1, -1):
        ax[1].axhline(sign * 1, color="tab:red", lw=1)
    ax[1].set_xticks(stages)
    ax[1].set_xticklabels(["%d-%d" % (k, k + 1) for k in stages])
    ax[1].set_xlabel("taps")
    ax[1].set_ylabel("spacing error (% of T/8)")
    for a in ax:
        a.grid(True, lw=0.3)
    fig.suptitle("\n".join(textwrap.wrap(title, 80)), fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=100)
    print("plot_tap_duty: wrote %s" % png)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_tap_duty.py SETTLE_RAW PNG TITLE (SETTLE_RAW: the loop bench's settle.raw)")
    main(*sys.argv[1:])
