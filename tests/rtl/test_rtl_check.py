"""Control logic checks: Icarus reset test and latch-free synthesis."""
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "rtl_check.sh"


def run_check(rtl_dir, build_dir):
    result = subprocess.run(["bash", str(SCRIPT), str(rtl_dir), str(build_dir)],
                            capture_output=True, text=True, timeout=600)
    return result.returncode, result.stdout + result.stderr


def copy_rtl(tmp_path):
    target = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", target)
    return target


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} not found in {path.name}"
    path.write_text(text.replace(old, new, 1))


def test_rtl_passes(tmp_path):
    code, log = run_check(ROOT / "rtl", tmp_path / "build")
    print(log)
    assert code == 0
    assert "reset_tb: PASS" in log
    assert "rtl_check: no latch" in log
    assert log.rstrip().endswith("rtl_check: PASS")


def test_flop_without_reset_fails(tmp_path):
    # drop the gear's reset value: gear stays unknown until the ladder first sets it
    rtl = copy_rtl(tmp_path)
    edit(rtl / "megdel_sequencer.sv",
         "      preset <= TO_FAST;\n      gear   <= GEAR_32;\n      count  <= 4'd0;\n    end else if (release_now)",
         "      preset <= TO_FAST;\n      count  <= 4'd0;\n    end else if (release_now)")
    code, log = run_check(rtl, tmp_path / "build")
    assert code != 0
    assert "unknown output" in log
    assert "rtl_check: FAIL (reset test)" in log


def test_latch_fails(tmp_path):
    # an incomplete combinational assignment makes a latch on the search's finish
    rtl = copy_rtl(tmp_path)
    edit(rtl / "megdel_search.sv",
         "    finish      = busy && !force_band && phase == 2'd3 && bit_index == 2'd0;",
         "    if (busy) finish = !force_band && phase == 2'd3 && bit_index == 2'd0;")
    edit(rtl / "megdel_search.sv",
         "  // close a step on its third vote\n  always_comb begin",
         "  // close a step on its third vote\n  always @* begin")
    code, log = run_check(rtl, tmp_path / "build")
    assert code != 0
    assert "latch" in log.lower()
    assert "rtl_check: FAIL" in log


def test_missing_sources_fail(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    code, log = run_check(empty, tmp_path / "build")
    assert code != 0
    assert "no SystemVerilog sources" in log
