# pd: decision offset under mismatch far above the input's share
**Seen:** pd bench with the kit's mismatch models at tt, 16 samples (run through a configuration
not kept in the project): the decision offset reached 26.4 ps at 75 MHz and 16.1 ps at 150 MHz
(sigma 13.0 and 8.0 ps), and every sample gave wrong decisions at the small specification
offsets. The standard tap inputs account for about 3 mV of an input-referred offset of about
7 mV (sigma).
**Cause:** not traced device by device yet. The offsets scale with the input edge's slowness
(75 MHz against 150 MHz), so they act as an input-referred threshold offset. By hand estimate
the first sharpening inverter (0.5/0.13 um) is the largest share, because it sits behind the
input inverter's weak long-channel output, which slews only a few times faster than the tap.
**Fix:** not mended. The first sharpener and the core pair need matching-sized devices, and the
input inverter's output load must stay small so its slew does not fall with them.
**Shown by:** taps_pd bench (`make taps-pd`, 30 mismatch samples at tt, the drawn detector's
extracted netlist, commit b7829a0): 32.7 ps worst at 75 MHz and 19.2 ps at 150 MHz, both in
sample 21, sigma 11.9 and 7.8 ps, 5 samples beyond the review's 15 ps (doc/taps.md).
