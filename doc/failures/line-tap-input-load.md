# Line slowed by half when the standard tap input grew

**Seen:** With the standard tap input at 2.8 um2 (tload, DR10) and the line otherwise unchanged,
the single-edge runs of the bands bench at tt gave band 0 at vctrl 0.80 V 6.10 ns (4.05 ns
before) and band 7 at 0.35 V 25.2 ns (21.0 ns before). Band 0 at v_mid would have exceeded a
150 MHz period at ss_hot.

**Cause:** Three tap inputs add about 90 fF to every tap node, against about 170 fF that a stage
carried in band 0. The fixed capacitance grew more than the switched one, so band 0 slowed by a
factor of 1.5 and the ratio between band 7 and band 0 fell.

**Fix:** Starving devices 1.5 times wider (PMOS 15 um, NMOS 7.5 um) for the band-0 speed, and
band capacitors rebuilt as 1.25/3 um PMOS units (DR11 moved them to local bit inverters) with
more capacitance a unit to restore the band ratio.

**Shown by:** The bands bench at every corner and both temperatures (band0_mid_below_t,
lock_low, lock_high, band_overlap).
