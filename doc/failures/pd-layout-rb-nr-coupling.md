# The two-row-pair detector layout coupled rb and db to nr

**Seen:** `signoff extract signoff/pd.toml pd` on the first two-row-pair floorplan (commit
29204d4, with rb, nr and db on neighbouring tracks of the output pair). `rb` carried
17.8 fF and `db` 16.8 fF, 5.5 % apart, and 4.75 fF of each was coupling to `nr`, which ran
beside both across the whole reset.

**Cause:** In the output pair `rb` and `db` crossed the axis on their own tracks, so each ran
over both halves of the reset beside `nr`. The chain's nets are not mirror images (s1 on the ref
side, s on the dly side), so the two inputs had different neighbours along that run.

**Fix:** Each side's reset devices get their own metal4 climb of `rb` and of `db`, the ref
side's `rb` shares a track with the dly side's `db` and the other way round, and `nr` moved to
the edge of the channel (commit 2cf27f8). `rb` and `db` now carry 15.61 and 15.68 fF (0.5 %)
and `nr` 10.73 fF.

**Shown by:** `signoff extract signoff/pd.toml pd`, the per-net sums in the layout page's
"Extracted capacitance".
