* dstage: STUB, not designed yet (ports per docs/blocks.md)
.subckt dstage in out vcn vcp b0 b1 b2 vdd vss
Rstub_dstage vdd vss 1e12
.ends dstage
