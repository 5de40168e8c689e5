# The drawn detector leaves a near tie undecided at ss_hot

**Seen:** pd bench on the extracted view of commit 6ea1dd4 at ss_hot, with the decision offset
bisected at 40, 50 and 60 % duty. Three steps of the 150 MHz searches stopped with "no single
decision in the bisection": at the later pin's rise plus T/4 in the second cycle, both outputs
were below VDD/2 (dn 0.10 V at most). The bench then printed no figure. The sweep of the same
run, with its sub-picosecond cycles about 1 ps from the flip point, found no lost pulse, and the
bench of commit 3b0ed04, which read the bisection in the first cycle, printed 1.219 ps and
0.7405 ps.

**Cause:** The core nodes carry about 12 fF each in the drawn cell (2 fF estimated before
layout), so the cross-coupled pair regenerates slowly at ss_hot. In a transient of the extracted
cell alone, driven by ramps like the bench's, an offset within about 0.1 ps of the flip point
at ss_hot leaves a near VDD/2 without the first set buffer switching in that cycle. The
bisection narrows to 0.05 ps, so it reaches such offsets.

**Fix:** The two-row-pair floorplan (commit 2cf27f8) puts the core at the axis and cuts a and b
to 7.3 fF. With it the bisection resolves every step at ss_hot and finds decision offsets of
-0.19 to -0.325 ps at the six rates and duties (commit b917eaa). A stronger pair was tried first
and dropped: a cross-coupled NMOS of 2.5 to 3 um instead of 2 um moved the flip point at 75 MHz,
tt, from 0.56 ps to 1.2 ps (2.5 um) and to 4.1 to 4.3 ps in magnitude (3 um) in a transient of
the extracted cell alone, so only the pair's PMOS was widened (4 um).

**Shown by:** pd bench on signoff/pd.toml at ss_hot (decision_offset_ps, and every figure,
since none is printed).
