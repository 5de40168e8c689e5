"""The taps bench's lock search and spacing figure on stand-in stages with known delays."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from stub_bench import run_on_stubs  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
BENCH = os.path.join(HERE, "..", "benches", "taps.sp")
STUB = os.path.join(HERE, "cases", "taps_stub.sp")

# conductance per volt of vctrl (S/V): a stage of 3 ln 2 x 1 pF / (g vctrl) is T/8 at 0.55 V
GAIN = 3 * math.log(2) * 1e-12 / (6.6667e-9 / 8 * 0.55)

# With equal stages the stand-ins read up to 0.18 % of T/8 on the bench's 50 ps steps, and a
# stage's delay goes as 1/k only to about 6 %, because its input edge comes from its neighbour
TOLERANCE = 0.5


def factors(errors):
    """Conductance factors of stages 1 to 8 whose delays are ERRORS (% of T/8, adding up to
    zero) long or short of equal stages: a stage's delay goes as 1/k."""
    return {"k%d" % (k + 1): 1 / (1 + e / 100) for k, e in enumerate(errors)}


def run_bench(tmp_path, errors, gain=GAIN, dead=False):
    """Run the bench's own deck with the stand-in line whose stage k is ERRORS[k - 1] % of T/8
    long or short, and return its figures. DEAD stops stage 5 (no conductance)."""
    print("running the taps bench on stand-ins: stage errors %s %% of T/8, gain %.4g A/V%s"
          % (errors, gain, ", stage 5 dead" if dead else ""))
    table = factors(errors)
    if dead:
        table["k5"] = 0
    return run_on_stubs(BENCH, STUB, tmp_path, dict(g=gain, **table), "taps",
                        drop=(".include analog/dline.sp",))


def check_locked(f):
    assert f["returncode"] == 0, f["stdout"][-3000:]
    assert f["lock_err_ps"] < 0.2


def test_worst_late_stage(tmp_path):
    """+6 % on stage 1, -7 % on stage 5: the worst is 7 % between tap4 and tap5."""
    f = run_bench(tmp_path, [6, 0, 0, 0, -7, 0, 0, 1])
    check_locked(f)
    assert f["spacing_err_pct"] == pytest.approx(7, abs=TOLERANCE)
    assert f["spacing_worst_stage"] == 4


def test_worst_early_stage(tmp_path):
    """The same errors the other way round: the worst is 7 % between tap0 and tap1."""
    f = run_bench(tmp_path, [-7, 0, 0, 0, 6, 0, 0, 1])
    check_locked(f)
    assert f["spacing_err_pct"] == pytest.approx(7, abs=TOLERANCE)
    assert f["spacing_worst_stage"] == 0


def test_half_the_error(tmp_path):
    f = run_bench(tmp_path, [3, 0, 0, 0, -3.5, 0, 0, 0.5])
    check_locked(f)
    assert f["spacing_err_pct"] == pytest.approx(3.5, abs=TOLERANCE)


def test_dead_stage_fails(tmp_path):
    """A stage that never switches leaves tap8 without an edge: no figure."""
    f = run_bench(tmp_path, [0] * 8, dead=True)
    assert f["returncode"] != 0
    assert "spacing_err_pct" not in f
    assert "error:" in f["stdout"]


def test_lock_out_of_reach_fails(tmp_path):
    """A line that reaches T only far above the control window gives no figure."""
    f = run_bench(tmp_path, [0] * 8, gain=GAIN / 3)
    assert f["returncode"] != 0
    assert "spacing_err_pct" not in f
    assert "outside the window" in f["stdout"]

