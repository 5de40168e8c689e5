#!/usr/bin/env python3
"""CPU-minutes of a sign-off run"""
import argparse
import os
import re
import sys

# what each kind of log says about its ngspice runs
PYTHON_RUN = re.compile(r"^# (\S+): ngspice ended after ([0-9.]+) CPU-minutes", re.M)
DECK_RUN = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)


def run_folders(spec):
    """(bench, run, folder) for every run folder under SPEC."""
    for bench in sorted(os.listdir(spec)):
        top = os.path.join(spec, bench)
        if not os.path.isdir(top):
            continue
        for run in sorted(os.listdir(top)):
            folder = os.path.join(top, run)
            if os.path.isdir(folder):
                yield bench, run, folder


def cpu_minutes(folder):
    """CPU-minutes of the ngspice runs in FOLDER, or None where its logs give none."""
    path = os.path.join(folder, "command.log")
    if os.path.exists(path):
        with open(path, errors="replace") as f:
            found = PYTHON_RUN.findall(f.read())
        if found:
            return sum(float(m) for _, m in found)
    path = os.path.join(folder, "run.log")
    if os.path.exists(path):
        with open(path, errors="replace") as f:
            found = DECK_RUN.findall(f.read())
        if found:
            return sum(float(s) for s in found) / 60
    return None


def table(root):
    """Rows (part, bench, runs, CPU-minutes, largest run, runs without a figure)."""
    parts = [("spec", os.path.join(root, "spec"))]
    faults = os.path.join(root, "faults")
    if os.path.isdir(faults):
        for name in sorted(os.listdir(faults)):
            parts.append(("fault " + name, os.path.join(faults, name, "run", "spec")))
    rows = []
    for part, spec in parts:
        if not os.path.isdir(spec):
            continue
        benches = {}
        for bench, run, folder in run_folders(spec):
            cpu = cpu_minutes(folder)
            benches.setdefault(bench, []).append((run, cpu))
        for bench, runs in sorted(benches.items()):
            known = [(c, r) for r, c in runs if c is not None]
            missing = [r for r, c in runs if c is None]
            total = sum(c for c, _ in known)
            largest = max(known) if known else (0.0, "")
            rows.append((part, bench, len(runs), total, largest, missing))
    return rows


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("folder", nargs="?", default="build/signoff/megdel",
                    help="a sign-off run's folder (default build/signoff/megdel)")
    args = ap.parse_args()
    if not os.path.isdir(os.path.join(args.folder, "spec")):
        sys.exit("cpu_table: %s holds no spec folder" % args.folder)
    rows = table(args.folder)
    print("| part | bench | runs | CPU-minutes | largest run (CPU-minutes) | runs that log no CPU time |")
    print("|---|---|---|---|---|---|")
    grand = 0.0
    for part, bench, n, total, (big, where), missing in rows:
        grand += total
        print("| %s | %s | %d | %.1f | %.1f (%s) | %s |" % (part, bench, n, total, big, where or "none",
                                                          ", ".join(missing) or "none"))
    print("| all | | | %.1f | | |" % grand)


if __name__ == "__main__":
    main()
