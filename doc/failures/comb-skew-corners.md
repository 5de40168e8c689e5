# comb: rise/fall skew moved with the N/P corner

**First cut.** Every tap: standard input inverter, F, G; odd taps one more inverter H
(parity: a rising `out` edge and a falling one cannot pass the same number of inverting
stages). All G and H alike (1/2 um); the stack widths tuned so that the PMOS stack's rise
was as much slower than the NMOS stack's fall as H takes, i.e. only the sums matched.

**What showed it.** Scratch comb bench (eight ideal taps, 150 MHz, 0.625 ns ramps,
ngspice on the kit models, /tmp/dig/tb_comb.sp): skew (rise delay - fall delay) -3 ps at
tt but -28 ps at sf_hot and -1 ps at fs_hot, with the stacks' stage delays moving 20 % in
opposite directions (PMOS stack 103 -> 105 -> 128 ps, NMOS stack 92 -> 121 -> 103 ps at
tt / sf_hot / fs_hot). A 30 ps budget could not be held that way.

**Cause.** The falling path held one more NMOS transition (the NMOS stack) than the rising
path; at a skewed corner its delay moves against the PMOS stack's.

**Fix.** Match the N-transition time and the P-transition time of the two paths
separately: the even taps' G has a weak NMOS (0.3 um; its fall stands in for the NMOS
stack), H has a weak PMOS (0.6 um; its rise stands in for the PMOS stack); PMOS stack
1.8 um. Scratch sweep over the five corners then gave about -8 to +14 ps; the figures of
record are comb_skew_ps from benches/cells.sp.
