# cklos: timeout spread over corners too wide for 0.6-2 us

**First cut.** Charging PMOS w=0.15u l=5u with its gate at vss, 384 fF cap_cmim, a
long-L inverter at about vdd/2 as the threshold.

**What showed it.** Scratch bench (/tmp/dig/tb_cklos.sp: clk 37.5 MHz, then stopped),
time from the last edge to `lost`: 156 ns tt, 319 ns ss_hot, 75 ns ff_cold: far too short,
and the ss_hot/ff_cold ratio 4.3 exceeds the 3.3x of the 0.6-2 us window. With l=30u:
1.07 us tt, 2.08 us ss_hot, 0.59 us ff_cold (ratio 3.5): still outside at both ends. A
gate bias from a PMOS/NMOS diode stack made it worse (4.7x), an extra off-state PMOS
leakage path changed little.

**Cause.** The PMOS current falls with temperature (mobility) and with the low supply at
ss_hot; a vdd/2 threshold does not compensate.

**Fix.** Threshold from an NMOS-heavy inverter (NMOS 1u/0.5u, PMOS 0.15u/4u): it trips
near Vtn + 0.1 V, and Vtn drops when hot, so the hot timeout shortens: ratio 2.9x
(l=45u: 0.90 us tt, 1.48 us ss_hot, 0.51 us ff_cold); l=56u centres it. Figures of record:
lost_after_ns from benches/cells.sp.
