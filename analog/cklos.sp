* cklos: STUB, not designed yet (ports per docs/blocks.md)
.subckt cklos clk lost vdd vss
Rstub_cklos vdd vss 1e12
.ends cklos
