# Widening the bias diode changed its threshold

**Seen:** Operating-point runs of dlbias alone (tt, vctrl 0.528 V) while lowering the bias lines' impedance: the vcn diode went from w=0.3u to 1.2u and its mirror from 8u to 32u, meant as four times the current at the same vcn. vcn fell from 0.66 V to 0.38 V, the supply current was 22 uA instead of about 100 uA, and in the core deck the line nearly stopped (four tap edges in 50 ns).

**Cause:** The kit's NMOS at 0.3 um width has a clearly higher threshold than at 1.2 um (narrow-width effect), so the wider diode needed far less gate voltage and no longer matched the 5 um starving devices it had been sized against.

**Fix:** Scale by multiplicity, not width. The same 0.3/0.52 (NMOS), 0.6/0.52 (PMOS) and 8/0.52 (mirror) devices carry m=5, which keeps the old operating point (vcn 0.6565 V, vcp 0.374 V at 0.53 V, tt) at five times the branch current.

**Shown by:** bands bench (the band rows and line_power_uw) and loop bench (dr3_tap_spacing_systematic and the lock flag) in the sign-off run of commit bccb1dd.
