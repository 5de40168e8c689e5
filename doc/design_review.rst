Second review of the plan: the cases that held
==============================================

The second review read the plan and the specification; nothing was simulated there. Each case
below held for the plan as written. What the project did about it, and the run that shows it,
is in doc/review.md (section "Second review"); cases whose part is not built yet stand on
signoff/pending until it is.

1. Loss of lock from ordinary dither
   In tracking the detector's sign is close to random (delta/sigma 0.13 to 0.58), so a
   loss-of-lock rule of one sign for just over the ladder's walk-back (16 reference cycles, 8
   samples at half rate) trips every millisecond or sooner and restarts the ladder, adding
   jitter to a healthy loop. The rule now asks for 64 one-sided clk_ctl samples in tracking,
   kept apart from the ladder's limit.

2. The harmonic detector is blind below d*T
   Latches set and cleared by rising edges see the same order of tap edges for every D < T, so
   a line at 0.55T reads like one at 0.9T; at 75 MHz on fast silicon the search's first step
   can sit below d*T, where the detector's sign is wrong, and the search then rejects a legal
   reference. The sampler now also takes tap0's level at tap6's rising edge: high, with the
   long-delay latch clear, means too short, for every D below 4dT/3.

3. The top gear was too weak for the cold-start budget
   Gear 32 as 32 times the band's tracking current is 3.2 uA in band 7; with real pulse widths
   the 75 MHz acquisition takes about 195 cycles, and the total cold start exceeds 200. The
   acquisition gears are now fixed currents (10, 2.6 and 0.64 uA) whatever the band; only the
   tracking gear follows the band.

4. Band 0 judged at v_mid can reject a legal 150 MHz reference
   With the plan's band ratios, D_mid(0) on slow, hot silicon can exceed the 6.67 ns period
   even though D_min(0) does not. If band 0 is still too long at v_mid the loop is released
   in band 0 all the same; above range is reported only when dn stays one-sided with vctrl at
   the v_fast clamp beyond the longest legal acquisition.

5. A short reference loss reset the divide ratio
   `lost` was to reset the logic, which a reader takes to include the divide register: after
   a 2 us reference gap a system set up for /4 would get /1. Only rst_n now resets div, icp
   and a forced band; `lost` resets the sequencer, the search and the lock flags.
