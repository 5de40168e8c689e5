# Tracking current too small for the jitter measured at the detector

**Seen:** model bench at fs_hot (commit 8f5b1e4): bw_min_pct 1.49 % of the reference at 100 MHz
(band 5) against at least 1.667, with delta/sigma 0.112, below the 0.13 that the bandwidth rows
need. The jitter estimate at the detector was 2.67 ps there, and the line's gain in band 5 6.76
ns/V.

**Cause:** the tracking DAC was sized for the plan's 1.5 ps of jitter at the detector. The
measured jitter is 1.4 to 3.0 ps over the references and corners, largest at the low
references, so the tracking step was too small against it at the corner with the lowest line
gain.

**Fix:** Y's output devices in the tracking DAC are 1.3 times wider (w=0.65u), which scales every
band's tracking current and both icp settings by 1.27 to 1.29 (cp bench: I_track(0) 497 nA and
I_track(7) 124 nA at tt). The rows cp_track_b0, cp_track_b7 and cp_icp_x4 hold the new values
within the same tolerances. The model bench then gave bw_min_pct 1.81 % at fs_hot and bw_max_pct
6.26 % at ff_cold (commit 25ee0b4), with delta/sigma from 0.135 to 0.41.

**Shown by:** model bench, bw_min_pct and delta_over_sigma_min at fs_hot; cp bench, i_track_b0_na,
i_track_b7_na and i_track_b3_icp11_na at every corner.

**Again on the sharpened stage:** the stage with sharpeners and an unstarved tap driver raised
the jitter estimate at the detector to 5.04 ps at 75 MHz (sf_hot), and bw_min_pct fell to 1.442 %
there (model bench, commit 7fd8d29). Y's output devices went to w=0.86u, 1.69 times the plan's
current (cp bench, commit 61ba01c: I_track(0) 656 nA and I_track(7) 161 nA at tt), and the model
bench gave bw_min_pct 1.89 % at sf_hot and bw_max_pct 7.09 % at ff_cold (commit 61ba01c). The
failure note "Loop bandwidth and cold start at 75 MHz fell with the sharpened stage" has the
details.
