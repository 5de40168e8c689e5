"""Tuning curves of the line from a bands bench run: D at vctrl = 0.35, 0.63 and 0.80 V per band.

    python3 benches/plot_bands.py RUN/run.log OUT.png

Generator of doc/plots/tuning_tt.png (from the bands bench at tt, 27 C)."""
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(log, png, title):
    figs = dict(re.findall(r"^(\w+) *= *([-0-9.eE+]+)", open(log).read(), re.M))
    fig, ax = plt.subplots(figsize=(5.5, 4))
    for b in range(8):
        try:
            d = [float(figs["d_max_b%d_ns" % b]), float(figs["d_mid_b%d_ns" % b]),
                 float(figs["d_min_b%d_ns" % b])]
        except KeyError as e:
            raise SystemExit("%s: figure %s missing" % (log, e))
        ax.plot([0.35, 0.63, 0.80], d, "o-", lw=1, ms=3, label="band %d" % b)
    for f, name in ((150, "150 MHz"), (75, "75 MHz")):
        ax.axhline(1000.0 / f, color="k", lw=0.6, ls="--")
        ax.text(0.36, 1000.0 / f + 0.2, name, fontsize=7)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("line delay D, tap0 to tap8 (ns)")
    ax.set_title(title, fontsize=8)
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(png, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else "Megdel line tuning curves")
