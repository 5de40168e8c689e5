# Loop bench: the model settles a +1 % period step in 90 cycles, the transistors in 127

**Seen:** the loop bench's step part at tt (benches/loop.py, core without its output path,
tracking gear held, loss of lock masked) gave n_t = 127 reference cycles. The transistor line
walked back at 0.52 ps a cycle, from -68 ps to inside 6.7 ps, and dithered within 3 ps of T before
the step. The loop model at the same corner (its block runs inside the bench, model.step) gave
n_m = 90, so step_match_pct = 29 % against the specification's 20 %.

**Cause:** not traced yet. The model walks about 0.74 ps a cycle, 1.4 times the transistors'
rate, so its tracking step (pump charge per cycle over C, times the line gain at the lock point)
is larger than the running loop's.

**Fix:** open, for the loop model. The transistor figure stands as measured.

**Shown by:** the loop bench, step part, step_n_t, step_n_m and step_match_pct at tt.
