# Combiner rise/fall skew moved with the N/P corner

**Seen:** A first comb (every tap through the standard input inverter, F and G, the odd taps through one more inverter H, the stack widths tuned so that only the sums of the path delays matched) in a deck of the comb alone with eight ideal taps at 150 MHz gave a skew of -3 ps at tt, -28 ps at sf_hot and -1 ps at fs_hot. The PMOS stack's stage delay went 103, 105 and 128 ps and the NMOS stack's 92, 121 and 103 ps at tt, sf_hot and fs_hot.

**Cause:** The falling path held one more NMOS transition than the rising path, so at a skewed corner its delay moved against the PMOS stack's.

**Fix:** The N-transition time and the P-transition time of the two paths are matched separately. The even taps' G has a weak NMOS (0.3 um) in place of the NMOS stack, and H has a weak PMOS (0.6 um) in place of the PMOS stack. The five corners then gave -8 to +14 ps.

**Shown by:** cells bench, comb_skew_ps (row comb_skew) at every corner.
