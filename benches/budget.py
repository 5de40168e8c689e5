#!/usr/bin/env python3
"""Jitter budget bench"""
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.budget import jitter_budget  # noqa: E402

CASES = ROOT / "tests" / "cases" / "budget_cases.json"


def check_case(case, tolerance):
    """Names of the figures that miss the case's hand-computed values."""
    got = jitter_budget(**case["inputs"])
    missed = []
    for name, expected in case["expected"].items():
        if name not in got:
            raise KeyError("budget gives no %s" % name)
        if not math.isclose(got[name], expected, abs_tol=tolerance):
            missed.append("%s %.4f, hand %.4f" % (name, got[name], expected))
    return missed


def main():
    data = json.loads(CASES.read_text())
    cases = data["cases"]
    if not cases:
        raise SystemExit("budget: no cases in %s" % CASES.name)
    tolerance = float(data["tolerance_ps"])
    failures = 0
    for case in cases:
        missed = check_case(case, tolerance)
        print("# budget: %s: %s" % (case["name"], "; ".join(missed) if missed else "as by hand"))
        failures += bool(missed)
    print("cases = %d" % len(cases))
    print("failures = %d" % failures)


if __name__ == "__main__":
    main()
