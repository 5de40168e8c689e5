"""Datasheet tables"""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import datasheet as ds  # noqa: E402
import results_table as rt  # noqa: E402

CONFIGS = {"megdel": [
    {"name": "spe", "figure": "loop.spe_ps", "max": 30, "unit": "ps"},
    {"name": "tap_spacing", "figure": "taps.spacing_err_pct", "max": 4},
    {"name": "rj", "figure": "noise.rj_ps", "max": 8},
    {"name": "static_phase_error", "figure": "loop.spe_ps", "max": 30},
    {"name": "pd_power", "figure": "pd.power_uw", "max": 200, "unit": "uW"},
]}


@pytest.fixture(autouse=True)
def no_drawn_cells(monkeypatch):
    monkeypatch.setattr(rt, "DRAWN", {})


def values(*rows):
    out = {}
    for name, where, v in rows:
        out.setdefault(name, []).append((v, where, "schematic"))
    return out


@pytest.mark.parametrize("order", [1, -1])
def test_spread_in_both_orders(order):
    got = [(4.2, "tt", ""), (9.5, "ss_hot", ""), (1.0, "ff_cold", "")][::order]
    assert ds.spread(got) == (1.0, 4.2, 9.5)


def test_two_values_at_tt_leave_typical_open():
    assert ds.spread([(1.0, "tt temp=-40", ""), (2.0, "tt temp=125", "")]) == (1.0, None, 2.0)


def test_electrical_row(tmp_path):
    text = ds.electrical("abc1234", values(("spe", "tt", 2.5), ("spe", "fs_hot", 7.0)), CONFIGS,
                         ["spe", "tap_spacing"], {"megdel:spec:tap_spacing": "not built"})
    assert "| spe | 2.5 | 2.5 | 7 | <= 30 | schematic | loop bench, tt, fs_hot, commit abc1234 |" in text
    assert "| tap_spacing | not measured (pending) |" in text


def test_budget_from_worst_inputs():
    # spe 2 ps, spacing 1 %, rj 1 ps at 150 MHz: dj = 1.5 + 33.333 = 34.833, tj = 34.833 + 14.069 = 48.902
    v = values(("static_phase_error", "tt", 0.5), ("static_phase_error", "ss_hot", 2.0),
               ("tap_spacing", "tt", 1.0), ("rj", "tt", 1.0), ("rj", "ff_cold", 0.2))
    text = ds.budget("abc1234", v)
    assert "| deterministic jitter, pk-pk | 34.83 |" in text
    assert "| 48.90 |" in text


def test_budget_names_what_is_missing():
    text = ds.budget("abc1234", values(("static_phase_error", "tt", 2.0)))
    assert "not computed" in text and "random jitter" in text


def test_area_of_a_known_netlist(tmp_path):
    (tmp_path / "a.sp").write_text(
        ".subckt pd a b\nXm1 a b a a sg13_lv_nmos w=1u l=0.5u\n.ends pd\n"
        ".subckt inner a p=2u\nXm a a a a sg13_lv_pmos w={p} l=0.5u m=2\nXc a 0 cap_cmim w=10u l=10u\n.ends inner\n"
        ".subckt megdel_core a\nXp a a pd\nXi1 a inner\nXi2 a inner p=1u\n.ends megdel_core\n")
    subs = ds.read_subcircuits([str(tmp_path / "a.sp")])
    # pd box (1 + 1) x (0.5 + 1.5) = 4 um2; inner with p=2u: 2 x (3 x 2) = 12 plus 100 of MIM
    assert ds.block_areas(subs, "pd")["mos"] == pytest.approx(4.0)
    assert ds.block_areas(subs, "inner") == pytest.approx({"mos": 12.0, "passive": 100.0})
    assert ds.block_areas(subs, "inner", {"p": "1u"})["mos"] == pytest.approx(8.0)
    # the detector drawn at 40 um2 is 10 boxes; inner: (12 + 8) x 10 + 200 = 400
    text = ds.area("abc1234", {}, {"pd.area_um2": 40.0}, subs)
    assert "| inner | 2 | 20.0 | 200.0 | 400 |" in text


def test_unknown_parameter_fails(tmp_path):
    (tmp_path / "a.sp").write_text(".subckt x a\nXm a a a a sg13_lv_nmos w={q} l=1u\n.ends x\n")
    with pytest.raises(ValueError):
        ds.block_areas(ds.read_subcircuits([str(tmp_path / "a.sp")]), "x")


def test_missing_markers_fail(tmp_path):
    with pytest.raises(SystemExit):
        ds.replace_block("no markers here", "BUDGET", "x")


def test_area_needs_the_drawn_figure(tmp_path):
    (tmp_path / "a.sp").write_text(".subckt pd a\nXm a a a a sg13_lv_nmos w=1u l=1u\n.ends pd\n")
    with pytest.raises(SystemExit):
        ds.area("abc1234", {}, {}, ds.read_subcircuits([str(tmp_path / "a.sp")]))
