# Taps bench: the combiner left half a picosecond of noise on each cycle's D

**Seen:** with the combiner, the dividers, the select and the output buffer on the taps (first
taps bench, tt, no mismatch, vctrl held at 0.529 V for 34 cycles), D moved by 0.3 to 1.2 ps from
one cycle to the next after it had settled, and the lock search never stayed within 0.2 ps. The
same deck at reltol 1e-4 still moved by 0.2 to 0.6 ps and settled 6 ps lower. With three tload
on every tap and no combiner, D settled to within 0.001 ps a cycle.

**Cause:** the combiner's 600 MHz edges and fast inner nodes fall at every phase of the line's
slow edges, so the time steps around each tap crossing change from cycle to cycle and the
truncation error of each crossing changes with them.

**Fix:** the taps bench loads every tap with three standard tap inputs (tload), the load that
the core's tap inputs present, and the 600 MHz duty is measured in its own deck
(benches/taps_duty.sp), which takes D as the mean of two cycles within 1 ps.

**Shown by:** the taps bench, lock_err_ps (row taps_lock), and the taps_duty bench.
