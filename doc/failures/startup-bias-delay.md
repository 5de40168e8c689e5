# Start-up bench: vctrl stays near 0 V for 250 ns after the v_fast preset is asserted

**Seen:** the start-up bench at tt (benches/startup.py, supply ramp of 100 ns, no initial
condition, rst_n released at 120 ns). The control logic asserts the v_fast preset from 50 ns,
but vctrl stays below 25 mV until about 300 ns and reaches v_fast only at about 500 ns. The
lock flag comes 194 reference cycles after the reset release. The loop model with the RTL at
the same corner counts 150, so lock_match_pct = 23 % against the own row's 20 %.

**Cause:** the start-up of ibias's PTAT core and the preset follower's tail, which took its bias
from vcp (doc/failures/startup-preset-stall.md). The model's preset started slewing at once, so it
left out about 37 cycles.

**Fix:** both. The model carries the bias's start after power-up, measured by a block run at the
corner (preset.powerup_delay_s), and the logic bench holds clk_ctl until the model's line runs
(doc/failures/logic-search-before-bias-start.md). The circuit fix in ibias and the pump brings
that delay from 253 ns to 17 ns at tt and 24 ns at ss_hot (model bench, commit 6b277dd).

**Shown by:** the start-up bench at tt, lock_cycles, model_lock_cycles and lock_match_pct.
