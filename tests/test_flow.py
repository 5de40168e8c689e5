"""The flow script's readers on reports with known contents."""
import importlib.util
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "flow", "run.py")

spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

REPORT_TEXT = """OpenROAD 26Q2
flow_report: setup_slack_ns = 0.4275
Warning: There is 1 unconstrained endpoint.
flow_report: hold_slack_ns = -0.0120
flow_report: slew_violations = 0
"""


def test_report_lines_read():
    print("reading a run's report lines")
    figures = flow.read_figures(REPORT_TEXT, ["setup_slack_ns", "hold_slack_ns"])
    assert figures["setup_slack_ns"] == 0.4275
    assert figures["hold_slack_ns"] == -0.012
    assert figures["slew_violations"] == 0


def test_missing_report_line_fails():
    print("a run without its hold figure must fail")
    with pytest.raises(flow.FlowError, match="hold_slack_ns"):
        flow.read_figures(REPORT_TEXT.replace("hold_slack_ns", "hold"), ["hold_slack_ns"])


def test_garbled_report_line_fails():
    print("a report line without a number must fail")
    with pytest.raises(flow.FlowError, match="number"):
        flow.read_figures("flow_report: power_mw = nan-ish\n", ["power_mw"])


@pytest.mark.parametrize("slow, fast", [(0.43, 1.22), (1.22, 0.43), (-0.2, 0.11), (0.11, -0.2)])
def test_worst_corner(slow, fast):
    print(f"worst of slow {slow} and fast {fast}")
    assert flow.worst([slow, fast]) == min(slow, fast)


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst([])


@pytest.mark.parametrize("slow, fast", [(1e30, 0.43), (0.43, 1e30)])
def test_untimed_corner_fails(slow, fast):
    print(f"a corner with no constrained path (slow {slow}, fast {fast}) must fail")
    with pytest.raises(flow.FlowError, match="timed no path"):
        flow.worst([slow, fast])


def test_nan_report_line_fails():
    with pytest.raises(flow.FlowError, match="not finite"):
        flow.read_figures("flow_report: setup_slack_ns = nan\n", ["setup_slack_ns"])


def test_route_violations_counted():
    print("three router violations in the case report, none in an empty one")
    with open(os.path.join(CASES, "flow_route_drc.rpt")) as handle:
        assert flow.count_route_violations(handle.read()) == 3
    assert flow.count_route_violations("") == 0


# A DRC database written by hand in KLayout's report format: two global density minima, one
# maximum and two spacing rules
DRC_CASE = """<?xml version='1.0' encoding='utf-8'?>
<report-database>
 <description>DRC case: two global density minima, one maximum and two spacing rules</description>
 <top-cell>megdel_ctrl</top-cell>
 <categories>
  <category>
   <name>M1.j</name>
   <description>5.16. M1.j: Min. global Metal1 density [%]: 35.00.</description>
  </category>
  <category>
   <name>AFil.g</name>
   <description>5.6. AFil.g: Min. global Activ density [%]: 35.00.</description>
  </category>
  <category>
   <name>M2.k</name>
   <description>5.17. M2.k: Max. global Metal2 density [%]: 60.00.</description>
  </category>
  <category>
   <name>M2.b</name>
   <description>M2.b : 5.17. M2.b: Min. Metal2 space = 0.21um</description>
  </category>
  <category>
   <name>Cnt.d</name>
   <description>Cnt.d : 6.1. Cnt.d: Min. Activ enclosure of Cont = 0.07um</description>
  </category>
 </categories>
 <items>
  <item>
   <category>'M1.j'</category>
   <cell>megdel_ctrl</cell>
   <multiplicity>1</multiplicity>
   <values>
    <value>text: 'Global Density Violation'</value>
    <value>text: 'ratio_percent     : 18.331'</value>
    <value>text: 'limit_percent     : 35.000 (min)'</value>
   </values>
  </item>
  <item>
   <category>'AFil.g'</category>
   <cell>megdel_ctrl</cell>
   <multiplicity>1</multiplicity>
   <values>
    <value>text: 'ratio_percent     : 20.428'</value>
   </values>
  </item>
  <item>
   <category>'M2.k'</category>
   <cell>megdel_ctrl</cell>
   <multiplicity>1</multiplicity>
  </item>
  <item>
   <category>'M2.b'</category>
   <cell>megdel_ctrl</cell>
   <multiplicity>1</multiplicity>
  </item>
  <item>
   <category>'M2.b'</category>
   <cell>megdel_ctrl</cell>
   <multiplicity>1</multiplicity>
  </item>
  <item>
   <category>'Cnt.d'</category>
   <cell>megdel_ctrl</cell>
   <multiplicity>3</multiplicity>
  </item>
 </items>
</report-database>"""


@pytest.fixture
def drc_case(tmp_path):
    path = tmp_path / "flow_drc.lyrdb"
    path.write_text(DRC_CASE)
    return path


def test_drc_markers_split(drc_case):
    print("the case database holds two global density minima and six other markers")
    other, density, ratios = flow.count_drc(drc_case)
    assert density == {"M1.j": 1, "AFil.g": 1}
    assert other == {"M2.k": 1, "M2.b": 2, "Cnt.d": 3}
    assert ratios == {"M1.j": 18.331, "AFil.g": 20.428}


def test_garbled_drc_database_fails(tmp_path):
    print("a cut DRC database must fail")
    text = DRC_CASE
    cut = tmp_path / "cut.lyrdb"
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(flow.FlowError, match="cannot be read"):
        flow.count_drc(cut)
    with pytest.raises(flow.FlowError, match="cannot be read"):
        flow.count_drc(tmp_path / "absent.lyrdb")


def test_drc_database_without_items_fails(tmp_path):
    empty = tmp_path / "empty.lyrdb"
    empty.write_text("<report-database><categories/></report-database>")
    with pytest.raises(flow.FlowError, match="no categories or items"):
        flow.count_drc(empty)


def test_lvs_mismatches_counted():
    print("two entries of five do not match")
    statuses = ["Match", "Mismatch", "MatchWithWarning", "NoMatch", "Match"]
    assert flow.count_lvs(statuses) == 2
    assert flow.count_lvs(["Match"] * 4) == 0


def test_empty_lvs_fails():
    with pytest.raises(flow.FlowError, match="empty"):
        flow.count_lvs([])


def test_unset_flow_home_fails():
    print("the script must stop at once without FLOW_HOME")
    env = {key: value for key, value in os.environ.items()
           if key not in ("FLOW_HOME", "SIGNOFF_CORNER")}
    result = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "FLOW_HOME is not set" in result.stdout
    assert " = " not in result.stdout


def test_second_run_stops(tmp_path):
    print("a run started while another holds the lock must stop before it removes anything")
    import fcntl

    build = os.path.join(HERE, "..", "build")
    os.makedirs(build, exist_ok=True)
    with open(os.path.join(build, "flow.lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        env = dict(os.environ, FLOW_HOME=str(tmp_path), PDK_ROOT=str(tmp_path))
        env.pop("SIGNOFF_CORNER", None)
        result = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "another flow run holds build/flow.lock" in result.stdout


def test_other_corner_measures_nothing():
    print("the sign-off run at ss_hot must stop without a figure and leave build/flow alone")
    env = dict(os.environ, SIGNOFF_CORNER="ss_hot")
    result = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "the run at ss_hot measures nothing" in result.stdout
    assert " = " not in result.stdout
