# Bands bench clocked runs measure before the line has settled

**Seen:** A clocked run of the bands bench lengthened to ten cycles (tt, -40 C, 150 MHz, band 1,
vctrl 0.549 V) gave D = 6.590 ns in the first cycle, 6.646 ns in the fourth and 6.692 ns in the
tenth, each step about 0.65 times the one before (a time constant of about 15 ns). The bench
measures cycles 4 to 6 at 150 MHz and 3 to 4 at 75 MHz, so lock_vctrl_150_v and lock_vctrl_75_v
are the vctrl at which D = T in that window, not in steady state. The settled D at that vctrl is
about 25 ps longer. The stage spacings follow D, so the first stage's share of D stayed between
0.9906 and 0.9913 of D/8 from the second cycle to the tenth.

**Cause:** The line starts each clocked run from its DC operating point, and its bias settles
to the running line over some 15 ns, like the bias lines' lag on the line page. Starting vcn and
vcp from their values at the eleventh reference edge (.ic) did not shorten it (6.651 ns against
6.646 ns in the fourth cycle), so the slow state is not the two lines' voltage alone, and it has
not been found.

**Fix:** Open. tap_sys_150_pct and tap_sys_75_pct depend little on the window, because the
spacings scale with D. The lock vctrl figures are the window's, and a steady-state lock point
needs about 80 ns of settling a run (12 periods at 150 MHz), which the bench's CPU budget does
not hold.

**Shown by:** The bands bench (lock_vctrl_150_v, tap_sys_150_pct) against the same clocked run
lengthened to ten cycles.
