* obuf: STUB, not designed yet (ports per docs/blocks.md)
.subckt obuf in out vdd vss
Rstub_obuf vdd vss 1e12
.ends obuf
