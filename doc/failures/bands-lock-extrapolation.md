# Bands bench read the tap spacing far outside its two runs

**Seen:** With the sharpened stage, the bands bench gave tap_sys_150_pct = 14.4 % at sf_hot,
125 C. Its last two clocked runs were 1.5 mV of vctrl apart and gave D - T = 7.52 and 7.70 ps,
and the bench took every figure on the straight line through them at D = T, with a weight of
-41.

**Cause:** Two runs a few tenths of a millivolt apart differ by a few picoseconds of noise in D,
so the line through them can point anywhere. The rule only asked that both runs lie within
100 ps of D = T.

**Fix:** The bench now interpolates only for a weight between -0.5 and 1.5. Where the secant's
slope, or the slope from the two single edges, is less than 0.3 or more than 3 times the slope
of the quadratic through the band's three points, it steps along that quadratic's slope. A
first version fell back to the single edges' slope, which had the wrong sign at tt, 125 C in
band 2, and walked away from D = T.

**Shown by:** bands bench, tap_sys_150_pct and tap_sys_75_pct (rows tap_sys_150 and
tap_sys_75), and the progress lines that give each run's D - T and the weight.
