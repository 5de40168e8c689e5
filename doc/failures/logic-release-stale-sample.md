# Ladder stepped down on the sample taken before the release

**Seen:** logic bench (cold_start_75, cold_start_100, hand-set parameters): no lock within 400
reference cycles. The gear went from 32 to 8 on the first clk_ctl cycle after the release, gear 8
walked the 1.5 ns start error at about 10 ps a cycle, and the 64-sample acquisition limit restarted
the sequence before it closed.

**Cause:** the sample used on the first cycle after the release was taken by tsamp before the
release, with the last trial band of the search. When that trial was rejected (D > T, dn) and the
kept band read too short (up), the logic saw a sign reversal that the loop never made.

**Fix:** the sequencer ignores the first sample after every release (the `settling` flag in
rtl/megdel_sequencer.sv), as each search step already ignores the first sample after a band change.

**Shown by:** logic bench, cold_start_75 and cold_start_100: lock after 120 and 124 reference cycles.
