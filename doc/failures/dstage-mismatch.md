# Inverter devices, not the starving devices, set the delay mismatch

**Seen:** Mismatch runs with the kit's mismatch models (tt, band 2, vctrl 0.63 V, 16 stages a run) gave a stage delay sigma of 0.70 % of the delay, with the starving devices at L = 0.52 um as DR9 asks and the inverter devices at minimum length (NMOS 6u/0.13). Mismatch on the starving devices alone gave 0.35 %, on the inverter devices alone 0.59 %.

**Cause:** On the slow starved ramp the receiving inverter's threshold offset moves the crossing by about dV/(VDD/2) of the delay, and the NMOS inverter (A_VT 3.9 mV um on 0.78 um2, about 4.4 mV) was the largest term.

**Fix:** The NMOS inverter is 9u/0.2 (1.8 um2) and the PMOS inverter 14u/0.13, with the line's current and capacitance rescaled for the range. Over 16 seeds (128 stages) the stage sits at 0.63 % pooled (0.67 % with each run's mean removed), at its 0.65 % budget and not below it. By group the starving devices give 0.47 %, the NMOS inverters 0.36 %, the PMOS inverters 0.31 % and the switches and band logic 0.16 %, each including a 0.16 % systematic ramp along the line.

**Shown by:** The taps bench (row tap_spacing, 30 samples at tt): worst 1.61 % of T/8 (sample 9), per-stage sigma 0.64 % pooled over every stage (commit b7829a0, doc/taps.md). The group figures above come from mismatch runs outside sign-off.
