# The swapped tracking bits no longer raised the largest bandwidth

**Seen:** planted fault tests/faults/cp_track_bits_swapped.patch in the whole sign-off run of
commit 5a048f9: its row bandwidth_high stayed met under the patch (7.95 % at ff_cold against 10),
so the fault was not caught. In the run of commit 238b1d6 the patch gave 10.42 % at ff_cold.

**Cause:** The model's parameters at each corner moved with the extracted tap load, and the
largest bandwidth at ff_cold is no longer set at a reference whose band the patch changes (7.95 %
with and without the patch). Which reference and band set it was not traced. The same fault run's
model bench put the least bandwidth at fs_hot at 1.07 % against 1.85 % on the clean tree.

**Fix:** The fault names bandwidth_low, the row that the swapped bits now move past its limit.

**Shown by:** the fault's run (signoff run signoff/megdel.toml, faults), model bench bw_min_pct
and bw_max_pct under the patch.
