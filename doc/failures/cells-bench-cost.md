# Cells bench took six to seven CPU-minutes a corner

**Seen:** The cells bench took 350 CPU-seconds at tt (commit 5500a9f, `signoff sim`), and 6.3 to 7.0 CPU-minutes a corner at commit 44e734d. Its two runs, each written out as a deck of its own at tt with ngspice's rusage, took 203 s for the 122 ns run (8315 time points, 33620 iterations) and 114 s for the 3.4 us clock-loss run (7984 time points). Of those 7984 points, 5164 fell in the 2.65 us from 340 to 2990 ns, where only the clock-loss cap charges. Each operating point also spent about 2500 iterations in gmin stepping, which failed every time before source stepping found the point.

**Cause:** The clock-loss run stopped the other sources by giving them zero amplitude with a 10 ns period, so every 10 ns four breakpoints cut the step to a tenth, and the idle stretch ran on 0.5 ns steps instead of the 4 ns cap. In the 122 ns run most time points sit at the 20 ps cap, because a tap ramp or an output edge is always in flight. A point costs the load of all 541 PSP instances, whether they switch or not, so KLU changed nothing (207 s in place of 203 s for the 122 ns run).

**Fix:** The stopped sources take a 10 us period. The clock-loss clocks stand still in the 122 ns run, where nothing of cklos is measured. In the clock-loss run they stop after eight cycles instead of twelve and return at 2.25 us instead of 3 us, and the run ends 250 ns later (row cklos_recover judges 215 ns). lost_false is now taken from 100 to 191 ns, over four clocked cycles instead of seven. Five cycles were tried first. At ss_hot one pulse takes the cap, which starts at vdd, only part of the way down (1.13 V to 0.72 V), so after five pulses it still held 9 mV and lost_after_ns came out 20 ns short (1363 against 1383 ns). It reaches its clocked level after six pulses. The 122 ns run is capped at 30 ps (6229 points, 24122 iterations at tt), and the operating points go straight to source stepping (194 iterations). At 30 ps a duty search from 10 ps after a rise found the same rise again and gave a duty of 770 %, so the search now starts 100 ps after it. A 35 ps cap gave comb_duty_max_pct = 51.37 at tt, so it was not kept. At tt the figures moved from commit 5500a9f to commit 6b65822 as follows, against each row's margin.

| figure | 5500a9f | 6b65822 | row margin at 5500a9f |
|---|---|---|---|
| comb_skew_ps | 1.17 | 0.85 | 28.8 |
| comb_duty_min_pct, comb_duty_max_pct | 49.91, 50.07 | 49.92, 50.03 | no row |
| out_duty_min_pct | 49.53 | 49.60 | 1.83 |
| out_duty_max_pct | 50.30 | 50.38 | 2.00 |
| div2_duty_max_pct | 51.62 | 51.66 | 2.38 (div2_ok at 54 %) |
| tsamp_clk_q_min_ps | 253.2 | 254.5 | no row |
| tsamp_clk_q_max_ps | 274.8 | 276.5 | 725 |
| power_uw | 358.6 | 358.9 | 741 |
| lost_after_ns | 1090.5 | 1095.2 | 491 |
| lost_after_high_ns | 1089.3 | 1090.2 | 489 |
| lost_recover_ns | 30.6 | 29.6 | 184 |

Every flag (div2_ok, div4_ok, runt_count, tspc_fmax_ok, tspc_slow_ok, tsamp_errors, tsamp_ok, tsamp_glitches, lost_false) kept its value. The clock-loss figures move by up to 5 ns because 4 ns steps now reach the trip of `lost`, where the breakpoints had held 0.5 ns steps.

**Shown by:** cells bench at the five sign-off corners (the output path page, sections "Testbench" and "Results", with the CPU time of each run).
