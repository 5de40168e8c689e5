# Cells bench took six to seven CPU-minutes a corner

**Seen:** The cells bench took 350 CPU-seconds at tt (commit 5500a9f, `signoff sim`), and 6.3 to 7.0 CPU-minutes at the other sign-off corners. Its two runs, each written out as a deck of its own at tt with ngspice's rusage, took 203 s for the 122 ns run (8315 time points, 33620 iterations) and 114 s for the clock-loss run (7984 time points). Of those 7984 points, 5164 fell in the 2.65 us from 340 to 2990 ns, where only the clock-loss cap charges. Each operating point also spent about 2500 iterations in gmin stepping, which failed every time before source stepping found the point.

**Cause:** The clock-loss run stops the other sources by giving them zero amplitude with a 10 ns period, so every 10 ns four breakpoints cut the step to a tenth, and the idle stretch ran on 0.5 ns steps instead of the 4 ns cap. In the 122 ns run most time points sit at the 20 ps cap, because a tap ramp or an output edge is always in flight. The cost of a point is the load of all 620 or so PSP instances, so KLU changed nothing (207 s in place of 203 s for the 122 ns run).

**Fix:** The stopped sources take a 10 us period, and the clock-loss run ends at 3.25 us, which still leaves 250 ns for `lost` to fall against the row's 215 ns. The clock-loss clocks stand still in the 122 ns run, where nothing of cklos is measured. The 122 ns run is capped at 30 ps (6229 points, 24122 iterations), and the operating points go straight to source stepping (194 iterations). The duty search now starts 100 ps after a rise, because with 30 ps steps a search from 10 ps found the same rise again and gave a duty of 770 %. At tt the figures moved from the old deck as follows, against each row's margin.

| figure | before | after | row margin |
|---|---|---|---|
| comb_skew_ps | 1.17 | 0.85 | 28.8 |
| out_duty_min_pct | 49.53 | 49.60 | 1.83 |
| out_duty_max_pct | 50.30 | 50.38 | 2.00 |
| div2_duty_max_pct | 51.62 | 51.66 | 2.38 (div2_ok at 54 %) |
| tsamp_clk_q_max_ps | 274.8 | 276.5 | 725 |
| power_uw | 358.6 | 358.9 | 741 |
| lost_after_ns | 1090.5 | 1091.5 | 491 (from 600 ns) |
| lost_after_high_ns | 1089.3 | 1095.5 | 489 (from 600 ns) |
| lost_recover_ns | 30.6 | 30.8 | 184 |

Every flag (div2_ok, div4_ok, runt_count, tspc_fmax_ok, tspc_slow_ok, tsamp_errors, tsamp_ok, tsamp_glitches, lost_false) kept its value. The clock-loss figures move by up to 6 ns because the 4 ns steps now reach the trip of `lost`, where the breakpoints had held 0.5 ns steps.

**Shown by:** cells bench at the five sign-off corners (the output path page, section "Results", with the CPU time of each run).
