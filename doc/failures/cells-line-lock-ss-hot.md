# Cells bench: the line not locked at ss_hot

**Seen:** The cells bench, which drives the output path from the line's own taps, printed none
of its figures at ss_hot in the whole sign-off run of commit e247b0f: after its three vctrl steps
(cycles 5, 9 and 13) the line's D was still 64 ps short of T at cycle 13, and the largest error
in the measured cycles 17 to 23 was 41.6 ps, over the bench's 30 ps bound. The same bench had
locked at ss_hot in an earlier version (commit 8cbbe51) and locks at tt, ff_cold, sf_hot and
fs_hot.

**Cause:** At ss_hot the line runs in band 0 at about 0.44 V, where the bias lines settle over
many cycles after each vctrl step, so three steps four cycles apart do not reach D = T before
the measured cycles.

**Fix:** Open. The bench needs more correction steps before its measured window (the window and
the select changes would move later), or a first vctrl from the running line's own lock point.

**Shown by:** cells bench at ss_hot (line_d_err_max_ps, and every row of the bench).
