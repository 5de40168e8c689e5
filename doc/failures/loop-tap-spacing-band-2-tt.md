# Systematic tap spacing at tt over 1 % in band 2

**Seen:** loop bench at tt, settling part, in the whole sign-off runs of commits dac0c99 and
5a048f9, the first with the extracted tap load: tap_sys_pct 1.014 % of T/8 against the row
dr3_tap_spacing_systematic's 1 %. The loop at tt ran in band 2. In the run of commit 238b1d6,
with the schematic tap load and its 2 fF wire estimate, it ran in band 1 at 0.92 %.

**Cause:** The lighter extracted tap load makes the line faster, so the search's rule keeps band 2
at tt, where the locked line's spacing is less even. Which stage sets the excess is not traced.

**Fix:** Open. Next: the per-stage spacing of the settling part in band 2 at tt, against the bands
bench's tap_sys figures in that band.

**Shown by:** loop bench at tt (tap_sys_pct, band), row dr3_tap_spacing_systematic.
