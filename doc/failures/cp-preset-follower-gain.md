# cp: the preset follower misses its level by 4 to 9 mV

**Seen:** cp bench, every corner, commits 9925283 and 46f6d0f: preset_fast_err_mv -3.9 mV at tt
and -7.7 mV at ss_hot, preset_mid_err_mv +6.0 mV at tt, against +-3 mV. Because vctrl never
comes within 3 mV, preset_settle_ns and preset_from0_ns read the whole window (99 and 299 ns).

**Cause:** A systematic offset of the single-stage follower. Its mirror diode sits near 0.7 V
while the output sits at 0.63 V (v_mid) or 0.80 V (v_fast), and with L = 0.5 um at 0.7 mA the
stage has a gain of only about 16. The error is negative at v_fast and positive at v_mid at every
corner, as that predicts.

**Fix:** Not found. Attempts, each in a copy of the pump at tt from a preset run (preset 01 from
0 V, then 10, 01, 10):
1. Load at l=1u with the same W/L: -3.2 mV at v_fast, +6.3 mV at v_mid.
2. Pair at l=1u with the same W/L: -3.8 mV and +4.7 mV.
3. Both: -2.8 mV and +5.0 mV, still never within 3 mV at v_mid.
4. Tail halved: -1.5 mV and +8.4 mV. A longer tail device (less current): -7.1 mV and +3.4 mV.
   The tail trades one level's error against the other's.
5. A cross-coupled PMOS pair beside the mirror for more gain (0.25 and 0.42 of the load): the
   stage latched (-130 mV and -800 mV).
A cascoded follower has no headroom at 1.14 V with targets up to 0.82 V. The next step is a
two-stage follower whose output stage drives the 20 pF directly, or a slow trim loop after the
fast preset.

**Shown by:** cp bench rows preset_fast_accuracy_low, preset_mid_accuracy_high, preset_settle
and preset_from_zero at every corner.
