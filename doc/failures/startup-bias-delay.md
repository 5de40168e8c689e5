# Start-up bench: vctrl stays near 0 V for 250 ns after the v_fast preset is asserted

**Seen:** the start-up bench at tt (benches/startup.py, supply ramp of 100 ns, no initial
condition, rst_n released at 120 ns). The control logic asserts the v_fast preset from 50 ns,
but vctrl stays below 25 mV until about 300 ns and reaches v_fast only at about 500 ns. The
lock flag comes 194 reference cycles after the reset release. The loop model with the RTL at
the same corner counts 150, so lock_match_pct = 23 % against the own row's 20 %.

**Cause:** not traced to a device yet. The preset follower runs from the bias, whose start-up this
run does not record, and the pump's own bench lists the preset from 0 V as slow (preset_from_zero).
The model's preset starts slewing at once, so it leaves out about 37 cycles.

**Fix:** open. Either the preset moves vctrl from power-up at once, or the model counts the
delay (the cold-start budget of 200 cycles is the model's row).

**Shown by:** the start-up bench at tt, lock_cycles, model_lock_cycles and lock_match_pct.
