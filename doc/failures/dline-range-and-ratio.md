# dline: the first sizing missed the range at ff_cold and the band ratio at ss_hot

**First cut.** Starving devices 4u/8u (N/P, L 0.52 um), inverters 6u/16u, unit band capacitor
15 fF, always-on current I0 ~20 uA against a ~14 uA swing of the V-to-I part.

**What showed it.** Scratch runs of the bands bench body (/tmp/line/c/sc.py): ss_hot 125 C
D_min(0) = 5.98 ns (aim <= 5.8), D(0.35)/D(0.80) = 1.30 in band 0; ff_cold -40 C D_max(7) =
11.5 ns, below the 13.33 ns that 75 MHz needs. The lightly starved stage turns a current ratio
into a smaller delay ratio, and the corners (ss: 1.14 V, rppd and caps +10 %; ff: the opposite)
spread D_min(0) by ~1.8x between ss_hot and ff_cold.

**Fix.** I0 cut to ~4.5 uA (R0 ~156 kOhm) with R1 ~24 kOhm, so the current swings ~2.7x over
0.35-0.80 V (R ~1.5 at 125 C, ~2 and more when cold); starving devices 5u/10u for a faster
band 0; unit band capacitor 21 fF. A first retune (unit 19 fF) still left ff_cold at 125 C with
D_max(7) = 13.61 ns (f_low 73.5 MHz, signoff sim bands --corner ff_cold): the slow end speeds up
when hot, so the unit grew to 21 fF and the bias current fell ~4 %. Final: ss_hot 125 C
D_min(0) = 5.17 ns, ff_cold 125 C D_max(7) = 14.72 ns (benches/bands.sp through signoff sim).
