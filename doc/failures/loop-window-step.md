# Loop bench: the 8 ps step in the measuring window was never forced, and slowed the run

**Seen in:** the sign-off run of commit c6110f9 on a clean clone (loop bench, every corner), and a
small check deck (a Verilog clock toggling every 8 ps through d_cosim into a dac_bridge).

**What happened:** after the lock flag every corner's loop slowed from about 25 ns of loop time a
minute to under 5; at that pace the measuring window alone took close to an hour a corner and the
loop bench neared its time-out. The check deck showed why the plan could not work: the Verilog
clock's output never reached the analog side at 8 ps intervals (the solver kept its own 28 ps
mean step), because d_cosim exchanges values with Icarus only when the analog side calls it.

**Cause:** the bench meant to force at most 8 ps a step in the /1 window (200 steps a 600 MHz
cycle, as the issue asks) by a breakpoint clock from the bench sequencer. What it did instead was
hand the solver a 1 ps ramp at irregular times, each a pair of breakpoints after which the solver
shrinks its step: slow, and no bound on the step either.

**Fix for now:** the clock is gone; the whole run, window included, takes the solver's natural
step with at most 50 ps (trap). This does NOT meet the issue's 200 steps a 600 MHz cycle in the
measuring window; it stands on signoff/pending (loop_window_step) until a way to bound the step
in the window alone is found (two runs, the second from the first's state at the lock flag, is
the candidate).
