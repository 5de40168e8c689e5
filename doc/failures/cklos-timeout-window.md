# cklos: the timeout used up the 600-2000 ns window

**Seen:** cells bench, commit 9925283: `lost` came 1901 ns after the last clk_ctl edge at ss_hot
(stopped low, limit 2000 ns) and 618.5 ns at ff_cold (stuck high, limit 600 ns). A cklos deck
with the same cell gave 1615 ns at ss_cold and 1590 ns at ff_hot.

**Cause:** The timer charged its 384 fF cap from a long PMOS with its gate at vss. That current
moves with temperature, supply and process, and the trip point near the NMOS threshold offset
only part of it, so the timeout spread 3.1x over the five corners against the 3.3x the window
allows.

**Fix:** The cap now charges through rppd (about 880 kOhm) into 2 pF of cap_cmim and trips an
inverter near vdd/2. The timeout is RC ln(vdd/(vdd - Vtrip)), so it follows the passives'
corners (each about 10 %) and the trip point's share of vdd, not the devices' currents. The
cklos deck gave 868 to 1383 ns over the five corners and the four crossings.

**Shown by:** cells bench, lost_after_ns and lost_after_high_ns at every corner and at the
crossings (doc/output-path.md, results).
