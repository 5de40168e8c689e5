"""Writes the README's table of results from a signoff run's spec/values.csv.

    python3 scripts/results_table.py VALUES_CSV COMMIT [LOOP_DIR LOOP_COMMIT] > table.md

LOOP_DIR, where given, is a run's spec/loop folder: the loop bench's figures are then read
from each corner's command.log (`name = value` lines), for a run whose values.csv is not
written yet or comes from another commit.

Generator of the table between the RESULTS markers in README.md: for each row of the
specification (and the project's own rows named below) the worst value over the corners
where it was measured, where that was, and the run that made it (bench, corner, commit).
"""
import csv
import os
import re
import sys

# limits file rows, in the specification's order, then the project's design-review rows
ROWS = [
    ("lock_typical", "loop", "locked at tt, 150 MHz (1 = locked)", "min"),
    ("static_phase_error", "loop", "static phase error (ps)", "max"),
    ("dj", "loop", "deterministic jitter, 600 MHz (ps pk-pk)", "max"),
    ("duty_low", "loop", "duty, 600 MHz, least (%)", "min"),
    ("duty_high", "loop", "duty, 600 MHz, largest (%)", "max"),
    ("divider", "loop", "divider errors at /2 and /4", "max"),
    ("power", "loop", "power at tt, 600 MHz (mW)", "max"),
    ("pd_sign", "pd", "detector wrong decisions, 2-2000 ps", "max"),
    ("pd_width_min", "pd", "detector pulse, shortest (% of T)", "min"),
    ("pd_width_max", "pd", "detector pulse, longest (% of T)", "max"),
    ("lock_low", "bands", "lowest reference reached (MHz)", "max"),
    ("lock_high", "bands", "highest reference reached (MHz)", "min"),
    ("band_overlap", "bands", "least band overlap (%)", "min"),
    ("dr5_reset_release", "pd", "DR5 reset release margin (ps)", "min"),
    ("dr5_reset_assert", "pd", "DR5 reset assertion margin (ps)", "min"),
    ("dr2_cp_balance", "cp", "DR2 pump up/dn balance (%)", "max"),
    ("dr7_clamp_low", "cp", "DR7 up clamp below v_slow (mV)", "min"),
    ("dr7_clamp_high", "cp", "DR7 dn clamp above v_fast (mV)", "max"),
    ("dr3_tap_spacing_systematic", "loop", "DR3 systematic tap spacing, locked loop (% of T/8)", "max"),
    ("dr6_startup_vctrl_zero", "loop", "DR6 locks from vctrl = 0 V (1 = yes)", "min"),
    ("band0_mid_below_t", "bands", "review case 4: D(v_mid) of band 0 (ns)", "max"),
    ("comb_skew", "cells", "combiner rise/fall skew (ps)", "max"),
    ("tsamp_samples", "cells", "DR4 samplers and harmonic bits (1 = right)", "min"),
    ("cklos_time_low", "cells", "DR6 clock-loss time (ns)", "max"),
]


LOOP_FIGURES = {"lock_typical": "locked", "static_phase_error": "spe_ps", "dj": "dj_pp_ps",
                "duty_low": "duty_min_pct", "duty_high": "duty_max_pct", "divider": "div_errors",
                "power": "power_mw", "dr3_tap_spacing_systematic": "tap_sys_pct",
                "dr6_startup_vctrl_zero": "locked_from_0v"}
TT_ONLY = {"lock_typical", "power", "dr3_tap_spacing_systematic", "dr6_startup_vctrl_zero"}


def loop_values(folder):
    """{row: [(value, corner)]} from each corner's command.log under FOLDER."""
    out = {}
    for corner in sorted(os.listdir(folder)):
        log = os.path.join(folder, corner, "command.log")
        if not os.path.isfile(log):
            continue
        figs = dict(re.findall(r"^(\w+) = ([-0-9.eE+]+)$", open(log).read(), re.M))
        for row, fig in LOOP_FIGURES.items():
            if fig in figs and (corner == "tt" or row not in TT_ONLY):
                out.setdefault(row, []).append((float(figs[fig]), corner))
    return out


def main(path, commit, loop_dir=None, loop_commit=None):
    vals = {}
    with open(path) as f:
        for rec in csv.DictReader(f):
            try:
                v = float(rec["value"])
            except ValueError:
                continue
            vals.setdefault(rec["row"], []).append((v, rec["where"]))
    commits = {}
    if loop_dir:
        for row, got in loop_values(loop_dir).items():
            vals[row] = got
            commits[row] = loop_commit
    print("| figure | limit row | worst | where | run |")
    print("|---|---|---|---|---|")
    for row, bench, words, worst in ROWS:
        got = vals.get(row)
        if not got:
            print("| %s | %s | not measured in the runs named here | | |" % (words, row))
            continue
        v, where = (max if worst == "max" else min)(got, key=lambda x: x[0])
        corner = re.split(r"\s", where)[0]
        print("| %s | %s | %.4g | %s | %s bench, %s, commit %s |" % (words, row, v, where, bench, corner,
                                                              commits.get(row, commit)))


if __name__ == "__main__":
    main(*sys.argv[1:5])
