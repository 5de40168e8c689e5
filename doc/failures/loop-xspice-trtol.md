# Loop bench: the control logic's bridges slowed the transistor deck 2.4 times

**Seen:** the loop bench's settling part at tt (benches/loop.py, the RTL under d_cosim) ran about
22 ns of loop time a CPU-minute, against 48 for the same deck with its control pins on fixed
sources. Short runs of that deck (60 ns, then 30 ns) took 4045 time points with the logic and
1483 without. A single adc_bridge on a static node (vdd), with no d_cosim at all, gave the same
slow run as the whole logic.

**Cause:** ngspice sets the truncation tolerance trtol to 1 in any deck that holds an XSPICE
instance. The transistor-only decks run at the default of 7, so the logic's bridges alone cut
every time step of the analog core.

**Fix:** every loop and start-up deck sets `.option xtrtol=7`, the XSPICE counterpart of trtol,
so the core is integrated as in its own transistor benches. The 30 ns run with the bridge then
took 722 time points, as without it. A free-running register clock inside the wrapper was
replaced by bursts around each write at the same time, so the wrapper adds no breakpoints
between writes.

**Shown by:** the loop bench's CPU-minutes per part, printed at the end of its log, and the
table in doc/loop-bench.md.
