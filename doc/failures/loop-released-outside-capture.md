# Loop bench: released outside the detector's capture range, stuck in gear 2

**Seen in:** the transistor loop at tt (benches/loop.py through signoff, and a diagnostic run of
the same deck to 200 ns with su, sd and clk_ctl written out), commit 10362e6.

**What happened:** the run starts at power-up with vctrl at 0 V. The sequencer stepped from
gear 32 to gear 8 two clk_ctl cycles after release and to gear 2 four cycles later, then sat in
gear 2 with the line 0.9 ns short of T: at 0.6 uA that is over a thousand cycles.

**Cause:** the bench sequencer held the v_fast preset for 2 clk_ctl cycles and v_mid for 3, about
66 ns in all. From 0 V the pump's preset follower slews about 12 mV/ns, so at release vctrl was
0.38 V, not v_mid (0.63 V), and the line's delay was 13.7 ns, about 2T: outside the detector's
capture range (d T < D < (2 - d) T). There the detector gave both outputs at once and signs
that flipped with the harmonic, and the ladder stepped down on them.

**Fix:** the sequencer holds v_fast for 8 clk_ctl cycles, enough for the preset from 0 V. For the
control RTL this is a rule: the preset lasts until vctrl has settled from any start, power-up
included (doc/control.md). The slow preset itself stays on the pending list (preset_from_zero,
preset_settle).

**Second cause, found in the same diagnostic run's plot:** the bench sequencer's outputs reached
the deck only when they changed. Its power-up value, preset 01, never changed before the
first step, so the deck saw no preset for the whole v_fast phase (vctrl stayed at 0 V until
the v_mid preset began). **Fix:** the sequencer's outputs read 0 until 1 ps and then take
their initial values, so the deck sees preset 01 from the start.
