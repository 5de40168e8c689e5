* tspc: STUB, not designed yet (ports per docs/blocks.md)
.subckt tspc clk q vdd vss
Rstub_tspc vdd vss 1e12
.ends tspc
