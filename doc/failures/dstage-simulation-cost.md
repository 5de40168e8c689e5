# Switched-cmim band made the line the costliest part of the loop

**Seen:** Each dstage carried 24 band instances beside its 8-device starved pair (per bit a local inverter and, on each of the two nodes, a transmission gate and a hold NMOS in front of a cap_cmim). That made 32 PSP instances a stage and 327 in dline, the largest share of the core that the loop bench runs at five corners.

**Cause:** ngspice's cost is one PSP evaluation per device instance.

**Fix:** The band is one NMOS per bit per node, gate on the band bit, source and drain on the node, bulk at vss. With the bit high the channel inverts for node voltages below about 0.85 V, giving about Cox W L to the bit line. With the bit low only overlap and junction remain, which scale with W and not W L, so long narrow units (1u/2.2u, binary by m = 1, 2, 4) give an on/off ratio of about 15. A first try with one PMOS per bit and its gate on the node left about 5 fF a unit with the bit low, which slowed band 0 from 4.32 to 5.49 ns. dstage went from 32 to 14 instances and dline from 327 to 147, and the whole bands bench at tt from 3 min 38 s to 2 min 43 s. Note that the bit lines now carry the band capacitors' return current, which DR11 takes up.

**Shown by:** bands bench at every corner and both temperatures (every band row met in the runs of that change). Mismatch was not run again, and an estimate from the units' area puts their share at about 0.1 % a stage.
