# Loop bandwidth and cold start at 75 MHz fell with the sharpened stage

**Seen:** The model bench on the stage with sharpeners and an unstarved tap driver gave a least
bandwidth of 1.442 % of f_ref at sf_hot (row bandwidth_low, at least 1.667 %) and a cold start
of 231 reference cycles at ss_hot (row cold_start, at most 200), both at 75 MHz in band 7. The
former stage gave 1.845 % (fs_hot) and 178 cycles (ss_hot).

**Cause:** The model treats the loop as a bang-bang loop whose gain is the pump's step per cycle
over the jitter at the detector. The model's jitter estimate, taken on the new stage's six nodes
with each ramp held where its sharpener switches, is 5.04 ps at 75 MHz at sf_hot against 3.00 ps
for the former stage, while the tracking current of band 7 (131 nA) and the line's gain (10.97
ns/V) moved little. A larger sigma gives a smaller gain, a lower bandwidth and slower tracking
after the acquisition ladder. Whether the estimate itself is right was not checked against a
transistor run.

**Fix:** Open. The tracking current by band (cp, rows cp_track_b0 and cp_track_b7) or the ramp
nodes' noise would have to move; neither was changed.

**Shown by:** model bench, bw_min_pct (row bandwidth_low) and cold start (row cold_start) at
every corner.
