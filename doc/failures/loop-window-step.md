# Loop bench never forced the 8 ps step in its measuring window

**Seen:** Sign-off run of commit c6110f9 on a clean clone, loop bench at every corner: after the lock flag every corner slowed from about 25 ns of loop time a minute to under 5, so the measuring window alone took close to an hour a corner and the bench neared its time-out. A check deck with a Verilog clock toggling every 8 ps through d_cosim into a dac_bridge showed that the clock never reached the analog side at 8 ps intervals, and the solver kept its own 28 ps mean step.

**Cause:** d_cosim exchanges values with Icarus only when the analog side calls it. The bench sequencer's breakpoint clock therefore handed the solver a 1 ps ramp at irregular times, each a pair of breakpoints after which the solver shrinks its step, which was slow and bounded nothing.

**Fix:** The clock was removed, and the whole run takes the solver's natural step with at most 50 ps (trap). That does not give the 200 steps a 600 MHz cycle that a jitter measurement needs, so loop_window_step stands on the pending list. The architecture plan gives the measuring window a run of its own from the lock point with tmax = 8.3 ps (the loop bench's window part).

**Shown by:** loop bench, window part: spe, dj and duty at 200 steps a 600 MHz cycle.
