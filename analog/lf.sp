* lf: STUB, not designed yet (ports per docs/blocks.md)
.subckt lf vctrl vss
Rstub_lf vdd vss 1e12
.ends lf
