# The model bench dropped a corner's figures under the fifth capacitor unit

**Seen:** In the faults check of the whole sign-off run of commit 21ab4c9, the planted fault
tests/faults/lf_fifth_unit.patch was not counted as caught. Its model bench gave a least
bandwidth of 1.51 % at sf_hot, below the row bandwidth_low, but at ss_hot the bench exited with
"DR21: the supply step case reported nothing", so signoff had no value for the row there and
judged the row as not run.

**Cause:** With the larger loop capacitor the model's loop at ss_hot never raised the lock flag
at 150 MHz, so the DR21 cases, which start from lock, wrote no record. The bench then stopped
with an error, and an error voids every figure of the corner, the bandwidth included.

**Fix:** The bench leaves out only the figures it could not measure (lock_cycles and the DR21
figures) and prints every other one, so the rows of the missing figures fail for want of a
value while the bandwidth still counts (commit 71d05c0). With the fault applied at ss_hot the
bench now prints bw_min_pct 2.12 % and leaves cold_start and the three DR21 rows unmeasured.

**Shown by:** model bench at ss_hot with tests/faults/lf_fifth_unit.patch applied, and the faults
check of a whole sign-off run.
