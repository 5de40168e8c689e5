"""The cp bench's charge figures on a stand-in pump with known currents."""
import os

import pytest

from stub_bench import run_on_stubs

HERE = os.path.dirname(os.path.abspath(__file__))
BENCH = os.path.join(HERE, "..", "benches", "cp.sp")
STUB = os.path.join(HERE, "cases", "cp_stub.sp")
W0 = 3.3333e-9


def run_bench(tmp_path, iup, idn):
    """Run the bench's own deck on the stand-in pump and return its figures."""
    print("running the cp bench on a stand-in pump: up %g A, dn %g A" % (iup, idn))
    return run_on_stubs(BENCH, STUB, tmp_path, {"iup": iup, "idn": idn}, "cp")


def check_charges(f, iup, idn):
    assert f["returncode"] == 0, f["stdout"][-2000:]
    relay = iup * W0 * 1e15
    assert f["c_lf_pf"] == pytest.approx(20.0, rel=0.01)
    assert f["i_track_b7_na"] == pytest.approx(iup * 1e9, rel=1e-3)
    assert f["q_relay_fc"] == pytest.approx(relay, rel=0.01)
    assert f["q_up_fc"] == pytest.approx(-iup * W0 * 1e15, rel=0.01)
    assert f["q_dn_fc"] == pytest.approx(idn * W0 * 1e15, rel=0.01)
    assert f["qcyc_up_fc"] == pytest.approx(0.0, abs=0.005 * relay)
    assert f["qcyc_dn_fc"] == pytest.approx((idn - iup) * W0 * 1e15, abs=0.005 * relay)
    assert f["qcyc_ac"] == pytest.approx((idn - iup) * W0 / 2 * 1e18, abs=0.005 * relay * 1e3)
    assert f["qcyc_pct"] == pytest.approx(abs(idn - iup) / iup / 2 * 100, abs=0.5)


def test_dn_stronger(tmp_path):
    check_charges(run_bench(tmp_path, 100e-9, 120e-9), 100e-9, 120e-9)


def test_up_stronger(tmp_path):
    check_charges(run_bench(tmp_path, 120e-9, 100e-9), 120e-9, 100e-9)


def test_dead_pump_fails(tmp_path):
    """With no current there is no loop capacitance to measure, so the run must fail."""
    f = run_bench(tmp_path, 0.0, 0.0)
    assert f["returncode"] != 0
    assert "the pump does not drive the loop capacitor" in f["stdout"]
    assert "qcyc_pct" not in f
