# The output part starts off its own lock point

**Seen:** loop bench in the whole sign-off run of commit dac0c99, the first with the extracted
tap load in the loop. The output part, which starts from the settling part's lock point, showed
no lock at tt, ss_hot, sf_hot and fs_hot (output_locked 0, its own static phase error 9.7 to
19.9 ps), and its vctrl rose by 0.8 to 1.5 mV over the run. At ss_hot the 600 MHz output's
deterministic jitter over that window was 52.0 ps against 50. In the run of commit 238b1d6, with
the schematic tap load and its 2 fF wire estimate, the output part held lock at four corners
(output spe 4.9 to 6.8 ps) and its vctrl fell by about 1 mV instead.

**Cause:** The settling part runs the core without the output path, with standard tap inputs
(tload) in place of the combiner's inputs, and the output part runs the whole core. The two
lines therefore lock at different control voltages, and the output part, held in the tracking
gear, slews towards its own lock point at one relay step a cycle through the whole measuring
window. The extracted tap load is lighter than the schematic's estimate (0.85 fF against 2 fF on
its output), so the two cores now differ by more and with the other sign.

**Fix:** The core without the output path keeps the combiner itself, the same schematic cell as
in the whole core, and leaves out only what the combiner's output drives (the dividers, the
select, the buffer and their wires), with a 62 fF load on the combiner's output that stands for
their inputs. Every tap then carries exactly the whole core's load, so the settling part's lock
point is the whole core's. The output part's warm-up grew from 6 to 14 reference cycles before
its window (20 clk_ctl cycles at /1 in place of 14). The output figures are now printed only
when the same run's window is locked (|D - T| < 20 ps in every cycle, detector pulses of both
signs) and the lock flag rose and held; otherwise the bench prints the reason and exits
non-zero, with or without --strict. In the loop bench at tt of commit 0b5ae2f the settling part
locked at 0.6294 V (spe 1.31 ps), and the output part, started there, held lock through its
window (output_locked 1, output_lock_flag 1, output spe 2.29 ps, largest |D - T| 3.41 ps), with
a window mean vctrl 0.08 mV below the lock point. Its DJ was 12.3 ps and its duty 48.67 to
50.39 %. The other corners have not been run since the change, so the dj row's pending entry
stands until they are.

**Shown by:** loop bench, output part (output_locked, output_spe_ps, output_d_err_max_ps,
dj_pp_ps), every corner; tests/test_loop_parts.py for the core without the output path and
tests/test_loop_analysis.py for the refusal of an unlocked window.
