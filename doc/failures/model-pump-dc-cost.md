# model bench: the pump's DC currents cost more than the line

**Seen:** model bench, pump currents at tt: 29 operating points (gears, tracking per band, icp,
idle) took 33 CPU-s with about 690 Newton iterations each. One transient walking the cases at
6 ns each took 9 s but read the up currents up to 40 % wrong (gear 32 up 6.8 uA against 10.8).

**Cause:** no case converged from the previous solution: each switch of the controls from 0 to
VDD sent ngspice into dynamic gmin stepping, and the pump's mirrors settle in far more than 6 ns
after a gear change.

**Fix:** one DC sweep of a case index whose behavioural control sources ramp between cases over
20 steps, so each point starts near the last. The currents equal the operating points' to four
digits or better, at 20 CPU-s.

**Shown by:** model bench log at tt (pump lines) and the bench's CPU time in doc/model.md.
