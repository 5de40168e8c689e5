"""Lock transient plot"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "common"))
import spice  # noqa: E402


def main(raw, png):
    # read the settling part's waveforms
    w = spice.read_raw(raw)
    t = w["time"] * 1e9
    vdd = max(np.max(w["v(g1)"]), 1.0)
    gear = np.array([1, 2, 8, 32])[(w["v(g1)"] > vdd / 2).astype(int) * 2 + (w["v(g0)"] > vdd / 2).astype(int)]
    preset = (w["v(p1)"] > vdd / 2) | (w["v(p0)"] > vdd / 2)
    fig, ax = plt.subplots(3, 1, figsize=(7, 5), sharex=True)
    ax[0].plot(t, w["v(vctrl)"], lw=0.8)
    ax[0].set_ylabel("vctrl (V)")
    ax[1].step(t, np.where(preset, 0, gear), where="post", lw=0.8)
    ax[1].set_yscale("symlog", linthresh=1)
    ax[1].set_yticks([0, 1, 2, 8, 32])
    ax[1].set_yticklabels(["preset", "1", "2", "8", "32"])
    ax[1].set_ylabel("gear")
    ax[2].plot(t, w["v(lockv)"] > vdd / 2, lw=0.8, label="lock")
    ax[2].plot(t, (w["v(dv0)"] > vdd / 2) + 2 * (w["v(dv1)"] > vdd / 2), lw=0.8, label="div code")
    ax[2].legend(loc="upper left", fontsize=7)
    ax[2].set_xlabel("time (ns)")
    corner = os.path.basename(os.path.dirname(os.path.abspath(raw)))
    fig.suptitle("Megdel transistor loop with the control RTL, %s, 150 MHz (benches/loop.py)" % corner,
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
