# model bench: the detector gave no pulse in some cycles at ff_cold

**Seen:** model bench, detector runs at ff_cold, band 3 at the 150 MHz lock point (0.6197 V):
no pulse on either output in the cycles at D/T = 0.98 and 1.02 at 40, 50 and 60 % duty, while
the cycles around them gave pulses. The earlier 20-point walk at 0.6195 V also lost the cycles
at 1.05 and 1.20, and runs at 0.610 V and 0.630 V lost others. W0 then extrapolated below zero
and every bandwidth came out negative. tt, ss_hot and sf_hot lost no cycle.

**Cause:** the deck's time step, not the detector. The 50 % deck was rerun alone with the
detector's inner nodes saved. At the default reltol (1e-3) with a largest step of 100 ps the
steps near the reference edge were about 70 ps long. In the lost cycles the ref latch's node
`xa` crossed VDD/2 some 40 to 60 ps after its data input `da` had fallen. The latch was
therefore still unarmed at its set and neither output rose, which is the race that the
release-margin row of the detector guards. The same deck at reltol 1e-4, or with a largest
step of 41 ps (T/160), gave a pulse in every cycle, with `xa` falling 39 ps before `da`. That
is the 38.6 ps release margin that the detector's own bench reports at ff_cold. A run at
reltol 1e-5 with a 10 ps step agreed with the reltol 1e-4, T/160 run within 0.0013 T on every
width and within 1 ps on the margin. ff_cold has the thinnest release margin of the five
corners, so only there did the step error reverse the race. Which cycles it reversed depended
on the step sequence, which explains why the lost cycles moved with vctrl.

**Fix:** the detector runs keep the detector bench's accuracy: reltol 1e-4 and a largest step
of T/160. Each run costs about 1.2 CPU-minutes instead of 0.5. analog/pd.sp is unchanged.

**Shown by:** model bench at ff_cold, commit 007c47d: a pulse at every D/T point at 40, 50
and 60 % duty (detector lines of its log), W0 3.43 ns at 150 MHz, bandwidth 2.44 to 5.16 % of
f_ref, lock flag after 136 cycles at worst.
