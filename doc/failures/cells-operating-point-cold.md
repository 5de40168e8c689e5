# cells bench: no operating point at ss, -40 C

**Seen:** cells bench at the crossing corner ss_cold (ss, 1.14 V, -40 C, wcs passives), commit
93872ad: dynamic gmin stepping, true gmin stepping and source stepping all failed ("trouble with
node xcomb.tb0") and the bench gave no figure. The five sign-off corners converged after gmin
stepping had failed.

**Cause:** At t = 0 every tap source is low, so every branch of the combiner is off and its output
node has no DC path, and neither have the dynamic nodes of the TSPC flip-flops. At 125 C the
devices' leakage gave them one. At -40 C the leakage is too small and Newton found no solution.

**Fix:** The bench shunts every node by 1 TOhm (`.option rshunt=1e12`). That gives each node a DC
path and changes no timing (the smallest time constant it adds is 2 s, on the 2 pF cklos cap).
A weak keeper on the combiner's output was tried in a chain deck instead: even built as a
minimum inverter behind a long always-on device, it moved the comb skew by 10 to 15 ps at every
corner, so it was not kept.

**Shown by:** cells bench at ss_cold (doc/output-path.md, crossings).
