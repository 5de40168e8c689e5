* omux: STUB, not designed yet (ports per docs/blocks.md)
.subckt omux d1 d2 d4 s0 s1 out vdd vss
Rstub_omux vdd vss 1e12
.ends omux
