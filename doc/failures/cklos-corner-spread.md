# Clock-loss timeout spread too wide over the corners

**Seen:** A first cklos (charging PMOS w=0.15u l=5u with its gate at vss, 384 fF cap_cmim, a long-L inverter near vdd/2 as the threshold) in a deck of the cell alone, with clk_ctl at 37.5 MHz and then stopped, gave 156 ns at tt, 319 ns at ss_hot and 75 ns at ff_cold. With l=30u it gave 1.07, 2.08 and 0.59 us, a ratio of 3.5 between ss_hot and ff_cold against the 3.3 that the 0.6 to 2 us window allows.

**Cause:** The PMOS current falls with temperature and with the low supply at ss_hot, and a vdd/2 threshold does not compensate.

**Fix:** The threshold comes from an NMOS-heavy inverter (NMOS 1u/0.5u, PMOS 0.15u/4u) that trips near Vtn + 0.1 V. Vtn falls when hot, so the hot timeout shortens and the ratio drops to 2.9. The charging device's length centres the window.

**Shown by:** cells bench, lost_after_ns and lost_after_high_ns (rows cklos_time_low and cklos_time_high) at every corner.
