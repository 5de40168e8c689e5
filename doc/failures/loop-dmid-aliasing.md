# Loop bench: D(v_mid) aliased for long delays, the search chose a wrong band

**Seen in:** the first whole sign-off dry run (commit 6a35258 and after): at ss_hot, sf_hot and
fs_hot the search's steps read bands 6 and 7 as shorter than T.

**Cause:** the bench paired each tap0 edge with the tap8 edge found 0.4T to 1.6T later. For a
band whose delay at v_mid is 1.8T, that window holds the previous edge's tap8, so D read as
0.8T: the same blindness to harmonics that the design review found in the plan's harmonic
detector (DR4, second review case 2), here in the measurement.

**Fix:** the k-th edge out of tap8 is the k-th edge into tap0 (the line neither loses nor adds
edges, and every tap starts low), so edges are paired by count, for any D.
