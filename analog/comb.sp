* comb: STUB, not designed yet (ports per docs/blocks.md)
.subckt comb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 out vdd vss
Rstub_comb vdd vss 1e12
.ends comb
