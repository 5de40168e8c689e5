* The cells of bench envprobe
* rx
.subckt rx in out vdd vss
Rstub_rx vdd vss 1e12
.ends rx

* pd
.subckt pd ref dly up dn vdd vss
Rstub_pd vdd vss 1e12
.ends pd
