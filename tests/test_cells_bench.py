"""The cells bench's sampler figures on stand-in cells with known edges."""
import os
import re
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCH = os.path.join(HERE, "..", "benches", "cells.sp")
STUB = os.path.join(HERE, "cases", "cells_stub.sp")

# four samplers, each with su glitches at two clk_ctl rises and a double glitch on sd
GLITCHES = 4 * (1 + 1 + 2)


def run_bench(tmp_path, qsu, qshs, ckamp=1):
    """Run the bench's own deck on the stand-ins and return its figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    lines = open(BENCH).read().split("\n")
    header = [".param vdd=1.2 qsu=%g qshs=%g ckamp=%g" % (qsu, qshs, ckamp), ".include %s" % STUB]
    deck = tmp_path / "cells_stub_run.sp"
    deck.write_text("\n".join([lines[0]] + header + lines[1:]))
    print("running the cells bench on stand-ins: su at %g ps, shs at %g ps, clk_ctl x%g" % (qsu * 1e12, qshs * 1e12, ckamp))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    figures = {"returncode": run.returncode, "stdout": run.stdout}
    for line in run.stdout.splitlines():
        m = re.match(r"^(\w+) = (\S+)$", line.strip())
        if m:
            figures[m.group(1)] = float(m.group(2))
    return figures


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
