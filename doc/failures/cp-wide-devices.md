# Single devices wider than about 15 um leave the lv model's fit

**Seen:** A PTAT core for ibias with a 40 um wide PMOS start-up sense device never released its start-up kick. An operating-point deck at tt showed sg13_lv_pmos l=1u at Vsg = 0.454 V carrying 1.10 uA at w=40u, 5.5 uA at w=25u and 8.9 uA at w=20u, but 23.9 uA as four fingers of 10u. The NMOS behaved alike (w=40u leaked 2.5 times what four 10u fingers did).

**Cause:** The kit's lv PSP models are not fitted for fingers much wider than 10 to 15 um, and a single wide finger gives wrong currents with no warning.

**Fix:** Every device wider than 10 um in analog/cp.sp and analog/ibias.sp is made of w=10u fingers in parallel. Device figures taken from single wide fingers before this were measured again.

**Shown by:** cp bench, startup_ibias_ua (row ibias_startup) and the pump currents at every corner.
