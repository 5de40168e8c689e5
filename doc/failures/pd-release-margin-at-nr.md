# pd: reset release measured at nr hid a lost set

Cause. To lengthen the reset-low window at 60 % duty, the two release PMOS of the NAND3 that
drives nr were cut from 1 um to 0.3 um. The release margin measured at nr itself still read
+57 ps at tt, but nr then rose slowly and the latch's node x (M2/M3, gated by nr) had not
discharged when D fell, so the latch was not armed and no pulse came out: at every offset of
500 ps and more (the set is fastest there) neither up nor dn fired, in all four conditions.

Fix. Release PMOS back to 1 um. The bench now takes the release at the winning latch's x
(xpd.xa / xpd.xb falling), not at nr, so the latch's own arming delay is inside the margin.

Run that showed it: benches/pd.sp at tt (scratch ngspice, same deck and models), 150 MHz 50 %:
"wrong decision ... up 7.7e-08 dn 7.6e-08" for cases 0 and 15-19, measures of the width failing.
