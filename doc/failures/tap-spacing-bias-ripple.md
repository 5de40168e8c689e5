# Systematic tap spacing 1.7 % of T/8: the bias lines rippled at twice the reference

**What showed it.** The sign-off run of the loop bench (CI of commit a637317): the project's
row dr3_tap_spacing_systematic read 1.69 % of T/8 at tt (at most 1, the plan's DR3 budget).

**Where.** Scratch runs of the analog core at a fixed vctrl with D = T (a deck not kept in the project,
tt, band 1): the rising-edge spacing per stage, against the mean, read -1.9, +0.8, +0.8, -0.5,
-1.0, +0.8, +0.8, -0.6 % of T/8: a pattern with a period of four stages, i.e. half the
reference period. ss_hot (band 0) gave the same pattern, +-1.5 %.

**Cause.** vcn and vcp had no capacitance but the starving devices' gates (~0.7 pF) behind
15-19 kOhm diodes. Every edge of every stage kicks both lines through the starving devices'
gate-drain capacitance; rising and falling edges travel at slightly different speeds and the
rising and falling waves are half a period apart, so the kicks do not tile evenly and leave a
ripple at twice the reference. The delay moves ~0.35 % per mV of vcn.

**What was tried.** 10 pF ideal capacitors on vcn (to vss) and vcp (to vdd): the pattern fell to
+-0.3 % (a stage-1 residue of -0.3 % stays); 3 pF: +-0.6 %; 5 pF: +-0.45 % (scratch, tt). A large
capacitor alone behind the old diodes would have put a ~50-80 ns pole in the loop.

**Fix, first try.** dlbias: MOS decoupling, ~2.5 pF on each line (NMOS gate to vss on vcn, PMOS
gate to vdd on vcp), and the vcn / vcp diodes and their branches at 3x (m=3), which keeps the
lines' voltages and cut their impedance to 5-6.4 kOhm. Scratch core runs: max deviation 0.68 % at
tt and 0.62 % at ss_hot. The sign-off run of that commit (8d74e93, clean clone, every corner) met
every loop row (tap spacing 0.50-0.67 %, duty 48.8-50.4 %), but the lock flag rose at 1468 ns at
fs_hot and 1408 ns at ss_hot (219 and 210 reference cycles; 761 and 1208 ns before). Reading that
run's detector pulses cycle by cycle: the line sat within 3 ps of T from ~750 ns at fs_hot, while
the bang-bang dither ran 7 cycles down, 9 up (16-cycle period; 25 at ss_hot), so a window of 4
clk_ctl samples often held one sign only and the lock rule waited. The lines' time constant
(16-21 ns at 0.53 V, against 10-13 ns before) had lengthened the loop's latency.

**Fix.** The diodes and their branches at 5x (m=5): 3.0 / 3.8 kOhm, and with the same capacitors
10-12 ns at 0.53 V, about the old lines' time constant; the bias costs ~120 uW more than the first
cut at tt (188 uW at v_mid, dlbias alone). Sign-off run of that commit (bccb1dd, clean clone):
tap spacing 0.49-0.68 % of T/8, lock flag at 701-1248 ns over the five corners (fs_hot 748 ns),
line_power 761 uW at tt (at most 800). The dither in track still runs 5-9 cycles one way, so the
lock rule's 4-sample windows stay marginal: an open point for the RTL in doc/control.md.
