# Floating band capacitors stopped the DC operating point

**Seen:** An operating-point deck of rx and dline at tt, 27 C, band 000: gmin stepping and source stepping failed, and only the transient-op fallback found a point. With band 111 the same deck converged at once.

**Cause:** Each band capacitor (cap_cmim) hung behind a single NMOS switch, so with its bit at 0 the plate had no DC path but the off switch's leakage.

**Fix:** Each switch became a transmission gate, with a small NMOS (0.3/0.13) holding a deselected capacitor at vss. The band capacitors were later replaced by MOS capacitors switched by their gate, which have a DC path on every node.

**Shown by:** bands bench, the operating point of every band at every corner.
