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

**Fix:** the reset no longer waits one fixed delay after both inputs are low (commits 1397182
and fd6a313). Its enable `s` is NOR(`nrf`, `y`). `nrf` is low while both inputs are low, and `y`
falls once one input has been low for its own input-low delay (two inverters a side, the second
with a 0.3/0.2 um pull-up, and a NOR of the two sides). Near a tie both inputs fall together,
so the reset waits for the input-low delay, which covers the set delay with the core's
regeneration in it. At large offsets the earlier input has been low since long before the later
fall, so only `nrf`, `s` (a series pull-up of 0.8 um) and `nr` follow the later fall, which
covers the set delay of a clear decision and leaves the 60 % duty gap to the reset. Since the
redrawn cell is wider (52.4 x 22.1 um against 44.4 x 19.92 um), `nr` carries 14.1 fF instead
of 10.7 fF, and the release PMOS of `nr` went from 1.5 to 2.5 um. With 1.5 um a cut of the pd
bench at ff_cold gave a release margin of 31.5 ps. With a 1 um series pull-up in `s` (commit
1397182) the assertion margin at sf_hot was 38.4 ps (pd bench, system configuration), so the
pull-up went to 0.8 um.

The pd bench then keeps every reset. In the whole run of signoff/pd.toml (commit 64c8455,
drawn cells) and in one `signoff sim signoff/megdel.toml pd` run a corner of commits fd6a313
and 64c8455, which hold the same detector (system configuration), the figures are:

| figure | tt | ss_hot | ff_cold | sf_hot | fs_hot | ss_cold |
|---|---|---|---|---|---|---|
| lost resets, drawn cells | 0 | 0 | 0 | 0 | 0 | 0 |
| shortest reset, drawn cells (ps) | 451 | 380 | 506 | 499 | 412 | 338 |
| release margin, drawn cells (ps) | 77.6 | 84.4 | 56.2 | 74.7 | 82.5 | 86.3 |
| assertion margin, drawn cells (ps) | 83.9 | 93.6 | 64.4 | 60.4 | 80.0 | 135.9 |
| lost resets, system configuration | 0 | 0 | 0 | 0 | 0 | none |
| shortest reset, system configuration (ps) | 458 | 381 | 508 | 503 | 401 | none |

Every shortest reset comes at 60 % duty after a 2 ns offset. The release margin is least in
the same cycles, because in the short gap the core's nodes are not precharged fully low, so the
next set comes up to 42 ps sooner ("Phase detector", section "Reset timing").

**Shown by:** pd bench, row pd_reset_kept in signoff/megdel.toml at every corner, and row
pd_drawn_reset_release at ss_cold in signoff/pd.toml.
