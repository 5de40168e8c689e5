# dstage: floating band capacitors stopped the DC operating point

**First cut.** Each band capacitor (cap_cmim) hung behind a single NMOS switch (gate = b0/b1/b2).
With a band bit at 0 the capacitor's plate node has no DC path but the off switch's leakage.

**What showed it.** Scratch deck /tmp/line/b/op.sp (tt, 27 C, rx + dline, band 000, `op`):
"Dynamic gmin stepping failed", "True gmin stepping failed", "source stepping failed"; only the
transient-op fallback found a point. With band 111 (all switches on) the same deck converged at
once, so the floating plates were the cause.

**Fix.** Each switch is now a transmission gate (NMOS on bK, PMOS on a local inverse bKn), and a
small NMOS (0.3/0.13, gate bKn) holds a deselected capacitor at vss. The DC point converges
directly for every band, and the PMOS half keeps the switch's resistance low over the whole
swing (the NMOS-only switch charged the capacitor only to VDD - Vt).
