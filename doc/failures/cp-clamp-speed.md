# cp: the clamp comparators let vctrl run past the levels

**Seen:** cp bench, tt, first cut (1 uA tails): under a continuous gear-11 up/dn (0.5 mV/ns)
vctrl went 13.8 mV below v_slow and 19.3 mV above v_fast before the pump stopped.
**Fix:** both comparators' tails raised to 2.5 uA (lo: 4u/2u from pref; hi: 2 units in
series). The second stages still run on 1 uA. Result: see the final report's clamp figures.
