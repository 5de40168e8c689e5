"""ngspice output streams of the bench runs"""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "common"))
import blocks  # noqa: E402
import spice  # noqa: E402

# A note on stderr in the middle of an echoed line, as ngspice writes one during gmin stepping
NOISE = "\n".join([
    "printf 'cp tr'",
    "printf 'Note: Starting dynamic gmin stepping\\n' >&2",
    "printf 'ack = 2.5\\n'",
    "",
])


def echo_deck(extra):
    return "\n".join(["stream test", "v1 x 0 1", "r1 x 0 1k", ".control", "op",
                      'echo "cp a = 1.5"', extra, 'echo "cp b = 3"', ".endc", ".end", ""])


def test_note_on_stderr_stays_out_of_echoed_values(tmp_path):
    (tmp_path / "noise.sh").write_text(NOISE)
    out = spice.run(echo_deck("shell sh noise.sh"), str(tmp_path), "streams")
    assert blocks.echo_values(out, "cp") == {"a": 1.5, "track": 2.5, "b": 3.0}
    assert "gmin stepping" not in out
    assert "gmin stepping" in (tmp_path / "streams.err").read_text()
    assert "cp a = 1.5" in (tmp_path / "streams.log").read_text()


def test_joined_streams_would_garble_the_value():
    # what the two streams gave when they shared one file
    with pytest.raises(spice.SimError):
        blocks.echo_values("cp trNote: Starting dynamic gmin stepping\nack = 2.5\n", "cp")


def test_error_on_stderr_fails_the_run(tmp_path):
    (tmp_path / "fail.sh").write_text("printf 'Error: no such vector\\n' >&2\n")
    with pytest.raises(spice.SimError, match="no such vector"):
        spice.run(echo_deck("shell sh fail.sh"), str(tmp_path), "fails")


def test_check_output_reads_both_streams():
    spice.check_output("ok", "cp a = 1\n", "Note: Starting dynamic gmin stepping\n")
    with pytest.raises(spice.SimError):
        spice.check_output("bad", "cp a = 1\n", "Error: singular matrix\n")
    with pytest.raises(spice.SimError):
        spice.check_output("bad", "Error: singular matrix\n", "")
    with pytest.raises(spice.SimError):
        spice.check_output("cut", "tran simulation interrupted\n", "")


def test_stop_condition_on_either_stream_ends_a_run_cleanly():
    spice.check_output("stop", "tran simulation interrupted\n", "condition met: stop when v(x) > 0.5\n")
    spice.check_output("stop", "condition met: stop when v(x) > 0.5\ntran simulation interrupted\n", "")


def test_run_folder_setup_is_left_alone_once_written(tmp_path, monkeypatch):
    # parallel parts share a folder: a second run must not rewrite the file another ngspice reads
    (tmp_path / "kit" / "ihp-sg13g2").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    folder = tmp_path / "run"
    spice.prepare(str(folder))
    init = folder / ".spiceinit"
    text = init.read_text()
    assert text.count("osdi ") == len(spice.OSDI) and "num_threads=1" in text
    os.utime(init, (1, 1))
    spice.prepare(str(folder))
    assert init.stat().st_mtime == 1 and init.read_text() == text
    assert [p.name for p in folder.iterdir()] == [".spiceinit"]
