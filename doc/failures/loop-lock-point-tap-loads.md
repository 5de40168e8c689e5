# Loop bench: the line runs' lock point missed the closed loop's by 80 ps

**Seen:** the loop bench at tt (benches/loop.py, commit 0f7dec4). The secant runs put the lock
point at vctrl = 0.5287 V, but the settling part locked at 0.5206 V. Started at 0.5287 V in the
tracking gear, the output part saw one sign for 64 samples, lost lock and went back to gear 8,
and the step part had not reversed 200 cycles after a +1 % step.

**Cause:** the band search and the lock point ran the line with three standard tap inputs on
every tap, which is what the core is meant to carry. The core carries something else on tap0 and
tap8 while the detector keeps its small inputs (loop-detector-input-load.md), so the line in the
core ran about 70 ps faster at the same vctrl. The same error can move the band the search
chooses when a band lies near T at v_mid, as band 2 does at tt (6612 ps against 6667 ps).

**Fix:** the line runs now use the core itself (megdel_core without its output path, the
combiner inputs as standard tap inputs) with the pump's up and dn inputs tied low and the pins
on fixed levels, so every tap has the load it has in the loop. At 0.5206 V this deck gave
6656.8 ps, within 10 ps of the settled loop. A line run costs 0.7 to 0.9 CPU-minutes instead of
0.5.

**Shown by:** the loop bench's band search and lock point lines at each corner, and the output
part's lock flag (output_lock_flag) from the lock point.
