# Routed logic below the kit's global minimum densities

**Seen:** The kit's DRC deck on the routed logic (flow bench, 6_final.gds) gave one marker on
each of AFil.g, GFil.g and M1.j to M5.j, the global minimum densities of Activ (35 %), GatPoly
(15 %) and Metal1 to Metal5 (35 %). The block reaches Activ 20.4 %, GatPoly 13.0 % and Metal1 to
Metal5 13.7 to 30.1 %, with the flow's metal fill in place. No other rule of the deck had a
marker.

**Cause:** The global rules bound the density over a whole die. The kit's filler
(sg13g2_filler_ActGatP and its metal macros) fills only inside a chip's seal ring, and a
logic block with its power ring margins holds too little Activ and GatPoly of its own.

**Fix:** Open for the block alone. The flow counts those seven rules apart
(drc_density_min_errors), and every other rule, local densities and global maxima included,
counts in drc_errors. The chip's fill must bring the block's region up to the global minima.

**Shown by:** The flow bench (drc_errors, drc_density_min_errors and the DRC lines of its log).
