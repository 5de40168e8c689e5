# Megdel loop model

The loop model is a sampled z-domain model of the delay-locked loop, one step a reference
cycle. Its parameters are measured at each corner by short transistor runs of the blocks, so
the model answers the specification's model rows (loop bandwidth, cold start) and the project's
DR21 rows for the circuits as they are, not for the plan's hand figures. The control RTL runs
around it in Icarus through cocotb.

## Equations
In cycle n the detector compares the line delay D[n] with the reference period T:

    e[n] = D[n] - T + j[n],      j[n] ~ N(0, sigma)      (seeded)

The detector's response is a table over D/T from 0.4 to 1.6 at 40, 50 and 60 % duty: the sign
of the pump's net charge and the pulse width W. Between the two points that bracket D = T the
sign follows e itself and W = W0 + |e|, where W0 is the width extrapolated to lock. Because the
detector's inputs are periodic it sees only D modulo T, so a D outside the table is folded back
into it by whole periods. When a dead zone is set, |e| inside it gives no pulse.

The pump then moves vctrl (up lowers it, which adds delay):

    v[n+1] = v[n] -+ (I * W + q_pulse) / C + q_cycle / C

with I the gear current (10, 2.6 or 0.64 uA measured per gear) or, in the tracking gear,
I_track(band) scaled by icp. q_pulse is the charge each pulse delivers beyond I * W, in the
pulse's own direction, and q_cycle the signed charge the pump adds every cycle (switching,
leakage, up/dn mismatch). An up stops at v_slow and a dn at v_fast. A preset drives vctrl to its
level at the preset follower's measured slew and stops the pump. After power-up the preset
moves nothing until the bias has started (the power-up run below), and until vctrl has reached
v_slow the line passes no edge, so `plant.running` is false and clk_ctl would be dead.

The line follows vctrl through the bias lines' lag, two real poles in cascade (tau1 the longer),
and through the band's tuning curve:

    tau1 * dvi/dt = v - vi,      tau2 * dvb/dt = vi - vb
    D[n+1]  = D_band(vb[n+1]) * (1 + s_vdd * dVdd)

Both lags are solved exactly over each cycle with v[n+1] held.

D_band(v) is a monotone cubic through the measured points between v_slow and v_fast, and it is
held at its end values outside that window. A correction therefore reaches the detector one
cycle later at the earliest, and the logic adds its own sampling latency because it samples
su/sd on clk_ctl = f_ref / 2.

The harmonic bits are computed from stationary edges: tap0 rises at k T, tap6 at k T + 6D/8,
and clk_ctl samples 2D/8 plus 0.3 ns after a tap0 edge. `shl` is set when the last rising edge
before the sample is tap6's, and `shs` when tap0 was high at the last tap6 edge.

## Bandwidth
The small-signal gain of the relay linearised by the detector's jitter, and the bandwidth, are
the specification's:

    delta = (I_track * W0 + q_pulse) * Kdl / C
    K     = delta * sqrt(2/pi) / sigma + delta / W0
    f_bw  = -ln(1 - K) * f_ref / (2 pi)

Kdl is the slope of D_band(v) at the lock point of the band that the search rule chooses (the
slowest band with D(v_mid) < T), and sigma is the jitter estimate at that reference. The rows
hold while delta/sigma stays between 0.13 and 0.58.

## Block runs
`benches/common/blocks.py` holds the runs. Every one is a plain ngspice deck at the bench's own
corner, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, one thread, in $SIGNOFF_DIR. Reference
edges come from a source through 1 kOhm with 1 ns edges. Nothing is cached or shared with
another bench.

| run | circuit and stimulus | gives |
|---|---|---|
| levels | ibias, operating point; lf alone, an AC run beside it | v_slow, v_mid, v_fast, C of lf |
| line | rx, dline, three tap inputs on every tap; one rising edge per point, vctrl held at v_slow, halfway to v_mid, v_mid and v_fast; every band, in two decks of four bands; beside it a DC run of one stage with m1 and m2 forced | D(v) per band, the slopes of stage 5's six nodes, the ramps' switching levels |
| detector | pd driven through the receiver and a line stage from each input, the next stage, two tap inputs and 12 fF on each pin, 7 fF on up and dn; the search's band at its 150 MHz lock point; D/T walked out from lock to 1.6 and to 0.4 over 16 points, one cycle a point | sign of the net pump time and W per point, 40, 50 and 60 % duty, one deck a duty |
| lag | two copies of the line on one 150 MHz reference, one copy's vctrl stepped by 5 mV | tau1, tau2, and Kdl in a running line |
| supply | the line at the 150 MHz lock point, one edge at VDD -+ 10 mV | dD/dVDD |
| jitter | one stage as placed for each of its six nodes, the input of the node's driver held where the node sits at its next inverter's switching level; .noise at each | sigma of D per reference |
| pump DC | cp and ibias, vctrl held at the 150 MHz lock point; one DC sweep through every case | gear, tracking and icp currents, idle current |
| pump trains | cp, ibias, lf from 0 V: preset 01 for 80 ns, preset 10 for 120 ns; beside it a second cp, ibias and lf from the 150 MHz lock point, eight up and eight dn pulses of T/2 in the tracking gear | preset slew and offsets, q_pulse, q_cycle |
| power-up | cp, ibias, lf from a 100 ns supply ramp with no initial condition, preset 01 throughout | the bias's start: time after the ramp before the preset moves vctrl |

