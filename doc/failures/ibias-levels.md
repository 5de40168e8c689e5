# ibias: level references tried before the vdd + PTAT string

**Goal:** v_slow, v_mid, v_fast within a few % at every corner; the clamps sit on them and
vctrl may leave 0.35-0.80 V by at most ~20 mV.

1. **A plain vdd divider** gives -5 % at the three 1.14 V corners and +5 % at ff_cold
   (v_fast 0.84 V): 40 mV outside the window, so the clamp rule fails by construction.
2. **Threshold-referenced current x rppd string** (level = Vgs x ratio): an NMOS Vgs moved
   -11..+5.5 %, a PMOS Vsg -9..+4.4 % over the corners (scratch /tmp/cp/dev.sp, 5 uA).
3. **Kept:** the string from vdd with a PTAT current (weak-inversion PMOS pair 1:8 on rppd)
   injected at its top through Rt: v = k (vdd + I_P Rt). The supply falls 5 % exactly at
   the hot corners, where the PTAT term rises. A least-squares fit of the four corners'
   deviations (vdd, PTAT, Vgs, Vsg) had put almost all weight on vdd + PTAT.

The reference current alone (Vsg/Rr) moved -18..+16 % (the rppd corner is +-11 % and
Vsg does not follow it); adding 2 I_P to the output diode brought it to -6..+5 % (op, all
five corners).
