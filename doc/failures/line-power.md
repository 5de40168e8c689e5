# Line power over the 0.8 mW budget

**Seen:** The bands bench at tt, 27 C, gives line_power 944 uW at 150 MHz with the line locked
(D = T) in band 1, the band the search keeps (909 uW at -40 C, 1030 uW at 125 C). The plan's
budget is 800 uW.

**Cause:** A starved line at lock draws about twice its starving current times the supply, and
the starving current is set by band 0 at v_mid at ss_hot, -40 C, which must stay below a
150 MHz period. The three heavier tap inputs on every tap raised the fixed capacitance, so the
current had to rise by half. The bias alone takes about 190 uW.

**Fix:** None met the budget. Attempts, each a bands bench run at tt (27 C):
1. Band units 1.2/3 um, starving 15/7.5 um: 1089 uW, locked in band 2.
2. Band units 1.25/3 um (the design kept): 944 uW, locked in band 1.
3. Inverter devices cut to 10/6.5 um: 961 uW, locked in band 2, with band 0 10 % faster than
   needed. It was not kept, because the smaller inverters raise the stage's delay mismatch from
   about 0.63 % to 0.70 % (estimated from the areas) against the 0.65 % budget of the tap-spacing row.

**Shown by:** The bands bench at tt (line_power).
