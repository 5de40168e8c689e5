# The step at ff_cold alternates with the drawn detector

**Seen:** loop bench at ff_cold on commit 2562563 (the drawn detector's extracted netlist in the
core). The settling part locks (spe 1.00 ps) and the output part holds lock, but after the +1 %
reference period step the line's error D - T alternates from one reference cycle to the next,
between about -9 and +2 ps, with the negative side drifting from -8.5 to -11 ps over 60 cycles.
It never stays within 10 % of the step (6.7 ps) for 16 cycles in the 330 cycles of the run, so
step_match_pct is not measured, and the step part takes 24.5 CPU-minutes instead of 16.

**Cause:** The time step, not the circuit. The step part runs with a 50 ps maximum step, and
in the run of commit 238b1d6 every saved point of tap0 lies on that 50 ps grid. Late in the run
tap0's period alternates between 6728.4 and 6738.2 ps (the reference source's own period is
6733.3 ps), together with the grid's phase against the edge (118.1 and 122.9 ps before the
crossing in turn), while the voltages at the grid points repeat from cycle to cycle. The edge is
therefore placed by the integration grid to within about 5 ps, and the half-rate activity of
clk_ctl and the logic alternates the grid from one cycle to the next. A 10 ps error of alternating
sign leaves the detector a dead band in which its decisions alternate, so the error settles
anywhere inside it and one side stays beyond 6.7 ps. Early after the step, while every decision
has the same sign, tap0's period is 6733.3 to 6733.4 ps.

**Fix:** A smaller maximum step in the step part. With 20 ps the step at ff_cold settles after
141 cycles against the model's 163 (step_match 15.6 %, 23.8 CPU-minutes for the step part; loop
bench at ff_cold with only the settling and step parts, commit fc8cc7c with the step part's
maximum step changed by hand). At every corner that would add about 50 CPU-minutes to the
sign-off run, since each step part costs 2.1 times as much per cycle. With 33 ps the step at
ff_cold settles after 137 cycles against 163 (step_match 19.0 %, 17.5 CPU-minutes, the same
bench), at about 1.4 times the cost per cycle of 50 ps, so the step part now runs with a 33 ps
maximum step (STEP_TMAX in benches/loop.py) and the settling and output parts keep 50 ps.

**Shown by:** loop bench at ff_cold, the step part's error per cycle (step.raw), and the row
step_match.
