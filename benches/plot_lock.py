"""Lock transient plot"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "common"))
import loop  # noqa: E402
import spice  # noqa: E402


def main(raw, png):
    # read a part's waveforms
    w = spice.read_raw(raw)
    t = w["time"] * 1e9
    vdd = max(np.max(w["v(g1)"]), 1.0)
    gear = np.array([1, 2, 8, 32])[(w["v(g1)"] > vdd / 2).astype(int) * 2 + (w["v(g0)"] > vdd / 2).astype(int)]
    preset = (w["v(p1)"] > vdd / 2) | (w["v(p0)"] > vdd / 2)
    starts, errors = loop.cycle_errors(w["time"], w["v(xcore.tap0)"], w["v(xcore.tap8)"], vdd / 2,
                                       0.0, w["time"][-1])
    fig, ax = plt.subplots(4, 1, figsize=(7, 6.5), sharex=True)
    ax[0].plot(t, w["v(vctrl)"], lw=0.8)
    ax[0].set_ylabel("vctrl (V)")
    ax[1].plot(starts * 1e9, errors * 1e12, ".", ms=2)
    ax[1].axhline(0, color="0.6", lw=0.5)
    ax[1].set_yscale("symlog", linthresh=20)
    ax[1].set_ylabel("D - T (ps)")
    ax[2].step(t, np.where(preset, 0, gear), where="post", lw=0.8)
    ax[2].set_yscale("symlog", linthresh=1)
    ax[2].set_yticks([0, 1, 2, 8, 32])
    ax[2].set_yticklabels(["preset", "1", "2", "8", "32"])
    ax[2].set_ylabel("gear")
    ax[3].plot(t, w["v(lockv)"] > vdd / 2, lw=0.8, label="lock")
    ax[3].plot(t, (w["v(dv0)"] > vdd / 2) + 2 * (w["v(dv1)"] > vdd / 2), lw=0.8, label="div code")
    ax[3].legend(loc="upper left", fontsize=7)
    ax[3].set_xlabel("time (ns)")
    corner = os.path.basename(os.path.dirname(os.path.abspath(raw)))
    fig.suptitle("Megdel transistor loop with the control RTL, %s, 150 MHz (benches/loop.py)" % corner,
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
