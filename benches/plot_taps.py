"""Stage spacing errors of the taps bench's mismatch samples."""
import glob
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

STAGES = 8


def read_samples(folder):
    """{sample: [error of stage 0..7 in % of T/8]} from the run logs under FOLDER."""
    logs = glob.glob(os.path.join(folder, "tt_sample_*", "run.log"))
    if not logs:
        raise SystemExit("no tt_sample_*/run.log under %s" % folder)
    samples = {}
    for log in logs:
        errors = [float(x) for x in re.findall(r"^taps: tap\d to tap\d spacing error (\S+) %", open(log).read(), re.M)]
        if len(errors) != STAGES:
            raise SystemExit("%s holds %d stage spacings, not %d" % (log, len(errors), STAGES))
        samples[int(re.search(r"tt_sample_(\d+)", log).group(1))] = errors
    return samples


def plot(samples, png, title):
    fig, ax = plt.subplots(figsize=(5.5, 3.6))
    for errors in samples.values():
        ax.plot(range(STAGES), errors, "o", ms=3, color="tab:blue", alpha=0.5)
    for limit, style in ((4, "-"), (2, "--")):
        for sign in (1, -1):
            ax.axhline(sign * limit, color="tab:red", ls=style, lw=1)
    ax.set_xticks(range(STAGES))
    ax.set_xticklabels(["%d-%d" % (k, k + 1) for k in range(STAGES)])
    ax.set_xlabel("taps")
    ax.set_ylabel("spacing error (% of T/8)")
    ax.set_title(title, fontsize=9)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(png, dpi=100)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_taps.py RUN_FOLDER PNG TITLE (RUN_FOLDER holds tt_sample_*/run.log)")
    found = read_samples(sys.argv[1])
    print("plot_taps: %d samples read" % len(found))
    plot(found, sys.argv[2], sys.argv[3])
    print("plot_taps: wrote %s" % sys.argv[2])
