# Detector reset lost at 60 % duty with 2 ns offsets

**Seen:** pd bench at ss_hot, 60 % duty, cases 0, 1 and 19: "latch not armed before its set" with a release margin of -13267 ps, and the pulse ran on into the next cycle in three cases a run. At tt the reset was still low for about 120 ps.

**Cause:** At 150 MHz, 60 % duty and |e| = 2000 ps both inputs are low for only 0.4 T - 2 ns = 667 ps, and less at the pins, where the driving stage stretched the offset to 2269 ps after a -1000 ps cycle. The reset is low for that time less the difference between its assertion and release delays. The first cuts set the assertion delay for the slowest set (a 2 ps tie, where regeneration adds 150 to 240 ps) with a long-channel chain, so at ss_hot it reached 1.09 to 1.2 ns and the NAND3 never pulled nr low between the cycles.

**Fix:** Two sharpening inverters after each standard input inverter give the core edges of about 100 ps instead of 400 ps ramps, so a 2 ps tie costs 95 ps at tt and 186 ps at ss_hot instead of 125 and 240 ps. The assertion chain is L = 0.3, 0.45 and 0.3 um (0.3 um throughout left 5.6 ps of assertion margin at ss_hot). The bench adds one settling cycle before the last case (-2000 ps), so the pins see 2040 ps there. At ss_hot the reset is then low for at least 288 ps at 60 % duty and 2 ns offset, with 74 ps of assertion margin.

**Shown by:** pd bench, lost_resets (row pd_reset_kept) and reset_assert_margin_ps at every corner.
