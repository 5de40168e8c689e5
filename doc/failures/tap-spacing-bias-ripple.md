# Bias-line ripple at twice the reference skewed the tap spacing

**Seen:** loop bench, sign-off run of commit a637317: dr3_tap_spacing_systematic read 1.69 % of T/8 at tt (at most 1). A core deck at fixed vctrl with D = T (tt, band 1) gave rising-edge spacings against the mean of -1.9, +0.8, +0.8, -0.5, -1.0, +0.8, +0.8 and -0.6 % of T/8, a pattern with a period of four stages, and ss_hot (band 0) gave the same pattern within 1.5 %.

**Cause:** vcn and vcp had no capacitance but the starving devices' gates (about 0.7 pF) behind 15 to 19 kOhm diodes. Every edge of every stage kicks both lines through the starving devices' gate-drain capacitance. Rising and falling waves travel at slightly different speeds half a period apart, so the kicks do not tile evenly and leave a ripple at twice the reference, and the delay moves about 0.35 % per mV of vcn.

**Fix:** dlbias decouples each line with about 2.5 pF of MOS capacitance (NMOS gate to vss on vcn, PMOS gate to vdd on vcp), and the vcn and vcp diodes and their branches run at five times their first current (3.0 and 3.8 kOhm, 10 to 12 ns at 0.53 V, about the old lines' time constant). A large capacitor behind the old diodes alone would have put a 50 to 80 ns pole in the loop. A first try at three times met every loop row in the sign-off run of commit 8d74e93, but its 16 to 21 ns time constant lengthened the loop's latency and held the lock flag off until 1468 ns at fs_hot and 1408 ns at ss_hot (219 and 210 reference cycles). The bias costs about 120 uW more than the first cut at tt. The dither in track still runs 5 to 9 cycles one way, which the control logic's lock rule must allow for (DR19).

**Shown by:** loop bench, tap_sys_pct (row dr3_tap_spacing_systematic): 0.49 to 0.68 % of T/8 over the five corners, with the lock flag at 701 to 1248 ns, in the sign-off run of commit bccb1dd. bands bench, line_power_uw: 761 uW at tt in the same run.
