"""Logic bench: result counting and loop measures"""
import importlib.util
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
import measures  # noqa: E402

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

PS = 1e-12


def junit(path, cases):
    """A cocotb-style JUnit file; cases map a name to passed, failure, error or skipped."""
    rows = []
    for name, outcome in cases.items():
        inner = "" if outcome == "passed" else "<%s message='x' />" % outcome
        rows.append("<testcase classname='logic_cases' name='%s' time='0.1'>%s</testcase>" % (name, inner))
    path.write_text("<?xml version='1.0'?><testsuites><testsuite name='logic_cases'>%s</testsuite></testsuites>"
                    % "".join(rows))
    return path


# ---- counting

def test_suite_lists_its_tests():
    names = logic_bench.expected_tests(ROOT / "tests" / "logic" / "logic_cases.py")
    assert len(names) >= 8
    assert len(set(names)) == len(names)
    for name in logic_bench.BELOW_RANGE_TESTS:
        assert name in names
    assert "load_params" not in names


def test_counts_known_answer(tmp_path):
    expected = ["cold_start_75", "cold_start_150", "below_range_half_rate", "below_range_edge", "above_range_edge"]
    xml = junit(tmp_path / "r.xml", {"cold_start_75": "passed", "cold_start_150": "failure",
                                      "below_range_half_rate": "passed", "below_range_edge": "passed",
                                      "above_range_edge": "error"})
    result = logic_bench.summarize(logic_bench.read_results(xml), expected)
    assert (result["tests"], result["failures"], result["below_range_flagged"]) == (5, 2, 1)
    assert result["failed"] == ["cold_start_150", "above_range_edge"]


@pytest.mark.parametrize("half,edge,flag", [("passed", "failure", 0), ("failure", "passed", 0),
                                            ("skipped", "passed", 0), ("passed", "passed", 1)])
def test_below_range_needs_both(tmp_path, half, edge, flag):
    expected = ["below_range_half_rate", "below_range_edge"]
    xml = junit(tmp_path / "r.xml", {"below_range_half_rate": half, "below_range_edge": edge})
    result = logic_bench.summarize(logic_bench.read_results(xml), expected)
    assert result["below_range_flagged"] == flag
    assert result["failures"] == 2 - [half, edge].count("passed")


def test_missing_test_is_a_failure(tmp_path):
    expected = ["cold_start_75", "below_range_half_rate", "below_range_edge"]
    xml = junit(tmp_path / "r.xml", {"cold_start_75": "passed", "below_range_half_rate": "passed"})
    result = logic_bench.summarize(logic_bench.read_results(xml), expected)
    assert result["failures"] == 1
    assert result["missing"] == ["below_range_edge"]
    assert result["below_range_flagged"] == 0


def test_skipped_is_a_failure(tmp_path):
    expected = ["cold_start_75", "below_range_half_rate"]
    xml = junit(tmp_path / "r.xml", {"cold_start_75": "skipped", "below_range_half_rate": "passed"})
    assert logic_bench.summarize(logic_bench.read_results(xml), expected)["failures"] == 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(logic_bench.ResultsError):
        logic_bench.read_results(tmp_path / "none.xml")


@pytest.mark.parametrize("text", ["<testsuites><testsuite>", "not xml at all",
                                  "<?xml version='1.0'?><testsuites><testsuite /></testsuites>",
                                  "<testsuites><testsuite><testcase /></testsuite></testsuites>"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "r.xml"
    path.write_text(text)
    with pytest.raises(logic_bench.ResultsError):
        logic_bench.read_results(path)


def test_unknown_test_fails(tmp_path):
    xml = junit(tmp_path / "r.xml", {"below_range_half_rate": "passed", "something_else": "passed"})
    with pytest.raises(logic_bench.ResultsError):
        logic_bench.summarize(logic_bench.read_results(xml), ["below_range_half_rate"])


# ---- measures

def test_last_exceed_known_answer():
    errors = [50 * PS, 0.0, 30 * PS, 10 * PS, -25 * PS, 5 * PS, 1 * PS]
    assert measures.last_exceed(errors, 1, 20 * PS) == 4
    assert measures.last_exceed(errors, 1, 40 * PS) == 0
    assert measures.last_exceed(errors, 0, 40 * PS) == 1
    assert measures.last_exceed([-e for e in errors], 1, 20 * PS) == 4


def test_settled_needs_both_signs_and_the_limit():
    errors = [15 * PS, -15 * PS] * 16
    ups = [False, True] * 16
    dns = [True, False] * 16
    assert measures.settled(errors, ups, dns, 32, 20 * PS)
    assert not measures.settled(errors, ups, dns, 32, 10 * PS)
    assert not measures.settled(errors, [False] * 32, dns, 32, 20 * PS)
    assert not measures.settled(errors, ups, [False] * 32, 32, 20 * PS)
    assert not measures.settled(errors[:31], ups[:31], dns[:31], 32, 20 * PS)


def test_worst_error_in_both_orders():
    assert measures.worst_error([1 * PS, -9 * PS, 4 * PS], 0) == pytest.approx(9 * PS)
    assert measures.worst_error([4 * PS, 9 * PS, -1 * PS], 0) == pytest.approx(9 * PS)
    assert measures.worst_error([4 * PS, 9 * PS, -1 * PS], 2) == pytest.approx(1 * PS)
    with pytest.raises(ValueError):
        measures.worst_error([1 * PS], 3)
