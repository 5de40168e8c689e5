# Loop released outside the detector's capture range

**Seen:** loop bench at tt, commit 10362e6, from power-up with vctrl at 0 V: the sequencer stepped from gear 32 to gear 8 two clk_ctl cycles after release and to gear 2 four cycles later, then sat in gear 2 with the line 0.9 ns short of T, which at 0.6 uA is over a thousand cycles from lock.

**Cause:** The bench sequencer held the v_fast preset for 2 clk_ctl cycles and v_mid for 3, about 66 ns in all. From 0 V the preset follower slews about 12 mV/ns, so at release vctrl was 0.38 V, not v_mid (0.63 V), and D was 13.7 ns, about 2T. That lies outside the capture range d T < D < (2 - d) T, where the detector gave both outputs and signs that flipped with the harmonic, and the ladder stepped down on them. The same run showed a second cause. The sequencer's outputs reached the deck only when they changed, so its power-up value (preset 01) never reached the deck during the v_fast phase.

**Fix:** The sequencer holds v_fast for 8 clk_ctl cycles, enough for the preset from 0 V, and its outputs read 0 until 1 ps and then take their initial values. The control logic keeps the rule that a preset lasts until vctrl has settled from any start, power-up included. The slow preset itself stays on the pending list (preset_from_zero, preset_settle).

**Shown by:** loop bench at tt, locked_from_0v (row dr6_startup_vctrl_zero): lock flag at 848 ns in the sign-off run of commit bccb1dd.
