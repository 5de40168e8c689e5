* rx: STUB, not designed yet (ports per docs/blocks.md)
.subckt rx in out vdd vss
Rstub_rx vdd vss 1e12
.ends rx
