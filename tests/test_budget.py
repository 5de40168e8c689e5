"""Jitter budget against hand-computed cases"""
import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.budget import jitter_budget, q_factor  # noqa: E402

CASES = json.loads((ROOT / "tests" / "cases" / "budget_cases.json").read_text())


@pytest.mark.parametrize("case", CASES["cases"], ids=lambda case: case["name"])
def test_hand_computed(case):
    got = jitter_budget(**case["inputs"])
    for name, expected in case["expected"].items():
        assert math.isclose(got[name], expected, abs_tol=CASES["tolerance_ps"]), (name, got[name])


def test_q_at_known_ratios():
    # tables of the normal distribution: Q(1e-12) = 7.034, Q(1e-9) = 5.998, Q(0.1587) = 1.000
    assert q_factor(1e-12) == pytest.approx(7.034, abs=0.001)
    assert q_factor(1e-9) == pytest.approx(5.998, abs=0.001)
    assert q_factor(0.158655) == pytest.approx(1.0, abs=0.001)


def test_terms_scale_apart():
    # doubling the static phase error doubles only its term: 0.75*6 = 4.5 against 0.75*3 = 2.25
    low = jitter_budget(150e6, 3.0, 1.0, 0.0)
    high = jitter_budget(150e6, 6.0, 1.0, 0.0)
    assert high["dj_spe_ps"] == pytest.approx(2 * low["dj_spe_ps"])
    assert high["dj_taps_ps"] == pytest.approx(low["dj_taps_ps"])
    # the tap term follows the stage: 4*0.01*1666.667 = 66.667 at 75 MHz, twice 33.333 at 150 MHz
    assert jitter_budget(75e6, 0, 1.0, 0)["dj_taps_ps"] == pytest.approx(66.667, abs=0.001)


@pytest.mark.parametrize("inputs", [
    {"f_ref_hz": 0, "spe_ps": 1, "spacing_err_pct": 1, "rj_ps": 1},
    {"f_ref_hz": 150e6, "spe_ps": -1, "spacing_err_pct": 1, "rj_ps": 1},
    {"f_ref_hz": 150e6, "spe_ps": float("nan"), "spacing_err_pct": 1, "rj_ps": 1},
    {"f_ref_hz": 150e6, "spe_ps": "2", "spacing_err_pct": 1, "rj_ps": 1},
    {"f_ref_hz": 150e6, "spe_ps": 1, "spacing_err_pct": 1, "rj_ps": 1, "ber": 0.7},
])
def test_garbled_input_fails(inputs):
    with pytest.raises(ValueError):
        jitter_budget(**inputs)


def test_missing_input_fails():
    with pytest.raises(TypeError):
        jitter_budget(150e6, 1.0, 1.0)


def test_bench_flags_a_wrong_hand_value():
    sys.path.insert(0, str(ROOT / "benches"))
    from budget import check_case
    case = json.loads(json.dumps(CASES["cases"][0]))
    assert check_case(case, CASES["tolerance_ps"]) == []
    case["expected"]["tj_ps"] += 0.05
    assert len(check_case(case, CASES["tolerance_ps"])) == 1
