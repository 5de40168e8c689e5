"""Control RTL wrapper of the loop bench, in Icarus alone"""
import os
import re
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
PINS = re.compile(r"pins t=(\d+) preset=(\d+) gear=(\d+) band=(\d+) div=(\d+) lock=(\d) done=(\d)")


@pytest.fixture(scope="module")
def pins(tmp_path_factory):
    """Pin changes of the wrapper with band 3 forced, TEST = 100 and the pins held at v_mid."""
    folder = tmp_path_factory.mktemp("cosim")
    program = str(folder / "tb.vvp")
    rtl = sorted(os.path.join(ROOT, "rtl", f) for f in os.listdir(os.path.join(ROOT, "rtl")) if f.endswith(".sv"))
    sources = [os.path.join(ROOT, "tests", "cases", "ctrl_cosim_tb.sv"),
               os.path.join(ROOT, "benches", "common", "ctrl_cosim.sv")] + rtl
    subprocess.run(["iverilog", "-g2012", "-s", "ctrl_cosim_tb", "-o", program] + sources, check=True)
    out = subprocess.run(["vvp", "-n", program], capture_output=True, text=True, check=True).stdout
    rows = [m.groups() for m in map(PINS.match, out.splitlines()) if m]
    assert rows and "end t=3000" in out, out
    return [(int(t), p, g, int(b), d, int(lk), int(dn)) for t, p, g, b, d, lk, dn in rows]


def first(rows, test):
    hits = [r for r in rows if test(r)]
    assert hits, "no such pin change"
    return hits[0]


def test_forced_band_and_held_preset_from_the_start(pins):
    t, preset, gear, band, _, _, _ = first(pins, lambda r: r[3] != 0)
    assert t == 0 and preset == "10" and gear == "11" and band == 3


def test_release_within_four_clk_ctl_cycles(pins):
    # a release through two register crossings would come after about 170 ns
    t, _, gear, band, _, _, _ = first(pins, lambda r: r[1] == "00" and r[3] == 3)
    assert t < 4 * 13.33 + 5 and gear == "11"


def test_divide_ratios_follow_the_lock_flag_in_order(pins):
    t_lock = first(pins, lambda r: r[5] == 1)[0]
    t_div2 = first(pins, lambda r: r[4] == "01")[0]
    t_div4 = first(pins, lambda r: r[4] == "10")[0]
    t_done = first(pins, lambda r: r[6] == 1)[0]
    assert t_lock + 6 * 13.33 <= t_div2 < t_div4 < t_done
    assert t_div4 - t_div2 < 100 and t_done - t_div4 >= 2 * 13.33 - 1
