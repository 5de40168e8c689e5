# Detector reset release measured at nr hid a lost set

**Seen:** pd bench at tt, 150 MHz, 50 % duty: wrong decisions in cases 0 and 15 to 19 ("up 7.7e-08 dn 7.6e-08") and failed width measures. At every offset of 500 ps and more neither up nor dn fired, in all four conditions, while the release margin measured at nr still read +57 ps.

**Cause:** To lengthen the reset-low window at 60 % duty the two release PMOS of the NAND3 that drives nr had been cut from 1 um to 0.3 um. nr then rose slowly, and the latch's node x (gated by nr) had not discharged when D fell, so the latch was not armed and no pulse came out.

**Fix:** The release PMOS are back at 1 um. The bench takes the release at the winning latch's node x (xpd.xa or xpd.xb falling), not at nr, so the latch's own arming delay is inside the margin.

**Shown by:** pd bench, reset_release_margin_ps and wrong_decisions (rows dr5_reset_release and pd_sign) at every corner.
