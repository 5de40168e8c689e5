# Megdel review table

The project's own record of the design-review findings (DR1-DR9, "Megdel design review (plan,
before any circuit)") and of the second review's cases, each with the test or run that
answers it and its status. Figures are quoted in the README's results table with the run
that made each; the rows named here are in signoff/megdel.toml.

Status words: **answered** (a test or run in the project shows the fix, as the finding asks);
**partly answered** (some of the asked tests exist; the rest are pending, with reason);
**not yet built** (the part that would show it does not exist yet; on signoff/pending).

| finding | fix in the design | test or run in the project | status |
|---|---|---|---|
| DR1 acquisition overshoots and hunts | pump gears 32/8/2/1 (fixed 10, 2.6, 0.64 uA, second review case 3), one step down per sign reversal; loss of lock only after 64 one-sided samples | the transistor loop's lock transient at every corner (loop bench: lock_cycles, doc/plots/lock_transient_tt.png); the behavioural view (tests/test_behavioural.py) | partly answered: the model and cocotb cold start at 75/100/125/150 MHz (cold_start row) are not built yet (pending) |
| DR2 lock parked at the fast rail | V-to-I dlbias, the band spans vctrl 0.35-0.80 V; search at v_mid | cp bench: dr2_cp_balance (up/dn within 10 % over 0.35-0.80 V, every gear, every corner); bands bench: d_mid_b0 and the band edges at every corner and both temperatures; loop bench: vctrl_lock_v | partly answered: Kdl at the lock point in the model is not built yet (pending) |
| DR3 tap0 and tap8 had different edges | replica stage before tap0, dummy stage after tap8, three standard tap inputs on every tap (tload); vcn/vcp decoupled (2.5 pF each, behind 5x diodes) so the stages' edges do not ripple the bias at twice the reference (doc/failures/tap-spacing-bias-ripple.md) | loop bench at tt: dr3_tap_spacing_systematic (systematic spacing in the locked loop); static_phase_error and dj rows at every corner | partly answered: the taps bench (30 mismatch samples, every corner) is not built yet (pending) |
| DR4 harmonic detector sampled taps on their edges | tsamp: hand-written samplers clocked by clk_ctl; harmonic bits from rising edges only (shl) plus tap0's level at tap6's rise (shs) | cells bench: tsamp_samples (samplers; shl/shs at D = T, 0.5T, 1.5T) at every corner | partly answered: the cocotb cases at lock with sampling jitter, 40/60 % duty and a forced 2T start need the control RTL (pending) |
| DR5 detector reset rule inverted | reset releases fast, asserts late | pd bench at every corner: dr5_reset_release, dr5_reset_assert (>= 30 ps), pd_sign, pd_width_min/max; planted fault tests/faults/pd_no_assert_delay.patch must fail pd_width_min | answered |
| DR6 logic clocked by the line it controls | rst_n and cklos act asynchronously; the line keeps a floor current below v_slow | loop bench at tt starts at power-up with vctrl = 0 V (dr6_startup_vctrl_zero); cells bench: cklos_time_low/high, cklos_no_false_loss, cklos_recover at every corner | partly answered: the reference stopped high and low for 2 us and restored (cocotb and transistor) is not built yet (pending) |
| DR7 nothing held vctrl in the benched window | up stops at v_slow, dn at v_fast | cp bench at every corner: dr7_clamp_low, dr7_clamp_high (within 20 mV under a continuous up or dn at gear 32) | partly answered: the cases at 0.97 f_low and 1.03 f_high (range_err set, lock never set) need the control RTL (pending) |
| DR8 bandwidth window not budgeted | I_track(b) proportional to D_mid(b)^-1.5, scaled by icp | cp bench: i_track_b0..b7 | not yet built: the bandwidth rows need the model and .noise (pending) |
| DR9 starving-device mismatch | starving devices at L = 0.52 um | dstage sizing (comments in analog/dstage.sp); a scratch mismatch estimate by the line's design run (not a sign-off figure) | not yet built: the tap_spacing row needs the taps bench with 30 samples (pending) |

## Second review (cases found by reading the plan)
Recorded in doc/design_review.rst. Each case here with what was done and what shows it.

| case | resolution | shown by | status |
|---|---|---|---|
| 1 loss of lock from ordinary dither | the rule (64 one-sided clk_ctl samples in track, apart from the ladder's limit) is in doc/control.md and the bench sequencer | a long lock-hold test with sigma at both ends of the permitted delta/sigma needs the model and the RTL | not built yet (pending: review2_case1) |
| 2 harmonic detector blind below d T | tsamp's shs bit (tap0's level at tap6's rising edge) | cells bench tsamp_samples: shl/shs read 0/0 at D = T, 0/1 at 0.5T, 1/1 at 1.5T | sampler fixed; the search logic that uses it is not built yet (pending: review2_case2) |
| 3 top gear too weak | acquisition gears fixed at 10, 2.6, 0.64 uA for every band | cp bench i_up/i_dn per gear; loop bench lock transient | fixed in the pump; the 200-cycle cold start at 75 MHz needs the model (pending: review2_case3) |
| 4 band 0 at v_mid rejects 150 MHz on slow silicon | release in band 0 when band 0 is still too long at v_mid (doc/control.md; the loop bench's search does so); line sized so D_mid(0) < T | bands bench band0_mid_below_t at every corner and both temperatures | line answered; the RTL rule not built yet (pending: review2_case4) |
| 5 reference loss resets the divide ratio | only rst_n resets div, icp and a forced band (doc/control.md) | a cocotb case with a 2 us reference gap at /4 needs the RTL | not built yet (pending: review2_case5) |
