* rx
.subckt rx in out vdd vss
Rstub_rx vdd vss 1e12
.ends rx
