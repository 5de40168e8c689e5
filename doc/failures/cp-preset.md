# Preset follower kicked the level it follows and misses 3 mV

**Seen:** A first preset follower (a five-transistor OTA with a 100/0.5 um NMOS pair, tail about 0.9 mA, on a 520 kOhm level string) in a deck of the pump alone at tt, preset 01 from vctrl = 0.35 V: turning the pair on pulled the v_fast tap from 0.80 V to 0.485 V, it came back with the string's 130 kOhm and 0.4 pF, and vctrl ended 13 mV below v_fast.

**Cause:** The pair's channel charge was drawn from a high-impedance tap. Beyond that the single stage has a gain error, because its zero sits where the output equals the mirror diode (about 0.71 V) and its effective gain is about 16 at 0.7 mA.

**Fix:** Partly mended. The pair is 4 fingers of 10/0.5 um (tail about 0.7 mA) and the string has a quarter of its resistance (about 9 uA, taps about 32 kOhm), so the tap dips only to 0.64 V and recovers in a few ns. The error is then -5.7 mV at v_fast and +4.8 mV at v_mid. Longer devices (l=1u) gave the same error and were slower, and a resistor in the diode leg carried no current and was removed. The rows preset_fast_accuracy_low, preset_mid_accuracy_high, preset_settle and preset_from_zero stand on the pending list.

**Shown by:** cp bench, preset_fast_err_mv, preset_mid_err_mv, preset_settle_ns and preset_from0_ns at every corner.
