# dstage: the switched-cmim band made the line the costliest part of the loop

**Cause.** ngspice's cost is one PSP evaluation per device instance. Each dstage carried, besides
its 8-device starved pair, 24 band instances: per bit a local inverter (2) and, on each of the two
nodes, a transmission gate (2) and a hold NMOS (1) in front of a cap_cmim. 32 PSP instances a
stage, 327 in dline (ten stages and dlbias), the largest share of megdel_core, which the loop
bench must run at five corners inside two hours.

**First slim cut (did not work).** One PMOS per bit per node, gate on the node, source and drain
on the band bit (unit 2u/1u). Bit = 0 still left ~5 fF per unit on the node (gate-to-well
capacitance ~20 % of Cox, scaling with area, measured by a 1 MHz AC C-V sweep, scratch
/tmp/line2/s/cv.sp and cv2.sp, tt): band 0 slowed from 4.32 to 5.49 ns at vctrl 0.80 V and band 7
gained too little (scratch bands subset /tmp/line2/s/new_2u_1u_125.sp, tt, 125 C). That would
have broken f_high and d_mid_b0 at ss_hot.

**Fix.** One NMOS per bit per node, gate on the band bit, source and drain on the node, bulk vss.
On (bit = vdd): the channel inverts for node < ~0.85 V, ~Cox.W.L to the bit line. Off (bit = 0):
only overlap and junction, which scale with W, not W.L; with long narrow units (1u/2.2u, binary
by m = 1, 2, 4) the on/off ratio is ~15 (C-V sweep: 1u/2u gives 29 fF on at 0 V, 1.8 fF off).
Every node has a DC path, so no floating plate (doc/failures/dstage-floating-band-caps.md).
Unit chosen from scratch runs at tt 125 C (1.2u/2u: band 7 12.43 ns at 0.80 V, 11 % above the
previous 11.20 ns; 1u/2.2u: 11.71 ns, band 0 4.40 against 4.32 ns).

**Instance counts (PSP, m= not counted).** dstage 32 -> 14; dline 327 -> 147; megdel_core in the
present tree 520 -> 340.

**Speed.** The same nine-transient subset of the bands bench (bands 0, 3, 7 at 0.80, 0.35,
0.63 V; tt, 125 C; two runs side by side): 61 s with the previous stage, 27 s with this one. The
whole bands bench at tt: 3 min 38 s before, 2 min 43 s now (signoff sim, -j 2).

**The runs that checked it.** `signoff sim signoff/megdel.toml bands --corner C -j 2` for C = tt,
ss_hot, ff_cold, sf_hot, fs_hot (each at -40 and 125 C, and the power run at the corner's own
temperature); every bands row met; figures in the report of this change. Mismatch was not rerun:
argued from areas. A band unit's Vt offset moves where its channel turns on (~0.85 V), which
matters only on a node's falling half (1.2 -> 0.6 V, the capacitor on for its last ~0.25 V):
band 7 has 15.4 um2 a node, sigma(Vt) ~1 mV (A_VT 3.9 mV.um), i.e. ~0.4 % of that band charge,
~half of the falling node's charge, and one falling node per tap edge: ~0.1 % a stage (band 2,
the band of the mismatch runs: ~0.08 %). In quadrature with the previous 0.63 % pooled that is
~0.64 %: still at the 0.65 % budget, not below it (the replaced switches and band logic showed
no random part beyond the 0.16 % systematic ramp).

**Left open.** The bit lines b0..b2 now carry the band capacitors' return current (AC ground):
in the chip they need stiff drivers and local decoupling; the benches drive them from ideal
sources. The kit's PSP runs quasi-static here (the NQS models are not loaded), so the channel's
distributed resistance (~0.1 ns at mid-swing for a 2.2 um unit, hand estimate) is not
simulated; it would make the band capacitance slightly smaller on fast edges.
