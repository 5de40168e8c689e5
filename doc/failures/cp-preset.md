# cp: the preset follower kicked the level it follows, and misses 3 mV

**First cut:** a 5-transistor OTA with a 100 um / 0.5 um NMOS pair (10 fingers), tail
~0.9 mA, on a 520 kOhm level string (2.3 uA). Scratch run /tmp/cp/tp.sp (tt, preset 01 from
vctrl = 0.35 V): turning the pair on drew its channel charge from the v_fast tap, which fell
from 0.80 V to 0.485 V and came back with the string's ~130 kOhm x 0.4 pF; vctrl ended
13 mV below v_fast.
**Fixes:** the pair cut to 4 fingers of 10 um / 0.5 um, tail ~0.7 mA, the string 4x lower in
resistance (~9 uA in ibias, taps ~32 kOhm): the tap now dips to ~0.64 V and recovers in a
few ns; final error -5.7 mV at v_fast, +4.8 mV at v_mid (same run).
**Still unmet:** within 3 mV of the level, and hence the 25 ns settling. The error is a gain
error of the single stage (its zero sits where the output equals the mirror diode, ~0.71 V;
effective gain ~16 at 0.7 mA); longer devices did not help (tried l=1u: same error,
slower). A resistor in the diode leg (meant to move that zero) carried no current and did
nothing; removed. Next: a cascoded or two-stage follower, or a slow trim loop.
