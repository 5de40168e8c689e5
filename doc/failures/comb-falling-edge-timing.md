# Combiner timing moved with the taps' falling edges

**Seen:** With the taps of the locked line, whose duty falls from 47.5 % at tap0 to 33.5 % at tap7 at
ss_hot, the combiner's 600 MHz rising delay varied by about 30 ps from branch to branch, and the
output path alone gave 30 ps of DJ at ss_hot against 6 ps with 50 % taps. The cells bench drove
every tap with ideal 50 % pulses and could not see it.

**Cause:** Each branch was a two-device stack on the output node, gated straight from the tap
inputs. The pull-down branches' devices XNon1/3/5/7 (and XPon, XPoff likewise) had their drains on
the output node, and their gates also moved at the taps' falling edges. Whether a branch's inner node
hung on the output node at an output edge, and the gate kick it received, depended on where the
falling edges lay, so the output timing depended on the taps' duty.

**Fix:** The combiner first forms the eight windows between neighbouring rising edges in static
two-input gates (a NAND for each pull-up window, a NOR for each pull-down window), and each window
drives a single device on the output node. A falling edge only moves a gate input whose output is
held at its rail by the other input at that time. The cells bench now drives the output path with the
line's own taps at D = T, and an ideal-tap combiner in the same run is driven at 35 % and at 65 %
duty with the same rising edges (row comb_fall_sensitivity).

The same bench with the former combiner at ss_hot (cells of commit e8223ee, bench of commit 8cbbe51)
gave comb_fall_sensitivity_ps = 63.3 and comb_period_spread_ps = 50.2 on the line's taps, against
0.95 and 11.8 with the window gates.

**Shown by:** cells bench, comb_fall_sensitivity_ps (row comb_fall_sensitivity), comb_skew_ps and
comb_period_spread_ps with the line's taps.
