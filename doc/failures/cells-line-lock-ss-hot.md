# Cells bench: the line not locked at ss_hot

**Seen:** The cells bench, which drives the output path from the line's own taps, printed none of
its figures at ss_hot in the whole sign-off run of commit e247b0f: after its three vctrl steps
(cycles 5, 9 and 13) the line's D was still 64 ps short of T at cycle 13, and the largest error in
the measured cycles 17 to 23 was 41.6 ps, over the bench's 30 ps bound. The same bench had locked at
ss_hot in an earlier version (commit 8cbbe51) and locked at tt, ff_cold, sf_hot and fs_hot, there
with largest errors of up to 25.7 ps.

**Cause:** At ss_hot the line runs in band 0 at about 0.44 V, where the bias lines carry little
current. In a scratch deck of the line alone at ss_hot (band 0, vctrl stepped from 0.462 V to 0.442
V after cycle 8), D had covered 3 % of its move one cycle after the step, 53 % after four cycles and
91 % after nine, so the bench's extrapolations from three cycles right after each step were far off.
From its operating point, by contrast, the line's D came within about 1 ps of its settled value by
cycle 8 at tt, sf_hot, fs_hot and ss_hot. The first vctrl was also far off. The bench started 6 mV
above the single edge's lock point, as found at tt, while at ss_hot the running line locks 17 to 21
mV below it, so D started 188 ps short of T.

**Fix:** The bench now finds the running line's lock point by two clocked trials of five reference
cycles, each from the operating point at its own vctrl, the first at the single edge's lock point
and the second where the single edge's slope puts D = T. Each trial's D in cycles 2 to 4 is
extrapolated to the settled D, by at most 8 ps, because near the lock point at ss_hot the
extrapolation as a shrinking series overshot by up to 21 ps and its step at cycle 4 then left the
line 21 ps from T in the measured cycles (still within the bound). The main run starts from the
operating point where the secant of the two trials puts D = T, reads its own cycles 2 to 4 in the
same way, and moves vctrl once after cycle 4, by at most 3 mV, where that settled D is more than 5
ps from T. A first trial within 5 ps of T is not followed by a second. The output path is measured
from cycle 8 instead of 17, so the main run lasts 122 ns instead of 182 ns, and the two trials take
the 60 ns saved. The bench still prints none of the output path's figures where the line's D is more
than 30 ps from T in any measured cycle.

The runs below (cells bench, commit e7bef7c at ss_hot, ff_cold, sf_hot and fs_hot, commit 0397651 at
tt, output path page, section "Results") show the trials, the main run and the line's D - T over the
measured cycles 8 to 14. Every row of the bench was met at every corner.

| corner, band | trials: vctrl (settled D - T) | main run: vctrl, step after cycle 4 | line_d_err_ps (largest) |
|---|---|---|---|
| tt, 2 | 0.633 V (-27.2 ps), 0.614 V (+119.8 ps) | 0.630 V, none | -5.8 (8.3) |
| ss_hot, 0 | 0.457 V (-148.9 ps), 0.443 V (-46.1 ps) | 0.437 V, +0.9 mV | -1.7 (6.1) |
| ff_cold, 3 | 0.624 V (-0.4 ps) | 0.624 V, none | -2.6 (5.9) |
| sf_hot, 1 | 0.498 V (-12.9 ps), 0.497 V (+7.1 ps) | 0.497 V, none | -4.5 (8.1) |
| fs_hot, 1 | 0.457 V (-91.5 ps), 0.447 V (-20.2 ps) | 0.444 V, none | +0.3 (6.5) |

Two earlier versions of this fix were given up before these runs. Three trials with no step in the
main run locked ss_hot within 2.3 to 15.0 ps, but took 13 to 16 % more CPU time than the former
bench at ss_hot, two runs side by side. The trials' secant was first taken only within 0.5 to 2
times the single edge's slope, and at tt the single edge's slope (1.45 ps/mV, against 7.8 ps/mV for
the running line) then sent the main run to 0.697 V, and the bench failed its lock bound.

**Shown by:** cells bench at every sign-off corner (line_d_err_ps, line_d_err_max_ps and the
progress lines of the trials).
