# First line sizing missed the range at ff_cold and the band ratio at ss_hot

**Seen:** The bands bench's decks on the first cut (starving devices 4u/8u N/P at L 0.52 um, inverters 6u/16u, 15 fF unit band capacitor, an always-on current of about 20 uA against a 14 uA swing) gave D_min(0) = 5.98 ns at ss_hot 125 C (aim at most 5.8 ns) and D(0.35 V)/D(0.80 V) = 1.30 in band 0. At ff_cold -40 C D_max(7) was 11.5 ns, below the 13.33 ns that 75 MHz needs.

**Cause:** A lightly starved stage turns a current ratio into a smaller delay ratio, and the corners (ss at 1.14 V with passives +10 %, ff the opposite) spread D_min(0) by about 1.8 times between ss_hot and ff_cold.

**Fix:** The always-on current was cut to about 4.5 uA (R0 about 156 kOhm, R1 about 24 kOhm), so the current swings about 2.7 times over 0.35 to 0.80 V. The starving devices went to 5u/10u for a faster band 0, and the unit band capacitor to 21 fF, because at 19 fF ff_cold at 125 C still gave D_max(7) = 13.61 ns (the slow end speeds up when hot). The result was D_min(0) = 5.17 ns at ss_hot 125 C and D_max(7) = 14.72 ns at ff_cold 125 C.

**Shown by:** bands bench, f_low_mhz, f_high_mhz, d_min_b0_ns and d_max_b7_ns (rows lock_low, lock_high, band0_fast_margin and band7_slow_margin) at every corner and both temperatures.
