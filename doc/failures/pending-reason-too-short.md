# Pending rows with two-word reasons stopped the system configuration

**Seen:** `signoff run signoff/megdel.toml` ended with SIGNOFF ERROR ("signoff/pending:
megdel:spec:div*_cells needs its reason, in three words or more, on the same line") on a clean
clone of commit e815961, so the whole test failed before any bench of that configuration ran.

**Cause:** Five pending rows (div*_cells, mux_runts, tspc_*, tsamp_*, cklos_*) gave "as comb_*"
as their reason. signoff reads a reason of fewer than three words as no reason at all.

**Fix:** Every pending reason is a sentence of three words or more (commit 0b9e382). Those five
rows were later removed with the cells bench's lock at ss_hot.

**Shown by:** `signoff run signoff/megdel.toml --only logic` on a clean clone, which reads the
pending list and stops at once on such a row.
