# Each tap's duty shrinks along the line

**Seen:** loop bench at tt, commit 0b5ae2f, settling part, locked in band 2: each tap's duty
over the 32 cycles of the locked window fell from 48.45 % of T at tap0 to 38.06 % at tap8, by
about 1.3 % of T (87 ps) a stage, so tap_duty_min_pct was 38.03 % against the own row's 47 %.
The cycles differ by under 0.05 % from one another, so the loss is systematic.

**Cause:** Each delay stage passes a rising edge later than a falling one, so every stage takes
the same share off the high time it passes on (the design review's third review, DR23, reads 86 ps
a stage at tt and 132 ps at ss_hot). The combiner turns the odd taps' shorter high times into
jitter on the 600 MHz output.

**Fix:** Open. The delay stage needs equal rise and fall delays, so that every tap keeps the
reference's duty within a few percent, and the combiner a timing that does not depend on the
taps' off-edges. Until then tap_duty_low stands unmet.

**Shown by:** loop bench, settling part (tap_duty_min_pct, tap_duty_max_pct), every corner, and
benches/plot_tap_duty.py for the duty of each tap.
