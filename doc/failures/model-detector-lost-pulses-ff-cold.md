# model bench: the detector gave no pulse in some cycles at ff_cold

**Seen:** model bench, detector run at ff_cold, 50 % duty, band 3 at the 150 MHz lock point
(0.620 V): no pulse on either output in the cycles at D/T = 0.98 and 1.02, and in one cycle
further out on each side, while the cycles around them gave pulses of the expected width. The
20-point walk at 0.6195 V lost the cycles at 0.98, 1.02, 1.05 and 1.20. At 0.610 V and 0.630 V
other cycles were lost. W0 then extrapolated below zero and the model's bandwidths came out
negative.

**Cause:** not found. The pulses are missing at the detector's outputs (no crossing of VDD/2
in the cycle), so the judging windows are not the cause. The runs at tt, ss_hot and sf_hot lost
no cycle.

**Fix:** open. The detector's behaviour at ff_cold in band 3 edges needs a look on the pd bench
with the same edges.

**Shown by:** model bench at ff_cold (detector lines of its log, bw_min_pct).
