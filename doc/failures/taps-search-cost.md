# Taps bench: the lock search took 56 cycles and 80 CPU-seconds

**Seen:** the first taps bench with secant steps on vctrl (tt, no mismatch) needed 56 clocked
cycles and 80 CPU-seconds to hold D within 0.2 ps of T, against a budget of about one
CPU-minute a sample for 30 samples.

**Cause:** the bias lines settle over about 15 reference cycles from the operating point and
over 6 to 8 cycles after a step of vctrl. The running line also locks about 21 mV above the
single edge's lock point, with a slope 1.45 times the single edge's, so the first step, taken
from single edges, overshot by about 100 ps.

**Fix:** the clocked run starts 21 mV above the single edge's lock point with 1.45 times its
slope, waits 10 cycles first and 6 to 8 cycles after each step, and takes each secant step on
the settled D that three cycles two apart extrapolate to. The nominal run then needs 26
cycles. Over 30 mismatch samples (commit b7829a0) a sample needs 22 to 56 cycles and 38 to 110
CPU-seconds, 68 on average, which is still a little over the budget.

**Shown by:** the taps bench, lock_cycles, and its CPU time in doc/taps.md.
