* pd: STUB, not designed yet (ports per docs/blocks.md)
.subckt pd ref dly up dn vdd vss
Rstub_pd vdd vss 1e12
.ends pd
