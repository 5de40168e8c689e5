# model bench: the line's delay depends on the largest time step

**Seen:** model bench, line run at tt, band 0 at v_mid: D = 4.787 ns with a 100 ps largest time
step, 4.733 ns with 50 ps and 4.722 ns with 20 ps (band 1: 5.903, 5.875, 5.867 ns).

**Cause:** on the starved stages' slow edges the solver's truncation error control alone lets
steps grow past the edge's detail.

**Fix:** the one-edge runs keep a 50 ps largest step (0.2 % from the 20 ps result, the loop
bench's own bound) at 3.1 CPU-s a point, against 4.5 s at 20 ps.

**Shown by:** model bench, line run (D per band in its log).
