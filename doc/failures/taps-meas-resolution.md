# Taps bench: edge times read to 0.1 ps

**Seen:** the first taps bench (benches/taps.sp at tt, no mismatch) read D from the absolute
times of the tap0 and tap8 crossings. Over a settled run the readings moved in steps of exactly
0.1 ps (30.4, 30.5 ps), so D = T within 0.2 ps could not be told apart from a reading error.

**Cause:** ngspice keeps a measured time to seven significant digits, which is 0.1 ps at 100 to
400 ns into a run.

**Fix:** D and each stage spacing are read as one trig/targ measure, which keeps the difference
itself to seven digits (below 0.001 ps).

**Shown by:** the taps bench, lock_err_ps (row taps_lock).
