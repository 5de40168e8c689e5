* cp: STUB, not designed yet (ports per docs/blocks.md)
.subckt cp up dn gear0 gear1 icp0 icp1 b0 b1 b2 preset0 preset1 ibias v_fast v_mid v_slow vctrl vdd vss
Rstub_cp vdd vss 1e12
.ends cp
