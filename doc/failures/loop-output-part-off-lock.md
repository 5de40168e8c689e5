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

**Fix:** Open. The stand-in for the combiner's inputs must load the taps as the combiner does,
or the output part must reach its own lock point (a longer warm-up, or the gear ladder) before
its window. Until then the dj row is on the pending list with this figure.

**Shown by:** loop bench, output part (output_locked, output_spe_ps, dj_pp_ps), every corner.
