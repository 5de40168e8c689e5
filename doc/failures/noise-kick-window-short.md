# Noise kicks stopped before the output edge

**Seen:** In the noise bench at tt, the sensitivity of every output-path node (comb's ob and c600, omux's mb and output, obuf's a and clk_out) was still at its peak at the late end of its kick window, so the part beyond the window was lost.

**Cause:** Each window spanned 2.5 transition times ahead of the node's own crossing and one after it. A charge on a fast node keeps moving the output edge until the nodes after it have switched, which takes several of its transition times.

**Fix:** Every window runs to the edge that its kick is read on (the output's crossing plus its transition time for the output path, the next node's crossing for the line), and starts 200 ps earlier than before. The last node's window ends at its own edge, where its sensitivity drops to zero.

**Shown by:** The noise bench's line for each node class (its kicks and what is left at each end of its window), at every corner.
