# cklos: discharge stack leakage lengthened the timeout at 125 C

**Seen:** cklos deck, first cut of the RC timer (rppd and 2 pF cap_cmim, discharge stack
12/0.3 um gated by the clock and by its delayed complement): the timeout at ff_hot (ff, 1.14 V,
125 C, bcs passives) was 2351 ns, longer than the 1707 ns at ss_hot although its resistor and
cap are the smallest. With a 4 um stack the cap was not emptied by each pulse and `lost` was
still high 100 ns after the clock started.

**Cause:** With the clock stopped, one device of the stack is always on (the clock's level or
its delayed complement is high), so the other one alone holds off the cap. Its full
subthreshold leakage at ff and 125 C drains a good share of the resistor's sub-microampere
current, and the wider the stack, the more.

**Fix:** Both devices of the stack take one gate signal, p = clk AND NOT(delayed clk) from a NOR,
which is low whenever the clock stands still, so the idle stack is off top and bottom. The stack
is 4/0.5 um. The pulse lasts until the slow delayed clock rises or the clock falls, long enough
to empty 2 pF at 37.5 to 75 MHz. The cklos deck then gave 972 ns at ff_hot against 1095 ns at tt.

**Shown by:** cells bench, lost_after_ns at ff_hot in the crossing runs (doc/output-path.md).
