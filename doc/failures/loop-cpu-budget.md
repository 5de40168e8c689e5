# Loop bench: about 45 CPU-minutes a corner against 30, and a step run of 20

**Seen:** the loop bench (benches/loop.py settle output step) took 45.4 CPU-minutes at ff_cold
(commit 35cf4c1): band search 3.2, lock point 2.0, settling part 8.0, output part 10.5, step
part 19.7 and the model's step-only block runs 2.1. At tt the settling part took 15.8 CPU-minutes
with 18 clk_ctl cycles after the lock flag (commit c560796) and the step part 13.1. The CI budget
is 30 CPU-minutes a corner and 15 for any single run.

**Cause:** the two long runs are as long as the loop itself makes them. The settling run lasts
from the release at v_mid to the lock flag (60 cycles at ff_cold, 112 at tt) plus the lock
window. The step run lasts until n_t has been seen, and the tracking gear walks the 66.7 ps step
at 0.38 ps a cycle at ff_cold (0.52 at tt), so about 200 cycles. The deck simulates 65 to 75 ns
of loop time a CPU-minute at a time step of at most 50 ps. A step of at most 100 or 200 ps
(150 ns runs at tt from the same start, 1.79 and 1.99 CPU-minutes against 2.33) moved D by 10 to
20 ps and made it alternate from cycle to cycle, so the 50 ps bound stays.

**Fix:** partly done. The model runs only its step-only blocks (2 CPU-minutes instead of over
11). The settling run ends 8 clk_ctl cycles after the lock flag and judges lock over its last 32
cycles. The /1 window of the output part is 14 clk_ctl cycles, and the step run ends 6 clk_ctl
cycles after the first sign reversal. The output and step parts start from the settling part's
lock point, so the two secant line runs are left out when the settling part runs. The step run
at the slow-walking corners stays above 15 CPU-minutes, and the total above 30. Both remain open.

**Shown by:** the CPU-minutes that the loop bench prints at the end of its log at each corner,
and the cost table in doc/loop-bench.md.
