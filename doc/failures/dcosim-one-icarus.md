# One Icarus simulation per ngspice process

**Seen:** In the behavioural loop view with the sequencer and a Verilog combiner as two d_cosim instances, ngspice printed "This VVP simulation has already run and can not be reused" and the operating point failed.

**Cause:** d_cosim's Icarus back end (ivlng) holds one VVP simulation a process.

**Fix:** Every deck has one d_cosim instance (the sequencer). The combiner and detector of the behavioural view are XSPICE gates.

**Shown by:** The behavioural view (`make behavioural`) and the loop bench, each with one d_cosim instance.
