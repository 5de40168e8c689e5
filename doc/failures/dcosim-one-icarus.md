# Bench: one Icarus simulation per ngspice process

**Seen in:** the behavioural loop view, with the sequencer and a Verilog combiner as two
d_cosim instances.

**What happened:** ngspice printed "This VVP simulation has already run and can not be
reused" and the operating point failed.

**Cause:** d_cosim's Icarus (ivlng) back end holds one VVP simulation a process.

**Fix:** one d_cosim instance per deck (the sequencer); the combiner and detector of the
behavioural view are XSPICE gates.
