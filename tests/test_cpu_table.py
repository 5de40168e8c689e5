"""CPU-minutes of a sign-off run"""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import cpu_table  # noqa: E402


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_sums_python_and_deck_runs_and_lists_silent_ones(tmp_path):
    # a Python bench logs each ngspice run, a deck its analysis time, a third run logs neither
    write(tmp_path / "spec/loop/tt/command.log",
          "# settle: ngspice ended after 5.2 CPU-minutes\n# step: ngspice ended after 12.6 CPU-minutes\n")
    write(tmp_path / "spec/taps/tt_sample_1/run.log", "Total analysis time (seconds) = 90\n")
    write(tmp_path / "spec/taps/tt_sample_2/run.log", "Total analysis time (seconds) = 30\n")
    write(tmp_path / "spec/flow/tt/run.log", "flow: routed\n")
    write(tmp_path / "faults/lf/run/spec/model/tt/command.log",
          "# lag: ngspice ended after 1.0 CPU-minutes\n")
    rows = {(p, b): (n, total, big, missing)
            for p, b, n, total, big, missing in cpu_table.table(str(tmp_path))}
    assert rows[("spec", "loop")][0] == 1
    assert rows[("spec", "loop")][1] == pytest.approx(17.8)
    assert rows[("spec", "taps")][1] == 2.0
    assert rows[("spec", "taps")][2] == (1.5, "tt_sample_1")
    assert rows[("spec", "flow")][3] == ["tt"]
    assert rows[("fault lf", "model")][1] == 1.0
