# The whole transistor loop was too slow to simulate at five corners in CI

**Seen in:** the first integration runs of the loop deck at tt (lead's scratch runs, ngspice with
rusage): about 1130 PSP instances, 10-15 ms of device evaluation per Newton iteration, 2.7
iterations per time point; about 8 ns of loop time per minute, so a 1.2 us run took over two
hours, against CI's two hours for every corner.

**Cause:** blocks built from unit devices as separate instances (the pump's one-hot tracking legs
and their decode, 325 instances; the delay stage's transmission-gate band switches with their
hold devices and local inverters, 32 a stage, ten stages), and digital cells with more gates than
their function needs. ngspice pays per instance, not per width; `m=` is free.

**Fix:** the pump to 110 instances (a multiplicative tracking DAC, m= legs), the delay stage to 14
(MOS band capacitors switched by their gate), comb, omux, tsamp and cklos to 171 from 291 (each
block's own note). The loop now runs about 25-28 ns of loop time a minute at the natural step
(at most 50 ps); an attempt to force 8 ps steps in the measuring window failed
(doc/failures/loop-window-step.md).
