"""The cells bench's sampler figures on stand-in cells with known edges."""
import os

import pytest

from stub_bench import run_on_stubs

HERE = os.path.dirname(os.path.abspath(__file__))
BENCH = os.path.join(HERE, "..", "benches", "cells.sp")
STUB = os.path.join(HERE, "cases", "cells_stub.sp")

# four samplers, each with su glitches at two clk_ctl rises and a double glitch on sd
GLITCHES = 4 * (1 + 1 + 2)


def run_bench(tmp_path, qsu, qshs, ckamp=1):
    """Run the bench's own deck on the stand-ins and return its figures."""
    print("running the cells bench on stand-ins: su at %g ps, shs at %g ps, clk_ctl x%g" % (qsu * 1e12, qshs * 1e12, ckamp))
    # the stand-ins hold the line too, so the bench's own include of it is left out
    return run_on_stubs(BENCH, STUB, tmp_path, {"qsu": qsu, "qshs": qshs, "ckamp": ckamp}, "cells",
                        drop=(".include analog/dline.sp",))


def check_samplers(f):
    assert f["returncode"] == 0, f["stdout"][-2000:]
    assert f["tsamp_glitches"] == GLITCHES
    assert f["tsamp_clk_q_min_ps"] == pytest.approx(150, abs=2)
    assert f["tsamp_clk_q_max_ps"] == pytest.approx(850, abs=2)
    assert f["tsamp_ok"] == 0
    assert "ERROR: sdd changed with no clk_ctl rise in the 3 ns before it" in f["stdout"]


def test_earliest_on_su(tmp_path):
    check_samplers(run_bench(tmp_path, 150e-12, 850e-12))


def test_earliest_on_shs(tmp_path):
    check_samplers(run_bench(tmp_path, 850e-12, 150e-12))


def test_stopped_clock_fails(tmp_path):
    """With clk_ctl standing still no sampler figure may be printed."""
    f = run_bench(tmp_path, 150e-12, 850e-12, ckamp=0)
    assert "ERROR: clk_ctl a rose 0 times" in f["stdout"]
    assert "tsamp_glitches" not in f
    assert "tsamp_clk_q_max_ps" not in f
    assert f["tsamp_ok"] == 0
