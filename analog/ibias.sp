* ibias: STUB, not designed yet (ports per docs/blocks.md)
.subckt ibias ibias v_fast v_mid v_slow vdd vss
Rstub_ibias vdd vss 1e12
.ends ibias
