# pd bench: decision offset read in the first cycle was blind to the duty

**Seen:** A copy of the pd bench whose bisection read the decision in the first cycle after the operating point, as the 50 % bisection always had, run at tt outside the project. The decision offset came out exactly the same at 40, 50 and 60 % duty (0.0075 ps at 150 MHz and -0.014 ps at 75 MHz, to the last printed digit), so four of the six figures were copies of the other two.

**Cause:** The decision is read at the later pin's rise plus T/4, and the detector sets it before the sources' first fall reaches the pins. Nothing up to that time depends on the duty, so neither the driving stages' memory of a fall at that duty nor the detector's reset after it entered the figure.

**Fix:** Every bisection step runs two cycles at one constant offset and reads the decision in the second, as the skew run already does. Each duty then has a figure of its own. On the schematic the 40 and 60 % figures lie within 0.030 ps of the 50 % figure at every corner, inside the final bracket of 0.031 ps. A step costs about twice as much, so the 40 and 60 % searches start from +-0.125 ps around the 50 % result instead of +-0.5 ps, which saves two of their seven steps.

**Shown by:** pd bench, the six decision_offset_ps values at every corner (rows dr10_decision_offset_low and dr10_decision_offset_high), on the detector page under "Decision offset".
