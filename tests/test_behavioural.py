"""Behavioural loop view with the control RTL"""
import os
import re
import subprocess

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def test_behavioural_loop_locks():
    p = subprocess.run(["bash", "benches/behavioural/run.sh"], cwd=ROOT, capture_output=True,
                       text=True, timeout=900)
    assert p.returncode == 0, p.stdout + p.stderr
    m = re.search(r"t_lock_ns = ([0-9.eE+-]+)", p.stdout)
    assert m, p.stdout
    t_lock = float(m.group(1))
    # lock flag within the 200-cycle cold-start budget at 150 MHz (1333 ns)
    assert 0 < t_lock < 1333
