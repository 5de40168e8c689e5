"""Writes the README's table of results from a signoff run's spec/values.csv.

    python3 scripts/results_table.py build/signoff/megdel/spec/values.csv COMMIT > table.md

Generator of the table between the RESULTS markers in README.md: for each row of the
specification (and the project's own rows named below) the worst value over the corners
where it was measured, where that was, and the run that made it (bench, corner, commit).
"""
import csv
import re
import sys

# limits file rows, in the specification's order, then the project's design-review rows
ROWS = [
    ("lock_typical", "loop", "locked at tt, 150 MHz (1 = locked)", "max"),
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


def main(path, commit):
    vals = {}
    with open(path) as f:
        for rec in csv.DictReader(f):
            try:
                v = float(rec["value"])
            except ValueError:
                continue
            vals.setdefault(rec["row"], []).append((v, rec["where"]))
    print("| figure | limit row | worst | where | run |")
    print("|---|---|---|---|---|")
    for row, bench, words, worst in ROWS:
        got = vals.get(row)
        if not got:
            print("| %s | %s | not measured | | signoff/pending |" % (words, row))
            continue
        v, where = (max if worst == "max" else min)(got, key=lambda x: x[0])
        corner = re.split(r"\s", where)[0]
        print("| %s | %s | %.4g | %s | %s bench, %s, commit %s |" % (words, row, v, where, bench, corner, commit))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
