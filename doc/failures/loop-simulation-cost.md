# Whole transistor loop too slow for five corners in CI

**Seen:** The first integration runs of the loop deck at tt: about 1130 PSP instances, 10 to 15 ms of device evaluation per Newton iteration and 2.7 iterations per time point, so about 8 ns of loop time a minute. A 1.2 us run took over two hours, against CI's two hours for every corner.

**Cause:** Blocks were built from unit devices as separate instances (the pump's one-hot tracking legs and their decode, 325 instances, and the delay stage's switched band capacitors, 32 a stage), and the digital cells had more gates than their functions need. ngspice pays per instance, not per width.

**Fix:** The pump went to 110 instances, the delay stage to 14, and comb, omux, tsamp and cklos together from 291 to 171, each as its own note describes. The loop then ran about 25 to 28 ns of loop time a minute at the natural step (at most 50 ps).

**Shown by:** loop bench CPU time at every corner. The whole CI of commit bccb1dd took 63 min 26 s on 8 cores.
