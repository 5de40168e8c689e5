# Each tap's duty shrinks along the line

**Seen:** loop bench at tt, commit 0b5ae2f, settling part, locked in band 2: each tap's duty
over the 32 cycles of the locked window fell from 48.45 % of T at tap0 to 38.06 % at tap8, by
about 1.3 % of T (87 ps) a stage, so tap_duty_min_pct was 38.03 % against the own row's 47 %.
The cycles differ by under 0.05 % from one another, so the loss is systematic.

**Cause:** Each delay stage passes a rising edge later than a falling one, so every stage takes
the same share off the high time it passes on (the design review's third review, DR23, reads 86 ps
a stage at tt and 132 ps at ss_hot). The combiner turns the odd taps' shorter high times into
jitter on the 600 MHz output.

**Fix:** The delay stage passes one NMOS-starved and one PMOS-starved ramp on either edge, with
unstarved sharpeners and tap driver, so its rise and fall delays match (doc/line.md, section
Stage), and the combiner times every output edge from a tap's rising edge. The same bench at tt
(commit dcc157e) gives each tap's duty within 48.43 to 49.66 % of T, and the settling parts at
the other corners within 48.33 to 50.32 %.

**Shown by:** loop bench, settling part (tap_duty_min_pct, tap_duty_max_pct), every corner, and
benches/plot_tap_duty.py for the duty of each tap.
