# Loop bench: the detector's small inputs leave tap0 and tap8 lighter than the other taps

**Seen:** the loop bench at tt (benches/loop.py, commit 1dba061, band 2 by the search's rule).
The settling part gave tap_sys_pct = 7.07 % of T/8 and the output part dj_pp_ps = 63.9 ps and
duty_max_pct = 52.7 %. Per stage, the last stage (tap7 to tap8) was 7.1 % shorter than T/8 and
the first 0.6 % shorter, while stages 2 to 7 were 1.0 to 1.5 % long. With the line runs on three
standard tap inputs a tap, the lock point came out 8 mV (about 80 ps) away from where the
closed loop settled, and the output and step parts walked one way for over 120 cycles (see
loop-lock-point-tap-loads.md).

**Cause:** analog/pd.sp still has the old minimum inverter on both inputs (NMOS 0.5/0.13 um,
PMOS 1/0.13 um, 0.195 um2), not the standard tap input (NMOS 1/0.8 um, PMOS 4/0.5 um). Every
other tap input in the core is the standard one, so tap0 and tap8 carry about one tap input's
gate less than taps 1 to 7. Stage 8 then runs fast, and the loop, which holds D = T, stretches
the other stages to make up for it. Stage 1 sees a faster edge from the lighter tap0.

**Fix:** the detector's inputs are now the standard tap input, so every tap carries the same
load, and the loop bench finds its band and lock point on the core's own netlist. In the sign-off
run of commit f293c03 tap_sys_pct was 0.67 to 0.94 % of T/8 over the corners.

**Shown by:** the loop bench, settling part (tap_sys_pct, row dr3_tap_spacing_systematic) and
output part (dj_pp_ps, row dj) at every corner.
