"""A bench deck run on stand-in cells"""
import re
import shutil
import subprocess

import pytest


def run_on_stubs(bench, stub, folder, params, label, drop=()):
    """Run BENCH's own deck with STUB in place of the cells and PARAMS set, leaving out its lines
    that begin with one of DROP; return its figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    lines = open(bench).read().split("\n")
    body = [line for line in lines[1:] if not any(line.startswith(d) for d in drop)]
    # the parameters follow the stand-ins, so they override the stand-ins' own defaults
    header = [".include %s" % stub, ".param vdd=1.2 " + " ".join("%s=%g" % kv for kv in params.items())]
    deck = folder / ("%s_stub_run.sp" % label)
    deck.write_text("\n".join([lines[0]] + header + body))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=600)
    figures = {"returncode": run.returncode, "stdout": run.stdout}
    for line in run.stdout.splitlines():
        m = re.match(r"^(\w+) = (\S+)$", line.strip())
        if m:
            figures[m.group(1)] = float(m.group(2))
    return figures
