# The step at ff_cold alternates with the drawn detector

**Seen:** loop bench at ff_cold on commit 2562563 (the drawn detector's extracted netlist in the
core). The settling part locks (spe 1.00 ps) and the output part holds lock, but after the +1 %
reference period step the line's error D - T alternates from one reference cycle to the next,
between about -9 and +2 ps, with the negative side drifting from -8.5 to -11 ps over 60 cycles.
It never stays within 10 % of the step (6.7 ps) for 16 cycles in the 330 cycles of the run, so
step_match_pct is not measured, and the step part takes 24.5 CPU-minutes instead of 16.

**Cause:** Not traced. The alternation is a period-two pattern in the measured delay, so either
the pump's relay step has grown at ff_cold with the drawn detector's pulse widths, or the
detector's decision depends on the previous cycle near lock at this corner. The schematic
detector settled the same step in 135 cycles (commit f293c03), and the first drawn layout (one
row pair) in 141 (loop bench of a sign-off run of commit 9a05821, stopped before its end).

**Fix:** Open. Next: the detector's pulse widths and the pump's charge per pulse at ff_cold on
the extracted netlist (the model bench's pd_d50 and pump_train runs), against the schematic's.

**Shown by:** loop bench at ff_cold, the step part's error per cycle (step.raw), and the row
step_match.
