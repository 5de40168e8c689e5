# Band search read the line before its bias had started

**Seen:** logic bench, harmonic_duty_60 at tt (tests/cases/model_tt.json after the tracking
current change), 150 MHz, 60 % duty, 150 ps sampling jitter: lock after 364 reference cycles in
band 2, against the limit of 200. The harness trace showed two searches. The first began 30
cycles after the reset release with vctrl still at 0 V and D of band 4 at 2.07 T. Its harmonic
bits were aliased (shl and shs both set in some samples), and it kept band 4, which cannot reach
T even at v_fast (1.08 T). The acquisition ran gear 32 for 96 cycles and gear 8 for 128 cycles of
dn and restarted at cycle 280. The second search read su and sd only (shl and shs clear), chose
band 2 and locked 32 cycles after its release. The 40 % and 50 % cases ran the same stale first
steps and reached band 1 by chance.

**Cause:** the harness clocked the logic from the reset release, but the model's bias starts
253 ns after power-up (preset.powerup_delay_s), and the line passes no edge until vctrl reaches
v_slow, at about 300 ns. clk_ctl is tap2 / 2, so the logic cannot run before the line does. At
150 MHz both presets had ended before vctrl moved at all. Neither the harmonic override nor the
sampling jitter turned band 2 into a pass. Band 2 is correct there, because the v_mid preset
settles 6 mV above v_mid, where band 2 is 40 ps shorter than T (at v_mid exactly it is 3.5 ps
longer).

**Fix:** the harness holds clk_ctl while `plant.running` is false and advances the reference
alone, with the preset the logic drives in reset. The lock count still runs from the reset
release, so the dead time (37 cycles at 150 MHz) is counted. Each nominal cold start also
checks that lock comes in the band shorter than T at the preset's settled level. No change to
the RTL was needed.

**Shown by:** logic bench at tt, harmonic_duty_60: lock after 119 cycles in band 2, 21 of 21
tests passed. With the clock hold removed from the harness, cold_start_150 fails with "locked in
band 1, the search should give 2".
