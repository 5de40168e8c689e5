# cp / ibias: single devices wider than ~15 um leave the lv model's fit

**Seen:** a PTAT core for ibias with a 40 um wide PMOS start-up sense device never released
its start-up kick; a scratch op (`/tmp/cp/t3.sp`, tt) showed sg13_lv_pmos l=1u at
Vsg = 0.454 V carrying 1.10 uA at w=40u, 5.5 uA at w=25u, 8.9 uA at w=20u, but 23.9 uA as
w=10u m=4 (and 23.9 uA as w=40u ng=4). NMOS likewise (w=40u leaked 2.5x what 4 x 10u did).

**Cause:** the kit's lv PSP models are not fitted for fingers much wider than ~10-15 um;
a single wide finger gives wrong currents without any warning.

**Fix:** every device wider than 10 um in analog/cp.sp and analog/ibias.sp is made of
w=10u fingers in parallel (m=). Device facts taken from single wide fingers before this
(first leakage table) were measured again with w<=10u.
