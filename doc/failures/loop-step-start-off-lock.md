# Loop bench: the step part stepped a line that was 13 ps off lock

**Seen:** the loop bench's step part at tt (benches/loop.py step, commit c560796) gave
n_t = 97 against the model's n_m = 119, so step_match_pct = 22.7 %. Per cycle, the line in the
step run walked at 0.515 ps a cycle and the model at about 0.50, so the two loops agreed on the
rate. In the twelve cycles before the step, however, D - T rose from -85 ps to +13.3 ps and was
still rising by about 1 ps a cycle. The first error after the step was -53.7 ps, not -66.7 ps.

**Cause:** the step part started at the lock point of the secant line runs (0.5280 V), which are
the core with its pump idle and last 65 ns. The settling part of the same run locked at
0.5296 V. At 0.5280 V the running closed loop is about 15 ps slow, partly because the bias lines
had not settled when the line runs measured D and partly because an idle pump is not a running
one. The twelve tracking cycles before the step close only about 6 ps of that, so the step
began 13 ps early in its walk and n_t came out about 25 cycles short.

**Fix:** the output and step parts start from the settling part's own lock point (the mean vctrl
over its last 32 cycles), so they run after it. The secant line runs remain for the parts that
run without the settling part. At tt the step then began 3.7 ps below T, and n_t = 120
against n_m = 119, 0.8 % (loop bench, settling and step parts, commit 1b9b2d5).

**Shown by:** the loop bench's step part, the error of the cycles before the step in its run, and
step_n_t, step_n_m and step_match_pct at every corner.
