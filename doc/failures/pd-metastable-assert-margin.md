# pd: assertion margin lost at sub-picosecond offsets
**Seen:** pd bench, sub-picosecond cases at tt: the assertion margin fell from 100 ps at 2 ps to
-87 ps at 0.1 ps (150 MHz). A single-cycle cut of the pd bench at ss_hot gave 48 ps at 2 ps,
-72 ps at 0.5 ps and -267 ps at 0.14 ps. Every case still fired one output and cleared it.
**Cause:** near a tie the set delay grows by the core's regeneration time constant for every
factor of e in the offset. At ss_hot the core's PMOS stack has little overdrive at the
metastable point, and the set delay grew by 60 to 100 ps for every halving of the offset.
**Fix:** the cross-coupled NMOS went from 0.5 to 1 um and the core's PMOS from 1 to 1.5 um. The
same cut at ss_hot then gave 93 ps at 2 ps, 2 ps at 0.5 ps and -142 ps at 0.14 ps. A longer
assertion chain (middle inverter L = 0.6 um) was tried and dropped, because with the retuned
line's edges it left the latch node x at 0.55 V after the short reset at 60 % duty with a 2 ns
offset (ss_hot). The sub-picosecond assertion margin is a stretch row, because no finite
assertion delay covers a set delay that grows without bound as the offset goes to zero.
**Shown by:** pd bench, small_reset_assert_margin_ps (row dr20_small_assert) beside
small_lost_pulses and small_carried_pulses (rows dr20_small_lost, dr20_small_carried).
