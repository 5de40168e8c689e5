# Preset follower: a two-stage follower overshot and kicked its own level

**Seen:** This is the sixth attempt at the preset's 3 mV (the first five are in
doc/failures/cp-preset-follower-gain.md). A two-stage follower was tried in a deck of the pump,
bias, loop capacitor and dlbias at tt, in three preset steps of 100 ns each (01 from
vctrl = 0.35 V, then 10, then 01). Its first stage is the five-transistor stage with the target
on the mirror's output side (n1) and vctrl on the diode side, in one version with NMOS cascodes
on the pair's drains. Its second stage is a PMOS common-source device of about 1 mA, at the
mirror load's current density, with an NMOS sink from the tail's mirror and a cap_cmim Miller
capacitor of 2 to 4 pF from n1 to the output.

| version | error at v_fast, v_mid, v_fast (mV) | within 10 mV after each step (ns) | vctrl peak (V) |
|---|---|---|---|
| single stage, commit ecaa723 | -5.0, +5.4, -5.0 | 44, 33, 32 | |
| two stages, 4 pF | -6.9, -6.9, -2.6 | 85, 91, 68 | 1.07 |
| two stages, cascoded, 4 pF | +1.4, -5.4, +0.8 | 91, 93, 72 | 1.09 |
| cascoded, first stage x2, 2 pF | +1.1, +54, -0.4 | 80, 100, 46 | 1.05 |
| cascoded, half the output stage, 2 pF | -18, +30, -18 | never | 0.90 |

**Cause:** Two effects. With vctrl far from its level the first stage saturates and the output
stage is fully on, and n1 must slew across the Miller capacitor before the output stage throttles
back, so vctrl overshoots by about 0.25 V and rings. As vctrl slews from v_slow to v_fast, the
pair's common source rises by about 0.45 V, and the target-side device couples that into `tgt`,
which sits behind a PMOS switch and a 32 kOhm tap of the level string. v_fast rose to about
1.0 V and the follower followed it. The faster the output, the larger this kick. Note also that
the single stage needs 44 ns to come within 10 mV after the 0.45 V step, so the 25 ns of
preset_settle is out of its reach even without its offset.

**Fix:** Not adopted, and the single stage stays. A next attempt must keep `tgt` still (a
buffered level, or a first stage whose common source does not follow vctrl) and limit the output
stage's current while it slews, or use a trim loop that leaves the fast path alone.

**Shown by:** the cp bench's preset_fast_err_mv, preset_mid_err_mv, preset_settle_ns and
preset_from0_ns (rows preset_fast_accuracy_low, preset_mid_accuracy_high, preset_settle and
preset_from_zero, still pending).
