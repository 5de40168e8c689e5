# Sharpened stage lost the band overlap when hot

**Seen:** The first stage with unstarved sharpeners and tap driver (starving devices 2.5u/5u N/P,
band unit 0.8/1.5 um, dlbias unchanged with R0 about 156 kOhm) met every range row, but the bands
bench gave a least overlap of 0.93 % at fs_hot, 125 C and 3.16 % at ff_cold, 125 C (row
band_overlap, at least 10 %), both between bands 0 and 1. In band 0 at fs_hot, 125 C the delay
moved only from 4.98 to 6.10 ns over the whole vctrl window, and band 1 started at 6.09 ns.

**Cause:** The four unstarved inverters add a fixed delay of about 300 ps a stage, about half of
band 0's stage delay, which vctrl does not move. When hot, the always-on branch of dlbias also
carries most of the current at v_slow, so the current itself moved by less than 1.5 times over
the window. A smaller band unit would restore the overlap but lose the range at ff_cold, 125 C.

**Fix:** The always-on branch was halved (R0 about 312 kOhm) and the starving devices went to
2.8u/5.6u, which keeps band 0 at v_mid below a 150 MHz period at ss_hot, -40 C. The tap driver
went to 3u/8.5u and the second sharpener to the same size, so the chain's fixed delay is smaller
against the ramps. The least overlap is now 30 % (ff_cold, 125 C).

**Shown by:** bands bench, overlap_min_pct (row band_overlap) and d_mid_b0_ns (row
band0_mid_below_t) at every corner and both temperatures.
