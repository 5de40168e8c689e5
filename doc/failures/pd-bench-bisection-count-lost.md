# The pd bench lost its bisection count after the first analysis

**Seen:** pd bench on signoff/pd.toml (commit 9a05821, every corner): ngspice warned "vector nbis
is not available or has zero length" at the bisection loop, the loop was skipped and signoff
reported every row of the bench as not measured. The same bench under signoff/megdel.toml,
which sets pd_sweeps_only, ran.

**Cause:** The bisection count `nbis` was declared just before the bisection, after the sweeps'
analyses, so it lived in the plot of the last transient. The bisection's `destroy all` removed
that plot, and with it the count, before the loop's second test. Under pd_sweeps_only the loop
never ran an analysis, so the count survived there.

**Fix:** `nbis` is declared at the top of the control block with the other vectors that
outlive an analysis, and only set to 0 where pd_sweeps_only is set (commit 0e9268f).

**Shown by:** pd bench on signoff/pd.toml at tt (six decision_offset_ps values printed, commit
0e9268f), and every corner in the sign-off run of commit 238b1d6.
