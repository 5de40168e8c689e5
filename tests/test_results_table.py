"""README results table"""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import results_table as rt  # noqa: E402

CONFIGS = {"megdel": [
    {"name": "spe", "figure": "loop.spe_ps", "max": 30},
    {"name": "spe_stretch", "figure": "loop.spe_ps", "max": 10, "stretch": True},
    {"name": "f_high", "figure": "bands.f_high_mhz", "min": 150},
    {"name": "window", "figure": "cells.lost_after_ns", "min": 600, "max": 2000},
    {"name": "bw", "figure": "model.bw_min_pct", "min": 1.6667},
    {"name": "step", "figure": "loop.step_match_pct", "max": 20},
    {"name": "offset", "figure": "pd.decision_offset_ps", "max": 15},
]}
LOCKED = ["spe", "spe_stretch", "f_high", "bw", "step"]


@pytest.fixture(autouse=True)
def no_drawn_cells(monkeypatch):
    monkeypatch.setattr(rt, "DRAWN", {})


def write_csv(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join("%s\n" % r for r in rows))
    return str(path)


def line_of(text, row):
    hits = [line for line in text.splitlines() if "| %s |" % row in line]
    assert len(hits) == 1, text
    return hits[0]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(tmp_path, order):
    rows = ["spe,tt,4.2,ps,schematic", "spe,ss_hot,9.5,ps,schematic",
            "f_high,tt,190,MHz,schematic", "f_high,ss_hot,151,MHz,schematic",
            "window,tt,1100,ns,schematic", "window,ss_hot,1900,ns,schematic", "window,ff_cold,750,ns,schematic"]
    values = rt.read_values([write_csv(tmp_path / "v.csv", rows[::order])])
    text = rt.table("abc1234", values, CONFIGS, LOCKED, {})
    assert "| 9.5 | ss_hot |" in line_of(text, "spe")
    assert "| 151 | ss_hot |" in line_of(text, "f_high")
    assert "| 1900 | ss_hot |" in line_of(text, "window")
    assert "<= 30, stretch <= 10" in line_of(text, "spe")
    assert "spe_stretch" not in text


def test_made_by_and_run(tmp_path):
    rows = ["spe,ss_hot,9.5,ps,schematic", "bw,tt,3.1,%,", "step,tt,12,%,schematic",
            "offset,tt,2.5,ps,extracted", "f_high,ss_hot,182,MHz,schematic"]
    values = rt.read_values([write_csv(tmp_path / "v.csv", rows)])
    text = rt.table("abc1234", values, CONFIGS, LOCKED, {})
    assert "| schematic | loop bench, ss_hot, commit abc1234 |" in line_of(text, "spe")
    assert "| model | model bench, tt, commit abc1234 |" in line_of(text, "bw")
    assert "| schematic and model |" in line_of(text, "step")
    assert "| extracted layout |" in line_of(text, "offset")
    assert "| delay stage schematic (no wire estimate inside the stage) |" in line_of(text, "f_high")


def test_unmeasured_rows_say_so(tmp_path):
    values = rt.read_values([write_csv(tmp_path / "v.csv", ["spe,tt,4.2,ps,schematic", "f_high,tt,,MHz,schematic"])])
    text = rt.table("abc1234", values, CONFIGS, LOCKED, {"megdel:spec:bw": "model bench not built"})
    assert "not measured (pending)" in line_of(text, "bw")
    assert "| not measured |" in line_of(text, "step")
    assert "no figure at tt" in line_of(text, "f_high")


@pytest.mark.parametrize("content", [
    "",
    "row,where,value,unit,netlist\n",
    "row,corner,value\nspe,tt,4.2\n",
    "row,where,value,unit,netlist\nspe,tt,4.2ps,ps,schematic\n",
])
def test_missing_or_garbled_input_fails(tmp_path, content):
    path = tmp_path / "v.csv"
    path.write_text(content)
    with pytest.raises(SystemExit):
        rt.read_values([str(path)])


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        rt.read_values([str(tmp_path / "absent.csv")])


def test_readme_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("intro\n%s\nold table\n%s\nafter\n" % (rt.BEGIN, rt.END))
    rt.write_readme(str(readme), "| new |")
    assert readme.read_text() == "intro\n%s\n| new |\n%s\nafter\n" % (rt.BEGIN, rt.END)
    readme.write_text("no markers here\n")
    with pytest.raises(SystemExit):
        rt.write_readme(str(readme), "| new |")


def test_project_configuration_reads():
    configs = rt.configurations()
    names = [r["name"] for rows in configs.values() for r in rows]
    assert "lock_typical" in names and "static_phase_error" in names
    assert "lock_typical" in rt.locked_row_names()


def test_detector_table_sets_views_side_by_side(tmp_path):
    configs = {"pd": [{"name": "offset", "figure": "pd.decision_offset_ps", "min": -1, "max": 1},
                      {"name": "sign", "figure": "pd.wrong_decisions", "max": 0}]}
    drawn = rt.read_values([write_csv(tmp_path / "x.csv", [
        "offset,tt,0.4,ps,extracted", "offset,ss_hot,-0.9,ps,extracted", "sign,tt,0,,extracted"])])
    schematic = rt.read_values([write_csv(tmp_path / "s.csv", [
        "offset,tt,0.2,ps,schematic", "offset,ff_cold,0.7,ps,schematic"])])
    text = rt.detector_table("abc1234", drawn, schematic, "schematic runs, commit 0000001", configs)
    line = line_of(text, "offset")
    assert "| -0.9 (ss_hot, commit abc1234) |" in line
    assert "| 0.7 (ff_cold, schematic runs, commit 0000001) |" in line
    assert line_of(text, "sign").endswith("| not measured |")


def test_detector_table_matches_views_by_figure(tmp_path):
    configs = {"pd": [{"name": "drawn_sign", "figure": "pd.wrong_decisions", "max": 0}],
               "megdel": [{"name": "sign", "figure": "pd.wrong_decisions", "max": 0}]}
    drawn = rt.read_values([write_csv(tmp_path / "x.csv", ["drawn_sign,tt,0,,extracted"])])
    schematic = rt.read_values([write_csv(tmp_path / "s.csv", ["sign,ss_hot,2,,schematic", "sign,tt,0,,schematic"])])
    text = rt.detector_table("abc1234", drawn, schematic, "schematic runs", configs)
    assert "| 2 (ss_hot, schematic runs) |" in line_of(text, "drawn_sign")


def test_drawn_cell_named_in_the_view(monkeypatch, tmp_path):
    monkeypatch.setattr(rt, "DRAWN", {("megdel", "loop"): ["pd"], ("other", "bands"): ["rx"]})
    values = rt.read_values([write_csv(tmp_path / "v.csv", ["spe,tt,4.2,ps,schematic", "f_high,tt,190,MHz,schematic"])])
    text = rt.table("abc1234", values, CONFIGS, LOCKED, {})
    assert "| schematic, pd extracted | loop bench" in line_of(text, "spe")
    assert "inside the stage) | bands bench" in line_of(text, "f_high")
    assert "rx" not in line_of(text, "f_high")


def test_project_drawn_benches():
    drawn = rt.drawn_benches()
    assert drawn[("megdel", "loop")] == ["pd", "tload"]
    assert drawn[("megdel", "pd")] == ["pd", "tload"]
    assert drawn[("pd", "pd")] == ["dlbias", "dstage", "ibias", "pd", "tload"]
    assert ("megdel", "logic") not in drawn and ("megdel", "budget") not in drawn
