# pd: reset lost at 60 % duty with 2 ns offsets (ss_hot)

Cause. At 150 MHz, 60 % duty and |e| = 2000 ps both inputs are low for only 0.4 T - 2 ns =
667 ps (less at the pins: the driving stage stretched the offset to 2269 ps after a -1000 ps
cycle). The reset asserts t_a after the later fall and releases t_r after the next first rise,
so it is low for 667 ps - (t_a - t_r). The first cuts set t_a for the slowest set (a 2 ps tie,
where the core's regeneration adds 150-240 ps) with a long-channel chain (L = 0.5-1 um): at
ss_hot t_a reached 1.09-1.2 ns, the NAND3 never pulled nr low between the cycles, and the
pulse ran on into the next cycle (three cases per run; at tt the reset was still low ~120 ps).

Fix. (1) Two sharpening inverters after each standard input inverter: the core sees ~100 ps
edges instead of ~400 ps ramps, so a 2 ps offset starts with a larger imbalance and the tie
costs 95 ps (tt) / 186 ps (ss_hot) instead of 125 / 240 ps. (2) The assertion chain trimmed to
L = 0.3 / 0.45 / 0.3 um (0.3 um everywhere overshot: assertion margin 5.6 ps at ss_hot).
(3) The bench adds one settling cycle before the last (-2000 ps) case, so the pins see
2040 ps there. Now at ss_hot the reset is low for >= 288 ps at 60 %/2 ns, assertion margin 74 ps.

Run that showed it: benches/pd.sp at ss_hot (scratch ngspice), condition 3 (60 %) cases 0, 1, 19:
"latch not armed before its set", release margin -13267 ps.
