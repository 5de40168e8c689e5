# Pump clamps let vctrl run past the levels

**Seen:** cp bench at tt, first cut with 1 uA comparator tails: under a continuous up or dn at gear 32 (0.5 mV/ns) vctrl went 13.8 mV below v_slow and 19.3 mV above v_fast before the pump stopped.

**Cause:** The clamp comparators, on 1 uA tails, were too slow for that slew.

**Fix:** Both comparators' tails were raised to 2.5 uA. The second stages still run on 1 uA.

**Shown by:** cp bench, clamp_low_over_mv and clamp_high_over_mv (rows dr7_clamp_low and dr7_clamp_high) at every corner: -11.78 mV at ff_cold and 14.47 mV at fs_hot in the sign-off run of commit bccb1dd.
