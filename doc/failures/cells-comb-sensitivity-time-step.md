# Cells bench: combiner's falling-edge sensitivity from the time step

**Seen:** In the whole sign-off run of commit e247b0f the cells bench gave comb_fall_sensitivity_ps
= 4.98 ps at ff_cold, over the row's 3 ps, while the combiner alone on ideal taps had moved no
output edge by more than 0.16 ps on 10 ps steps. The bench reproduced 4.98 ps at ff_cold on that
commit.

**Cause:** The time step, not the combiner. A scratch deck of the bench's ideal-tap combiner alone
at ff_cold gave 3.82 ps on 30 ps steps (the bench's cap), 1.14 ps on 20 ps, 0.20 ps on 10 ps and
0.13 ps on 5 ps, and the output edges' own delay moved by 3.5 ps between 30 and 5 ps steps. Every
corner of a ramp is a breakpoint, where ngspice cuts the step and trap falls back to first order for
a step. The falling ramps' corners lie at other instants against the output edges at 35 % and at 65
% duty, so the two duties' edges were integrated on different steps. Zero-amplitude sources that
gave each duty the other duty's corners brought the same scratch deck to 0.14 ps on 30 ps steps. In
the bench the line and the other cells add steps of their own, which differ from cycle to cycle, and
with equal corners the bench still gave 2.05 ps at ff_cold and 2.19 ps at tt.

**Fix:** The bench runs two combiners on ideal taps with the same rising edges, one at 35 % and one
at 65 % duty, in the same cycles, so that both take every time step alike, and the figure is the
largest difference between their output edges. Tap0 of both is held high until 2 ns, so that a
window is open and drives each output at the operating point, because with two floating outputs
source stepping failed at ff_cold in three of the eight band settings. The scratch deck of the two
gave 0.11 ps at ff_cold on both 30 ps and 10 ps steps, and 0.09 ps at tt. In the bench it was 0.11
to 0.19 ps at the five sign-off corners (commits e7bef7c and 0397651, output path page, section
"Results").

**Shown by:** cells bench, comb_fall_sensitivity_ps (row comb_fall_sensitivity).
