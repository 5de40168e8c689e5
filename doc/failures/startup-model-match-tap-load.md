# The model's start-up count fell when the tap load was drawn

**Seen:** startup bench at tt in the whole sign-off run of commit 5a048f9, the first with the
extracted tap load: the transistor loop reaches the lock flag 131 cycles after the reset release
and the model with the RTL after 89, a 32.2 % difference against the row's 20 %. In the run of
commit 238b1d6, with the schematic tap load, the counts were 125 and 108 (13.8 %). Both runs
chose band 2.

**Cause:** Not traced. The transistor count moved by 6 cycles and the model's by 19, so the
model's parameter set at tt, which the bench measures on the same netlist, has changed more than
the loop it describes.

**Fix:** Open. Next: compare the model bench's tt parameters of the two runs (line gain in band 2,
the bias lag, the detector's pulse width) and the model's gear-ladder steps against the
transistor run's.

**Shown by:** startup bench at tt (lock_cycles, model_lock_cycles, lock_match_pct), row
dr19_startup_model_match.
