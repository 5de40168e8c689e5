"""Tuning curves of the delay line."""
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

VCTRL = [0.35, 0.63, 0.80]


def read_figures(log):
    text = open(log).read()
    return dict(re.findall(r"^(\w+) *= *([-0-9.eE+]+)", text, re.M))


def tuning_points(log):
    """{band: [(vctrl, D)]} from the tuning bench's lines 'tuning: band B vctrl V D X ns'."""
    bands = {}
    for b, v, d in re.findall(r"^tuning: band (\d+) vctrl ([-0-9.eE+]+) D ([-0-9.eE+]+) ns", open(log).read(), re.M):
        bands.setdefault(int(b), []).append((float(v), float(d)))
    if sorted(bands) != list(range(8)) or min(len(p) for p in bands.values()) < 12:
        raise SystemExit("the tuning log lacks twelve points in some band")
    return bands


def curves(figures):
    bands = []
    for b in range(8):
        try:
            bands.append([float(figures["d_%s_b%d_ns" % (end, b)]) for end in ("max", "mid", "min")])
        except KeyError as missing:
            raise SystemExit("figure %s missing from the bands log" % missing)
    return bands


def plot(bands, png, title):
    fig, ax = plt.subplots(figsize=(5.5, 4))
    for b in range(8):
        if isinstance(bands, dict):
            vs, ds = zip(*sorted(bands[b]))
        else:
            vs, ds = VCTRL, bands[b]
        ax.plot(vs, ds, "o-", lw=1, ms=3, label="band %d" % b)

    # mark both ends of the reference range
    for f_mhz in (150, 75):
        ax.axhline(1000.0 / f_mhz, color="k", lw=0.6, ls="--")
        ax.text(0.36, 1000.0 / f_mhz + 0.2, "%d MHz" % f_mhz, fontsize=7)

    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("line delay D, tap0 to tap8 (ns)")
    ax.set_title(title, fontsize=8)
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(png, dpi=90)


def main(argv):
    if len(argv) not in (3, 4):
        raise SystemExit("usage: python3 benches/plot_bands.py RUN.log OUT.png [TITLE] (a bands or tuning bench log)")
    print("reading %s" % argv[1])
    text = open(argv[1]).read()
    bands = tuning_points(argv[1]) if "tuning: band" in text else curves(read_figures(argv[1]))
    plot(bands, argv[2], argv[3] if len(argv) == 4 else "Megdel line tuning curves")
    print("wrote %s" % argv[2])


if __name__ == "__main__":
    main(sys.argv)
