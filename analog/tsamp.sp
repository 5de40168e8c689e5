* tsamp: STUB, not designed yet (ports per docs/blocks.md)
.subckt tsamp clk up dn tap0 tap6 su sd shl shs vdd vss
Rstub_tsamp vdd vss 1e12
.ends tsamp
