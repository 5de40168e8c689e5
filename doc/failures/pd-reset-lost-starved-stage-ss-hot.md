# Detector reset lost at ss_hot behind the starved-ramp delay stage

**Seen:** pd bench at ss_hot on commit 1802673, whose delay stage has starved ramps on its inner
nodes and unstarved sharpeners (DR22, DR23). At 150 MHz, 60 % duty, four cycles of the sweep
failed, lost_resets 4 against the row pd_reset_kept (at most 0). These are the cycles with
offsets of 2, 1, -1 and -2 ns (cycles 1, 2, 19 and 21). The pulse ran on into the next cycle in
cycles 1 and 19, and no reset cycle was found around the set in all four. The run with every cell drawn (`signoff run signoff/pd.toml`) and the
run with the schematic fixtures (`signoff sim signoff/megdel.toml pd --corner ss_hot`) failed
in the same four cycles. Every other row of the bench was met at ss_hot, and tt, sf_hot, fs_hot
and ff_cold lost no reset on the drawn cells.

**Cause:** Not established. The schematic fixtures fail as the drawn ones do, so the stage's
layout is not the cause. The cycles are those of the earlier note "Detector reset lost at 60 %
duty with 2 ns offsets", where both inputs are low for only 0.4 T - 2 ns.

**Fix:** Open. The detector and its bench were not changed with the stage's layout.

**Shown by:** pd bench at ss_hot (lost_resets, row pd_reset_kept of signoff/megdel.toml), on the
drawn cells of signoff/pd.toml and on the schematic fixtures.