The runs go side by side in three waves: the levels first, then the line's two decks and the
power-up run, then every run at the lock point (lag, the three detector decks, trains, pump DC,
jitter, supply). After the parameter set is written, the cold start and the DR21 steps run as two
simulators side by side. MEGDEL_SIM_JOBS bounds the ngspice runs in flight, and without it every
run of a wave starts at once.

The line's curve has four points. A fifth three quarters of the way from v_slow to v_mid, where
the lock points fall, was dropped after a check at tt (bench run of commit 4eef768, with a finer
sweep of bands 1 and 7 at nine vctrl points as reference). Without it the curve moves by at most
2.6 ps at that point in any band. Between halfway and v_mid its slope stands off the finer
sweep's by at most 3.0 %, against 4.1 % with the point. The slope at the 150 MHz lock point is
the running line's in any case (`running_gain`). The detector's points are dense where the sign
turns over (D/T 0.40 to 0.60 and 1.40 to 1.60) and next to lock (0.98, 1.02), and sparse
between, where W = d T + |e| holds.

The detector is walked out from lock because in the loop D reaches the ends of the table from
near lock, and the latches remember the previous cycle. The net pump time of each cycle is
integrated over windows that tile the walk, so a pulse on both outputs in one cycle counts as
its net for the pump, and the table keeps whether both outputs pulsed (`detector.both`, listed in
the bench's log). At such a point the model gives the samplers both outputs, su and sd set
together, as the transistor detector does below 50 % duty between d T and (1 - d) T. The pump's DC cases run as one DC sweep
whose controls ramp between cases over six small steps, because a fresh operating point of the
pump costs hundreds of Newton iterations of gmin stepping. The sweep takes every up case, the
idle pump and then the dn cases in reverse, with the band bits in Gray code, so the steering
turns over once and one band bit changes at a time. Ordered case by case (up, dn, next case), the
sweep fell back to gmin stepping about 35 times and cost 64 CPU-s at tt, against 10 s ordered so.

The trains run on their own pump from the lock point because the preset follower lets go of
vctrl over about six cycles, which a train that follows a preset reads as pump charge (failure
note "Model bench: the pump trains read the preset's release as pump charge"). The power-up
delay is the 0.2 V crossing less the time the measured slew takes from 0 V.

The lag run steps one of two identical lines and takes the difference of their delays. The bias
lines are still settling to the switching load of a running reference for the first cycles (D
moves by about 50 ps at tt), with a time constant like the lag itself, so a single line cannot
separate the two (failure note "model bench: one stepped line read a third of the line gain").
The difference starts slowly and then settles with a long tail, which one exponential fits with
a 6 % error in its final value, so two poles are fitted. Each edge is stamped at the middle of
its flight through the line.

Other benches can run the whole set with `blocks.measure_model(c)`, which returns the parameter
tree, and `model.step.step_response` gives the model's count for a reference period step with
the pump held in the tracking gear. The count alone needs only some of the runs, in the band
the transistors use:

    tree, _ = blocks.measure_model(c, parts=blocks.STEP_PARTS, band=band)
    n_m, errors = step_response(Params.load(tree), 150e6, step=0.01, band=band)

This runs the levels, that band's line, the detector at 50 % duty, the lag, that band's
tracking current and the trains (1.4 CPU-minutes at tt before the runs went side by side, not
measured since). The tree lists its runs under
`parts`, and using anything it lacks raises `ParamError`.

### Jitter estimate
ngspice has no periodic noise analysis and its devices are silent in a transient, so sigma is a
short estimate from .noise, and every figure built on it says so. The stage has six nodes in
signal order: the first starved inverter's ramp m1, sharpeners 1 and 2 (a1, a2), the second
starved inverter's ramp m2, sharpener 3 (a3) and the tap driver's output out. The edge timing
noise of a node is its noise voltage divided by its slope at the crossing that the next
inverter reads, so each node is held where it sits at that inverter's switching level. For
every node one copy of the stage as placed (its next stage, three tap inputs and 12 fF on out)
has the input of the node's driver on a source, which is swept until the node's next node sits
at VDD/2 (out itself for out, since the taps are read at VDD/2). .noise there gives the noise
density v_n(f) at the node from the devices that drive it.

| node | held where | driven by |
|---|---|---|
| m1 | a1 at VDD/2 | XMPS1, XMPI1, XMNI1, XMNS1, band capacitors XC0a to XC2a |
| a1 | a2 at VDD/2 | XMF1N, XMF1P |
| a2 | m2 at VDD/2 | XMF2N, XMF2P |
| m2 | a3 at VDD/2 | XMPS2, XMPI2, XMNI2, XMNS2, band capacitors XC0b to XC2b |
| a3 | out at VDD/2 | XMF3N, XMF3P |
| out | out at VDD/2 | XMF4N, XMF4P |

The timing error of the crossing is the change of that noise across the transition time
dt = VDD / slew, divided by the slew measured in the line run at the lock point:

    sigma_node^2 = integral v_n(f)^2 * 4 sin^2(pi f dt) df / slew^2

The line run reads the slopes of stage 5. A ramp's slope is taken where it crosses its
sharpener's switching level (m1 falling, m2 rising on a rising edge), which a DC run of one
stage with m1 and m2 forced gives. A sharpener is a plain inverter, so neither vctrl nor the
band moves that level. A sharp node's slope is taken at VDD/2, and out's is tap4's rising slope.
D sums the six nodes of the eight stages and of the replica stage twice, because the replica's
noise reaches tap0 and tap8 on different reference edges. The receiver, the detector and the
bias lines are left out (the bias lines' noise is common to every stage and slow against dt).
Holding a node at its switching point overstates the current noise of a starved inverter, whose
opposite side is nearly off during a real edge, so the estimate leans high.

At tt (model bench, commit b66ed40) both ramps sit at 0.628 V, and at the 150 MHz lock point
their slopes are 2.46 V/ns (m1) and 1.64 V/ns (m2) against 5.5 to 23 V/ns at the sharp nodes.
One stage's parts of sigma at 150 MHz are then 0.37 ps (m1), 0.59 ps (m2), 0.22 ps (a3) and
0.08 ps or less at a1, a2 and out, so the ramps give 88 % of the variance.

## Parameters
`benches/model.py` writes the corner's set as `model_<corner>.json` in its run folder. A copy of
each corner's set is kept as `tests/cases/model_<corner>.json` (the logic bench runs on the tt
set), and `tests/cases/model_hand.json` is a set written by hand from the plan's figures for the
model's own tests. `Params.load` takes a path or a dict and raises `ParamError` on a missing, garbled or
out-of-order value.

| key | meaning | unit |
|---|---|---|
| c_loop_f | loop capacitor (lf, from an AC run) | F |
| sigma_s | jitter of D at the detector, 150 MHz (estimate) | s |
| jitter.f_ref_hz, jitter.sigma_s | the same at each reference; optional, else sigma_s everywhere | Hz, s |
| bias_lag_s, bias_lag2_s | bias lines' two time constants (the second optional, else one pole) | s |
| supply_rel_per_v | relative change of D per volt of supply at the lock point | 1/V |
| tsamp_delay_s | clk_ctl's delay from tap2's edge to the sampling instant (set, not measured) | s |
| levels.v_slow_v, v_mid_v, v_fast_v | ibias levels | V |
| preset.slew_v_per_s, fast_offset_v, mid_offset_v | preset follower's slew and its settled offsets from the levels | V/s, V |
| preset.powerup_delay_s | time after the supply ramp before the preset moves vctrl (optional, else 0) | s |
| parts | the block runs the set holds (optional, else every run); a band's line row or tracking current may then be null | |
| line.vctrl_v, line.delay_s | D at each vctrl point, one row a band | V, s |
| pump.gear_a | gear currents by code ("3" gear 32, "2" gear 8, "1" gear 2) | A |
| pump.track_a, pump.icp_scale | tracking current per band at icp 01, and the scale of icp 00 to 11 | A |
| pump.q_cycle_c, pump.q_pulse_c | signed charge a cycle, and charge a pulse beyond I W (optional, else 0) | C |
| pump.leak_a | current into vctrl with the pump idle | A |
| detector.x, sign.dNN, width.dNN | D/T points; sign (1 up, -1 dn, 0 none, 2 the last pulse held) and W/T at NN % duty | |
| detector.dead_zone_s | error magnitude that gives no pulse | s |

## Plant
`model.loop.Plant` is the analog loop seen from the control logic.

| call | does |
|---|---|
| `Plant(params, f_ref_hz, duty=0.5, sigma_s=None, seed=1, vctrl0=None)` | a loop at power-up (vctrl0 None is 0 V); sigma_s None takes the parameter set's jitter at f_ref |
| `up, dn = plant.cycle(preset, gear, band, icp)` | one reference cycle with these codes; returns this cycle's decision, both False only with no pulse |
| `shl, shs = plant.harmonic()` | tsamp's harmonic bits for the present D |
| `plant.hold(duration_s, level, preset=None)` | reference stopped high (the last pulse runs on) or low (leakage only); a preset given, or the last one applied, acts instead |
| `plant.set_ref(f_ref_hz)`, `plant.step_supply(dv)` | reference period step, supply step |
| `plant.e_s`, `plant.d_s`, `plant.vctrl` | D - T, D, vctrl |
| `plant.running` | the line passes edges (its bias at or above v_slow), so clk_ctl runs |

## Model bench
`python3 benches/model.py` is the command bench `model` of signoff/megdel.toml, with every leaf
in its cells. It runs the blocks, writes the parameter set, computes the bandwidth at 75, 100,
125 and 150 MHz, and then runs the control RTL around the model in Icarus through the logic
bench's cocotb harness (tests/logic): a cold start at each reference and at 40, 50 and 60 %
reference duty from reset release to the lock flag, and the DR21 steps. The control RTL and harness are taken from this project, or from
$MEGDEL_LOGIC_ROOT when it is set. When they are missing the bench fails.

The DR21 cases lock at 150 MHz, wait 200 cycles, and then step either the supply (by the amount
that moves D by 1.5 % of T at the measured sensitivity) or the reference period (by 1.5 %). They
count the cycles from the step to the last cycle with |e| of 20 ps or more, and the lock drops.

| figure | meaning |
|---|---|
| bw_min_pct, bw_max_pct | least and largest f_bw over the four references, % of f_ref |
| delta_over_sigma_min, _max | the same for delta/sigma |
| lock_cycles | worst reference, reset release to the lock flag, band search included |
| sigma_est_ps | jitter estimate of D at 150 MHz |
| delta_ps, kdl_ns_per_v | tracking step and line gain at the 150 MHz lock point |
| kdl_running_ns_per_v | line gain from the lag run, in a running line |
| d_running_offset_ps | D of a running line at the 150 MHz lock point, less the model's D there |
| step_cycles | the model's count for a +1 % reference period step at 150 MHz in the tracking gear, noiseless (`model.step`), the model's side of the step_match row |
| bias_lag_ns, bias_lag2_ns | bias lines' two time constants |
| supply_ps_per_mv | dD/dVDD at the 150 MHz lock point |
| q_cycle_pct | signed charge a cycle, % of the relay charge at 150 MHz |
| c_loop_pf | loop capacitor |
| powerup_delay_ns | the bias's start after the supply ramp (power-up run) |
| dr21_supply_cycles, dr21_reference_cycles, dr21_lock_drops | the DR21 cases |

To refresh a case, run `signoff sim signoff/megdel.toml model --corner NAME` and copy
`model_NAME.json` from the run folder into tests/cases. The model's tests hold the bandwidths and
step counts that the bench printed for each committed case.

## Results
Model bench at every corner, commit 61ba01c (MEGDEL_SIM_JOBS=1), on the redesigned stage (two
starved inverters, three sharpeners and the tap driver) and the pump with 1.69 times the plan's
tracking current, with the control RTL and harness of that commit. Every figure comes from the
model with parameters from schematic blocks, the detector and the tap load extracted from their
layouts, and sigma is the short estimate described above.

| corner | bandwidth, % of f_ref | delta/sigma | sigma at 150 MHz | lock cycles (worst reference) | DR21 supply, reference step | +1 % step, model |
|---|---|---|---|---|---|---|
| tt | 3.40 to 4.69 | 0.24 to 0.32 | 2.35 ps | 118 | 46, 46 cycles | 111 cycles |
| ss_hot | 2.62 to 4.65 | 0.19 to 0.32 | 2.62 ps | 231 | 44, 38 cycles | 89 cycles |
| ff_cold | 4.52 to 7.09 | 0.31 to 0.45 | 2.12 ps | 114 | 34, 35 cycles | 95 cycles |
| sf_hot | 1.89 to 3.18 | 0.14 to 0.23 | 2.89 ps | 173 | 46, 38 cycles | 111 cycles |
| fs_hot | 2.39 to 3.90 | 0.17 to 0.27 | 2.83 ps | 184 | 42, 44 cycles | 130 cycles |

The lock flag stayed set through every DR21 step at every corner. The rows' limits are the
specification's (1/60 to 1/10 of f_ref, 200 cycles) and the project's (60 cycles). The least
bandwidth is set at 75 MHz in band 7 at sf_hot, where sigma is 5.04 ps. Before the tracking
current was raised 1.3 times it was 1.44 % there (doc/failures/model-bandwidth-new-stage.md).

The cold start misses its row at ss_hot, 150 MHz in band 0: 305 cycles at 40 % duty, 231 at 50 %
and 189 at 60 % (model bench, commit b3472ab; at fs_hot, 150 MHz, 40 % it is 202). At 50 % gear
32 takes 98 cycles there and ends on the sequencer's 96-cycle stall rule, and the tracking gear
only the last 10, so the raised tracking current left the count as it was; at 40 % duty each
pulse is shorter (W = d·T + |e|), so each gear-32 cycle moves vctrl less. Note that the model's count for the
+1 % step fell with the larger tracking step (148 to 111 cycles at tt). The transistor loop takes
the same pump, so its count should fall too, but step_match has not been run again.

The bench took 4.2 to 4.9 CPU-minutes a corner by its log, one ngspice run at a time.
tests/cases keeps the parameter sets of these runs, and the logic bench reads the tt set.

At ff_cold the detector runs once lost pulses near D = T. The cause was the deck's time step, not
the detector (doc/failures/model-detector-lost-pulses-ff-cold.md), and the detector runs now use
the detector bench's reltol and step. That step is held to 33 ps at most, as in every block run
that times the line's edges (line, lag, supply), because the sharp tap edges wander by a few
picoseconds on a free step of 50 ps or more.

## Cost
CPU-minutes of each ngspice run as the bench logs them (0.1 minute steps), and the bench's
total including the cold start and DR21 steps in Icarus, commit 1126f60, two runs in flight
(MEGDEL_SIM_JOBS=2) on a shared machine. Before this change the bench took 6.6 CPU-minutes and
7.5 minutes of wall time at tt, one run at a time (commit 4eef768).

| run | tt | ss_hot | sf_hot | ff_cold |
|---|---|---|---|---|
| levels and loop capacitor | 0.0 | 0.0 | 0.0 | 0.0 |
| line, two decks | 0.8, 0.9 | 1.1, 1.2 | 0.8, 0.9 | 0.8, 0.7 |
| detector, 40, 50, 60 % duty | 0.5, 0.4, 0.4 | 0.4, 0.4, 0.4 | 0.4, 0.4, 0.3 | 0.5, 0.4, 0.5 |
| lag | 0.7 | 0.7 | 0.7 | 0.8 |
| pump DC | 0.2 | 0.1 | 0.1 | 0.3 |
| pump trains | 0.3 | 0.3 | 0.3 | 0.3 |
| jitter, supply, power-up | 0.2, 0.1, 0.1 | 0.1, 0.1, 0.1 | 0.1, 0.1, 0.0 | 0.1, 0.1, 0.0 |
| whole bench | 4.9 | 5.1 | 4.6 | stopped at the DR21 steps |
| wall time | 3.0 min | 3.1 min | 2.9 min | 2.5 min |

The line's one-edge runs and the detector's walk make up two thirds of the total. Both are bound
by their largest time step (failure note "model bench: the line's delay depends on the largest
time step"): at 100 ps the line ran in 0.6 of the time and read D 6 to 31 ps long against
50 ps, and at 200 ps the detector's table and the lag fit came out wrong with no saving.

## Known limits
- D(v) comes from one edge after an operating point. In a running line at 150 MHz the bias
  lines settle to the switching load and D reads 49 to 66 ps (about 1 %) longer at the same
  vctrl, while the slope agrees within 6 %. The model's lock points therefore sit 6 to 9 mV
  below the transistor loop's, and a band whose D(v_mid) lies within 1 % of T can be judged
  differently by the search.
- The bias lag is measured at the 150 MHz lock point only and used at every reference.
- tsamp's clock delay (0.3 ns) is set, not measured.
