# pd: first assertion delay too short

Cause. The first cut's assertion delay (NAND2 + three L = 0.4 um inverters into the NAND3)
exceeded the latches' set delay by only 26 ps at tt for a 2 ps offset: the tie between the two
C2MOS nodes regenerates slowly with the taps' 1.1-1.5 ns edges and delays the set by ~150 ps.
DR5 asks for 30 ps at every corner.

Fix. The middle chain inverter made longer (final L = 0.45 um, after the sharpeners of
pd-reset-lost-60pct.md shortened the tie). Assertion margin now 73 ps (tt), 74 ps (ss_hot).

Run that showed it: benches/pd.sp at tt (scratch ngspice), 150 MHz 50 % only:
reset_assert_margin_ps = 26.41.
