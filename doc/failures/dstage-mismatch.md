# dstage: the inverter devices, not the starving devices, set the delay mismatch

**First cut.** Starving devices at L = 0.52 um as DR9 asks, but the inverter devices at minimum
length (NMOS 6u/0.13, 0.78 um2).

**What showed it.** Scratch runs with the kit's mismatch models (mos_tt_mismatch, tt, band 2,
vctrl 0.63 V; /tmp/line/c/mc.py, stage delays tap k -> k+1 normalised per run): sigma/delay
0.70 % a stage (16 stages). With mismatch left on only the starving devices: 0.35 %; only the
inverter devices: 0.59 % (24 stages each). On the slow starved ramp the receiving inverter's
threshold offset moves the crossing by dV/slope, i.e. ~dV/(VDD/2) of the delay, and the NMOS
inverter (A_VT 3.9 mV.um on 0.78 um2, ~4.4 mV) was the largest term.

**Fix.** NMOS inverter 9u/0.2 (1.8 um2), PMOS inverter 14u/0.13; the line's current and
capacitance rescaled for the range. Final design, same method, 16 seeds (128 stages): 0.59-0.67 %
per batch of 32, 0.63 % pooled (0.67 % after correcting for the per-run mean); by part, with
mismatch left on one group only (32 stages each): starving 0.47 %, NMOS inverters 0.36 %, PMOS
inverters 0.31 %, switches and band logic 0.16 %, each including a 0.16 % systematic ramp along
the line that the nominal run shows (817.6 -> 821.3 ps, the shared vcn/vcp nodes kicked by the
passing edge). The stage therefore sits at its 0.65 % budget, not below it.
