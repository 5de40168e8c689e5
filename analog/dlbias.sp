* dlbias: STUB, not designed yet (ports per docs/blocks.md)
.subckt dlbias vctrl vcn vcp vdd vss
Rstub_dlbias vdd vss 1e12
.ends dlbias
