# Loop bench: systematic tap spacing just over 1 % with the band bits driven by the logic's buffers

**Seen:** the loop bench's settling part at tt (benches/loop.py, bench loop_main, the control RTL
through d_cosim, each control pin driven by sg13g2_buf_2 through 21 fF) gave tap_sys_pct =
1.008 % of T/8 over the locked /1 window, against the own row's 1 %. The same figure was 0.66 %
when every band bit came from an ideal source.

**Cause:** the band capacitors of every stage return their switching current through the band
bit lines. With a real driver and wire on each bit the lines ripple at every tap edge, and the
stages see a band that moves with their own edges, as the design review found (DR11).

**Fix:** local bit inverters in each delay stage on the analog supply, so the capacitors' return
current stays in the stage (DR11), from the delay-line work. The bench keeps the real drive.

**Shown by:** the loop bench, settling part, tap_sys_pct at tt (row dr3_tap_spacing_systematic).
