# Two-cycle limit cycle at gear 32 hid the reversal

**Seen:** logic bench harness, cold start with the hand-set parameters and every delay scaled by
1.25, 75 MHz, 60 % duty, seed 5 (now a case of cold_start_spread): lock after 824 reference cycles. After gear 32 crossed
the lock point, D − T alternated between about +17 and −3 ps from one reference cycle to the next,
the sampled sign stayed up for 64 samples, and the acquisition limit restarted the sequence twice.

**Cause:** tsamp samples the detector on every second reference cycle (clk_ctl = f_ref / 2). A
limit cycle of period two reference cycles aliases to one constant sign, so the ladder never saw
the reversal that the loop had made.

**Fix:** at gear 32 a one-sided run of 48 samples (96 reference cycles, above the longest legal
acquisition of 90) steps down to gear 8 as a reversal would (STALL_RUN in
rtl/megdel_sequencer.sv). The restart rule of 64 one-sided samples now applies at gear 8 and
below. A sampler that also keeps the sign of the unsampled cycle would remove the hazard at its
source.

**Shown by:** logic bench, cold_start_spread: lock within 200 cycles in all 36 cases (delays × 0.8,
1 and 1.25 at 75, 100, 125 and 150 MHz and 40, 50 and 60 % duty), worst 170 at commit 9ed08cf. With the step-down
held off until 127 samples, the case above takes 328 cycles and the test fails.
