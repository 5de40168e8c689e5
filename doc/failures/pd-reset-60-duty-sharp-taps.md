# pd: no reset at 60 % duty with 1 and 2 ns offsets on sharp taps
**Seen:** pd bench with the redesigned delay stage (sharp, balanced tap edges of about 130 ps)
as the detector's drive, 150 MHz, 60 % duty. At the 2 ns and 1 ns offsets of both signs the
reset does not clear the latches between two cycles, and the bench counts 4 lost resets
(figure lost_resets):
- ss_hot, system configuration (`signoff sim signoff/megdel.toml pd --corner ss_hot`, commit
  9278a7d, whose sweeps are those of a7bd6d1): `nr` never falls between the two cycles ("no
  reset cycle around the set"), and the pulse of the 2 ns cycles is carried.
- ss_cold, the detector's configuration with the stage's schematic (commit 9278a7d): `nr` is
  low for 104.6 ps only, the latch is not armed before its set (release margin -13283 ps) and
  the pulse is carried.

At tt (system configuration, same commit) every reset is kept, and the shortest is 302 ps.
With the former stage (slow rise of about 1.15 ns, fall of about 0.7 ns) the shortest reset was
254 ps at ss_hot and 300 ps at ss_cold.

**Cause:** at 60 % duty with a 2 ns offset both pins are low for only 0.4T - 2 ns = 667 ps at
150 MHz. The assertion delay from the later fall to `nr` is 931 ps at ss_cold and 1024 ps at
ss_hot (assertion margin plus set delay of the 2 ns cycles), so the earlier pin rises again and
releases the reset before it is asserted. The former stage's slow rise reached the detector's
standard tap input, whose switching point lies above VDD/2, several hundred picoseconds after
its VDD/2 crossing, which lengthened the low gap inside the detector. The sharp edges take that
slack away.

**Fix:** not mended. A shorter chain alone cannot meet both rules of DR5 on sharp edges: the
assertion delay must exceed the set delay at 2 ps plus 30 ps (811 ps + 30 ps at ss_cold,
150 MHz), and it must end, with time to precharge both latches, inside the 667 ps gap. The
detector needs a set delay at 2 ps well below the gap, or a reset that no longer waits for both
inputs to be low at large offsets. Both change the core or the reset logic, and are open.

**Shown by:** pd bench, row pd_reset_kept at ss_hot in signoff/megdel.toml, and row
pd_drawn_reset_release at ss_cold in signoff/pd.toml once its drawn stage is the redesigned
one.
