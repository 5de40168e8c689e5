* pd
.subckt pd ref dly up dn vdd vss
Rstub_pd vdd vss 1e12
.ends pd
