# Design failures

Each failure met while designing Megdel has a note here with what was seen, its cause, its fix
and the bench that shows it. A note whose fix is still open says so, and its row stands on the
pending list (signoff/pending).

| note | block | bench |
|---|---|---|
| [Behavioural detector gave both outputs for near-coincident edges](behavioural-both-outputs.md) | behavioural view | behavioural view |
| [Behavioural detector released its reset after the latches' set](behavioural-reset-after-set.md) | behavioural view | behavioural view, pd |
| [One Icarus simulation per ngspice process](dcosim-one-icarus.md) | benches | behavioural view, loop |
| [Clock-loss timeout spread too wide over the corners](cklos-corner-spread.md) | cklos | cells |
| [Combiner rise/fall skew moved with the N/P corner](comb-skew-corners.md) | comb | cells |
| [Output duty below 46 % in the locked loop](comb-duty-tap-slew.md) | comb, obuf | loop, cells |
| [Digital-style cells made the loop bench too slow](cells-simulation-cost.md) | comb, omux, tsamp, cklos | cells |
| [Pump charge per tracking cycle above a quarter of the relay charge](cp-charge-per-cycle.md) | cp | cp |
| [Pump clamps let vctrl run past the levels](cp-clamp-speed.md) | cp | cp |
| [Preset follower kicked the level it follows and misses 3 mV](cp-preset.md) | cp | cp |
| [Pump was the loop's slowest block to simulate](cp-simulation-cost.md) | cp | cp |
| [Long NMOS mirrors gained current with Vds](cp-vds-mirrors.md) | cp | cp |
| [Single devices wider than about 15 um leave the lv model's fit](cp-wide-devices.md) | cp, ibias | cp |
| [Widening the bias diode changed its threshold](dlbias-diode-width.md) | dlbias | bands, loop |
| [Bias input device ran out of headroom above vctrl 0.65 V](dlbias-headroom.md) | dlbias | bands |
| [Bias-line ripple at twice the reference skewed the tap spacing](tap-spacing-bias-ripple.md) | dlbias | loop, bands |
| [Floating band capacitors stopped the DC operating point](dstage-floating-band-caps.md) | dstage | bands |
| [Inverter devices, not the starving devices, set the delay mismatch](dstage-mismatch.md) | dstage | taps (not built) |
| [Switched-cmim band made the line the costliest part of the loop](dstage-simulation-cost.md) | dstage | bands |
| [First line sizing missed the range at ff_cold and the band ratio at ss_hot](dline-range-and-ratio.md) | dstage, dlbias | bands |
| [Level references tried before the vdd and PTAT string](ibias-levels.md) | ibias | cp |
| [Loop bench read D(v_mid) aliased and chose a wrong band](loop-dmid-aliasing.md) | loop bench | loop |
| [Loop bench never forced the 8 ps step in its measuring window](loop-window-step.md) | loop bench | loop |
| [Loop bench: the detector's small inputs leave tap0 and tap8 lighter than the other taps](loop-detector-input-load.md) | pd | loop |
| [Loop bench: the line runs' lock point missed the closed loop's by 80 ps](loop-lock-point-tap-loads.md) | loop bench | loop |
| [Loop released outside the detector's capture range](loop-released-outside-capture.md) | loop bench sequencer | loop |
| [Mux select latches never passed the new ratio](omux-latch-charge-sharing.md) | omux | cells |
| [First detector assertion delay too short](pd-assert-margin-short.md) | pd | pd |
| [Detector reset release measured at nr hid a lost set](pd-release-margin-at-nr.md) | pd | pd |
| [Detector reset lost at 60 % duty with 2 ns offsets](pd-reset-lost-60pct.md) | pd | pd |
| [pd bench above its cost budget](pd-simulation-cost.md) | pd bench | pd |
| [Whole transistor loop too slow for five corners in CI](loop-simulation-cost.md) | whole core | loop |
