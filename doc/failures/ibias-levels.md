# Level references tried before the vdd and PTAT string

**Seen:** v_slow, v_mid and v_fast must hold within a few % at every corner, because the clamps sit on them and vctrl may leave 0.35 to 0.80 V by at most about 20 mV. A plain vdd divider gave -5 % at the three 1.14 V corners and +5 % at ff_cold (v_fast 0.84 V, 40 mV outside the window). A threshold-referenced current into an rppd string moved -11 to +5.5 % with an NMOS Vgs and -9 to +4.4 % with a PMOS Vsg over the corners, in an operating-point deck at 5 uA.

**Cause:** Neither the supply nor a threshold alone follows the corners, but the supply falls 5 % at the hot corners, where a PTAT term rises.

**Fix:** The string runs from vdd with a PTAT current (a weak-inversion PMOS pair 1:8 on rppd) injected at its top through Rt, so v = k (vdd + I_P Rt). A least-squares fit of the four candidates' deviations over the corners had put almost all weight on vdd and PTAT. The reference current alone (Vsg/Rr) moved -18 to +16 %, and adding 2 I_P to the output diode brought it to -6 to +5 %.

**Shown by:** cp bench, v_slow_v and v_fast_v (rows v_slow_level and v_fast_level) at every corner.
