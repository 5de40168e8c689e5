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
| [Combiner timing moved with the taps' falling edges](comb-falling-edge-timing.md) | comb | cells |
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
| [Inverter devices, not the starving devices, set the delay mismatch](dstage-mismatch.md) | dstage | taps |
| [Switched-cmim band made the line the costliest part of the loop](dstage-simulation-cost.md) | dstage | bands |
| [Bands bench took four CPU-minutes a run](bands-simulation-cost.md) | bands bench | bands |
| [Bands bench clocked runs measure before the line has settled](bands-bias-settling.md) | bands bench | bands |
| [First line sizing missed the range at ff_cold and the band ratio at ss_hot](dline-range-and-ratio.md) | dstage, dlbias | bands |
| [Sharpened stage lost the band overlap when hot](dstage-sharpener-band-overlap.md) | dstage, dlbias | bands |
| [Bands bench read the tap spacing far outside its two runs](bands-lock-extrapolation.md) | bands bench | bands |
| [Sharp tap edges on a free time step](line-sharp-edges-time-step.md) | dstage, benches | taps, loop |
| [Loop bandwidth at 75 MHz fell with the sharpened stage](model-bandwidth-new-stage.md) | model, dstage, cp | model, cp |
| [Cells bench: the line not locked at ss_hot](cells-line-lock-ss-hot.md) | cells bench | cells |
| [Cells bench: combiner's falling-edge sensitivity from the time step](cells-comb-sensitivity-time-step.md) | cells bench | cells |
| [Level references tried before the vdd and PTAT string](ibias-levels.md) | ibias | cp |
| [Loop bench read D(v_mid) aliased and chose a wrong band](loop-dmid-aliasing.md) | loop bench | loop |
| [Loop bench never forced the 8 ps step in its measuring window](loop-window-step.md) | loop bench | loop |
| [Loop bench: the detector's small inputs leave tap0 and tap8 lighter than the other taps](loop-detector-input-load.md) | pd | loop |
| [Loop bench: the line runs' lock point missed the closed loop's by 80 ps](loop-lock-point-tap-loads.md) | loop bench | loop |
| [Loop released outside the detector's capture range](loop-released-outside-capture.md) | loop bench sequencer | loop |
| [Loop bench: a part read the run folder's .spiceinit while another part rewrote it](loop-spiceinit-race.md) | loop bench | loop |
| [Loop bench: the step part stepped a line that was 13 ps off lock](loop-step-start-off-lock.md) | loop bench | loop |
| [Loop bench: about 45 CPU-minutes a corner against 30, and a step run of 20](loop-cpu-budget.md) | loop bench | loop |
| [Mux select latches never passed the new ratio](omux-latch-charge-sharing.md) | omux | cells |
| [First detector assertion delay too short](pd-assert-margin-short.md) | pd | pd |
| [Detector reset release measured at nr hid a lost set](pd-release-margin-at-nr.md) | pd | pd |
| [Detector reset lost at 60 % duty with 2 ns offsets](pd-reset-lost-60pct.md) | pd | pd |
| [pd bench: decision offset read in the first cycle was blind to the duty](pd-bisection-first-cycle.md) | pd bench | pd |
| [Sampler outputs glitched after clk_ctl's rise at fs_hot](tsamp-output-glitch.md) | tsamp | cells |
| [pd bench above its cost budget](pd-simulation-cost.md) | pd bench | pd |
| [pd: no reset at 60 % duty with 1 and 2 ns offsets on sharp taps](pd-reset-60-duty-sharp-taps.md) | pd, dstage | pd |
| [Whole transistor loop too slow for five corners in CI](loop-simulation-cost.md) | whole core | loop |
| [Samplers' bench found no operating point at ss, -40 C](cells-operating-point-cold.md) | tsamp, cells bench | cells |
| [Clock-loss timer lengthened by discharge leakage at 125 C](cklos-discharge-leakage.md) | cklos | cells |
| [Clock-loss timeout used up the 600-2000 ns window](cklos-timeout-window.md) | cklos | cells |
| [Preset follower misses its level by 4 to 9 mV](cp-preset-follower-gain.md) | cp | cp |
| [Switching charge per tracking cycle above a quarter of the relay charge](cp-switching-charge.md) | cp | cp |
| [Band 7's tracking current above its bound when hot](cp-track-ratio-hot.md) | cp | cp |
| [Delay stage lost its operating point at ss, -40 C](dstage-operating-point.md) | dstage | bands |
| [Line power over the 0.8 mW budget](line-power.md) | dstage, dlbias | bands |
| [Line slowed by half when the standard tap input grew](line-tap-input-load.md) | dstage, tload | bands |
| [Ladder stepped down on the sample taken before the release](logic-release-stale-sample.md) | control RTL | logic |
| [Step-up in tracking closed a 1.5 % step too late](logic-track-boost-late.md) | control RTL | logic |
| [Two-cycle limit cycle at gear 32 hid the reversal](logic-two-cycle-alias.md) | control RTL | logic |
| [Band search misread the line at 40 % duty between d T and (1 - d) T](search-both-outputs-low-duty.md) | tsamp, control RTL, loop model | startup_low, model, logic, cells |
| [cells bench: no operating point at ff_cold after the second shs flip-flop](tsamp-op-floating-ff-cold.md) | tsamp | cells |
| [Register write lost right after the reset release](logic-write-in-port-reset.md) | control RTL | logic |
| [benches/model.py shadowed the model package in a copy of the project](logic-runner-path-shadow.md) | logic bench | logic |
| [Band search read the line before its bias had started](logic-search-before-bias-start.md) | logic bench | logic |
| [The model settled a +1 % period step faster than the transistors](loop-step-match.md) | model, loop bench | loop |
| [Systematic tap spacing just over 1 % with the band bits on the logic's buffers](loop-tap-spacing-band-drive.md) | dstage, loop bench | loop |
| [The control logic's bridges slowed the transistor deck 2.4 times](loop-xspice-trtol.md) | loop bench | loop |
| [One stepped line read a third of the line gain](model-lag-startup.md) | model bench | model |
| [The line's delay depended on the largest time step](model-line-time-step.md) | model bench | model |
| [The pump's DC currents cost more than the line](model-pump-dc-cost.md) | model bench | model |
| [An ngspice warning inside the pump's echoed currents](model-pump-sweep-warning.md) | model bench | model |
| [The pump trains read the preset's release as pump charge](model-pump-train-release.md) | model bench | model, loop |
| [The single-edge line curve overstates the running line's gain](model-running-line-gain.md) | model | model, loop |
| [Decision offset under mismatch far above the input's share](pd-decision-offset-mismatch.md) | pd | taps_pd (make taps-pd) |
| [Assertion margin lost at sub-picosecond offsets](pd-metastable-assert-margin.md) | pd | pd |
| [Assertion margin negative at ss_cold](pd-ss-cold-assert.md) | pd | pd |
| [vctrl stays near 0 V for 250 ns after the v_fast preset](startup-bias-delay.md) | cp, ibias | startup |
| [Lag fit splits its two time constants differently from run to run](model-lag-fit-spread.md) | model bench | model |
| [Detector gave no pulse in some cycles at ff_cold](model-detector-lost-pulses-ff-cold.md) | model bench | model |
| [Tracking current too small for the jitter measured at the detector](cp-track-step-jitter.md) | cp | model, cp |
| [A block run started without the kit's device models](model-spiceinit-race.md) | benches | model |
| [Cells bench took six to seven CPU-minutes a corner](cells-bench-cost.md) | cells bench | cells |
| [The v_fast preset stalled for 250 ns after the supply ramp](startup-preset-stall.md) | ibias, cp | cp, startup, model |
| [A two-stage preset follower overshot and kicked its own level](cp-preset-two-stage.md) | cp | cp |
| [The drawn detector's reset comes too late at 150 MHz](pd-layout-reset-too-slow.md) | pd layout | pd (signoff/pd.toml) |
| [The drawn detector's outputs rose after the decision was read at ss_hot](pd-layout-outputs-late.md) | pd layout | pd (signoff/pd.toml) |
| [The drawn detector leaves a near tie undecided at ss_hot](pd-layout-tie-unresolved-ss-hot.md) | pd layout | pd (signoff/pd.toml) |
| [Near tie undecided within T/4 at ss_cold](pd-ss-cold-tie-unresolved.md) | pd layout | pd (signoff/pd.toml) |
| [The two-row-pair detector layout coupled rb and db to nr](pd-layout-rb-nr-coupling.md) | pd layout | signoff extract (signoff/pd.toml) |
| [The step at ff_cold alternates with the drawn detector](loop-step-alternating-ff-cold.md) | loop | loop (step part, ff_cold) |
| [The pd bench lost its bisection count after the first analysis](pd-bench-bisection-count-lost.md) | pd bench | pd (signoff/pd.toml) |
| [Flow runs at every corner removed each other's work](flow-runs-at-every-corner.md) | control logic flow | flow |
| [Routed logic below the kit's global minimum densities](flow-global-density.md) | control logic flow | flow |
| [Noise kicks stopped before the output edge](noise-kick-window-short.md) | noise bench | noise |
| [Small kicks read the two lines' drift as sensitivity](noise-line-offset-drift.md) | noise bench | noise |
| [Taps bench: edge times read to 0.1 ps](taps-meas-resolution.md) | taps bench | taps |
| [Taps bench: the combiner left half a picosecond of noise on each cycle's D](taps-combiner-noise.md) | taps bench | taps, taps_duty |
| [Taps bench: the lock search took 56 cycles and 80 CPU-seconds](taps-search-cost.md) | taps bench | taps |
| [Taps bench: no operating point with the bias levels in the deck](taps-bias-levels-op.md) | taps bench | taps |
| [The detector's configuration timed out at a lower priority](ci-priority-timeout.md) | tests | .ci/run (signoff/pd.toml) |
| [The kick transient found no operating point at sf_hot](noise-kicks-operating-point.md) | noise bench | noise (sf_hot) |
| [The output part starts off its own lock point](loop-output-part-off-lock.md) | loop bench | loop (output part) |
| [Each tap's duty shrinks along the line](loop-tap-duty-shrinks.md) | dstage, comb | loop (settling part, tt) |
| [The model's start-up count fell when the tap load was drawn](startup-model-match-tap-load.md) | startup bench, model | startup (tt) |
| [Systematic tap spacing at tt over 1 % in band 2](loop-tap-spacing-band-2-tt.md) | loop | loop (settling part, tt) |
| [The swapped tracking bits no longer raised the largest bandwidth](fault-track-bits-bandwidth-high.md) | planted fault | faults (cp_track_bits_swapped) |
| [The model bench dropped a corner's figures under the fifth capacitor unit](model-bench-stop-under-fault.md) | model bench | faults (lf_fifth_unit) |
| [Pending rows with two-word reasons stopped the system configuration](pending-reason-too-short.md) | signoff/pending | test (megdel.toml) |
