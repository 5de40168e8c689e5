# Start-up: the v_fast preset stalled for 250 ns after the supply ramp

**Seen:** In the start-up bench at tt, vctrl stayed below 25 mV until about 300 ns although the
logic asserted preset 01 from 50 ns. A deck of the pump, bias, loop capacitor and dlbias on the
same 100 ns supply ramp at tt, with preset 01 from the start, showed the same: vctrl was 21 mV at
300 ns and 0.27 V at 400 ns. The cp bench's cold-ramp figure on the old circuits at tt read
preset_cold_ns = 349 ns (vctrl half way to v_fast after 318 ns), with the bench of commit
ecaa723 run on the pump and bias of commit fef25ad.

**Cause:** Two bias paths held the preset follower off.
1. The PTAT core of ibias starts through a kick device gated by a sense node, `px`, which a copy
   of the PTAT current pulls up and a stack gated by `ibias` pulled down. While the supply
   ramped, `ibias` was still off, and the drain junction of the 80 um sense PMOS in its n-well
   coupled `px` up with vdd. The kick stayed off, and `px` then discharged through the stack of
   eight in about 200 ns, so the PTAT core started only at about 300 ns.
2. The follower's tail was biased from vcp, the pump's cascode bias. vcp sits on about 1 pF of
   cascode gates fed by about 1 uA, and it reached its operating point some 200 ns after `ibias`
   did. Until then the tail carried a small fraction of its current.

**Fix:** In ibias, `px` is held low by 150 fF of cap_cmim and a weak fixed pull-down (w=0.15u
l=40u) in place of the stack, and the sense PMOS is halved to 2 I_P. The kick device is l=1u.
With l=2u vctrl came within 50 mV of v_fast only 140 ns after the ramp at ss_hot, and l=1u
already lets v_fast peak at 1.13 V at ff_cold, because the PTAT gate node carries about 3.5 pF.
In cp, the follower's tail takes its bias from `ibias` through its own mirror, which a PMOS
switch turns on only in a preset, at the tail current it had before (about 0.25 mA). In the deck
above, vctrl now leaves 0 V about 10 ns after the ramp and follows v_fast, which is still about
6 % high 210 ns after the ramp at tt, ss_hot and ff_cold, the PTAT core's own settling. The
pump's power rows did not move.

**Shown by:** the cp bench's preset_cold_ns (row preset_cold), 79 ns at tt at commit ecaa723
(half way after 44 ns), and the start-up bench's
lock_cycles at tt, 121.3 reference cycles from reset release to the lock flag (commit 6b277dd).
