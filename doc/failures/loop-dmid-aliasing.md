# Loop bench read D(v_mid) aliased and chose a wrong band

**Seen:** The first whole sign-off dry run (commit 6a35258 and after): at ss_hot, sf_hot and fs_hot the loop bench's search steps read bands 6 and 7 as shorter than T.

**Cause:** The bench paired each tap0 edge with the tap8 edge found 0.4T to 1.6T later. For a band whose delay at v_mid is 1.8T that window holds the previous edge's tap8, so D read as 0.8T. It is the harmonic blindness that DR4 and the second review's case 2 found in the harmonic detector, here in the measurement.

**Fix:** The k-th edge out of tap8 is paired with the k-th edge into tap0. That holds for any D, because the line neither loses nor adds edges and every tap starts low.

**Shown by:** loop bench, the band that the search's rule chooses at each corner (printed in its log before the run).
