* tload: STUB, not designed yet (ports per docs/blocks.md)
.subckt tload in vdd vss
Rstub_tload vdd vss 1e12
.ends tload
