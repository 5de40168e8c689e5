# Tap spacing over mismatch

The taps bench (`benches/taps.sp`) measures how evenly the locked delay line spaces its nine
taps when every device carries the kit's mismatch. The line runs at 150 MHz in the band that the
control logic's search keeps, and vctrl is found within each sample's own run so that the line's
delay D equals the reference period T within 0.2 ps. Because each sample's search runs in the
same ngspice process as its measurement, the sample's mismatch is the same throughout.

The figure is the worst adjacent spacing error,

    spacing_err_pct = max over k = 0..7 of |t(tap k+1) - t(tap k) - T/8| / (T/8) x 100

with each t taken at the VDD/2 crossing of a rising edge, averaged over the last two reference
cycles of the run. The specification holds it to 4 % of T/8 in every one of 30 samples at tt,
and to 2 % as a stretch row.

## Testbench
The bench drives the line as the core does:
- The reference comes through 1 kOhm with 1 ns edges into `rx`, which drives the line of
  `analog/dline.sp` (replica stage, eight stages, dummy stage and `dlbias`).
- Each band bit comes from the logic's output cell (`sg13g2_buf_2`) through 21 fF of wire, as in
  the loop (failure note "Systematic tap spacing just over 1 % with the band bits on the logic's
  buffers").
- Every tap carries three standard tap inputs. In the core each tap drives three pins among the
  combiner, the detector, the samplers, the clk_ctl divider and the spare loads, and each such
  pin is one standard tap input with nothing else on it, so `tload` stands in for every one. The
  combiner's own inner nodes are left out, because its 600 MHz edges add half a picosecond of
  numerical noise to every crossing (failure note "Taps bench: the combiner left half a
  picosecond of noise on each cycle's D"). The 600 MHz duty has its own bench (see below).

The run has three parts.
1. **Band.** With vctrl at v_mid (0.63 V, the bias level at tt) one rising edge is sent down the
   line for each of three successive-approximation steps (bands 4, then plus or minus 2, then
   plus or minus 1), and the slowest band whose tap0-to-tap8 delay is below T is kept.
2. **Lock.** Two single edges (at v_mid and 50 mV below) give a first vctrl and the line's slope,
   and a third single edge there refines both by a secant step. Every single edge runs on the
   clocked run's 20 ps time step, because the sharp tap edges move by picoseconds on a free step.
   A running line locks about 1.7 mV above the single edge's lock point in band 2 and about
   10 mV below it in band 1, with 1.0 to 1.3 times its slope, so the clocked run starts there.
   The run is one transient that stops after each cycle's tap8 edge to read D. After 10 cycles,
   and 8 to 10 cycles after every change of vctrl, D is extrapolated to its settled value from
   three cycles two apart, and a secant step on the settled values sets the next vctrl (the
   secant's slope is taken only from two settled values more than 1 ps apart). The search ends
   when the last two cycles' D are within 0.2 ps of T and D has moved by less than 0.05 ps a
   cycle over two cycles. It runs at most 80 cycles.
3. **Spacing.** Each stage's spacing is read as one trig/targ measure per cycle and averaged
   over the last two cycles.

The logic's search reads the running line, which is slower than a single edge at the same vctrl.
Where the lock point found in part 2 lies above v_mid, the running line's delay at v_mid is
therefore above T, and the logic would have kept the next faster band. The bench then finds the
lock again one band faster. This happens at most once, because adjacent bands lie about 14 %
apart and the running line is only 2 to 3 % slower than a single edge.

## Figures and rows
| figure | meaning | row |
|---|---|---|
| spacing_err_pct | worst adjacent spacing error, % of T/8 | tap_spacing (max 4), tap_spacing_stretch (max 2) |
| spacing_worst_stage | the stage k (tap k to tap k+1) of that worst error | none |
| lock_err_ps | \|D - T\| of the last cycle | taps_lock (max 0.2) |
| lock_band, lock_vctrl_v | band and vctrl of the lock | none |
| lock_cycles | reference cycles that the lock search ran | none |

All three rows take 30 samples at tt, and every sample must hold.

## Results
The 30 samples below come from `signoff sim signoff/megdel.toml taps --corner tt --samples 30`
on commit b7829a0 (schematic with estimated wire loads, the kit's mismatch models). Every
sample meets all three rows.

| figure | value |
|---|---|
| worst spacing_err_pct (sample 9, tap0 to tap1) | 1.61 % of T/8 |
| spacing_err_pct, mean and sigma of the 30 samples | 1.06 %, 0.26 % |
| least spacing_err_pct | 0.68 % |
| stage errors pooled over 30 samples and 8 stages, sigma | 0.64 % |
| mean error of stage 1 (tap0 to tap1) / stage 8 (tap7 to tap8) | -0.68 % / -0.51 % |
| largest lock_err_ps (sample 27) | 0.192 ps |
| band 1 / band 2 | 17 / 13 samples (4 of the 17 after a lock above v_mid in band 2) |
| lock vctrl | 0.523 to 0.629 V |
| lock_cycles | 22 to 56 (38.7 mean) |
| CPU a sample | 38 to 110 s (68 s mean) |

| stage (taps) | 0-1 | 1-2 | 2-3 | 3-4 | 4-5 | 5-6 | 6-7 | 7-8 |
|---|---|---|---|---|---|---|---|---|
| mean error (% of T/8) | -0.68 | 0.17 | 0.23 | -0.12 | 0.38 | 0.24 | 0.28 | -0.51 |
| sigma (% of T/8) | 0.41 | 0.49 | 0.54 | 0.54 | 0.66 | 0.54 | 0.51 | 0.52 |

CPU is ngspice's own analysis time for one sample, read from the run logs while one or two other
simulations shared the machine. The 30 samples together cost 34.1 CPU-minutes, a little above
the one CPU-minute a sample that CI budgets for this bench. A sample that locks above v_mid runs
the lock search twice and costs up to about twice as much.

![Stage spacing errors of 30 mismatch samples](plots/taps_spacing_tt.png)

The plot is made by `benches/plot_taps.py` from the run folder of the same run.

Note that stage 1 (tap0 to tap1) and stage 8 (tap7 to tap8) run short on average. Stage 1 is the
systematic error that the bands bench shows at 150 MHz (0.79 % at tt, 125 C, to 0.96 % at tt,
-40 C), which doc/line.md ("Known limits") traces to both ends of the line kicking the shared
bias lines together at D = T. The random part agrees with the stage delay mismatch measured
before this bench existed (0.63 % pooled, failure note "Inverter devices, not the starving
devices, set the delay mismatch"). With about 0.64 % a stage, the 4 % row lies about five sigma
beyond the mean error of stage 1.

## Accuracy
The clocked run caps the step at 50 ps at the default reltol of 1e-3. In single runs at tt
without mismatch, made while the bench was written, the stage errors at 50 ps moved by at most
0.05 points of T/8 against a 25 ps cap, and by at most 0.11 points against reltol 1e-4 (which
costs about 1.5 times as much a cycle), so the worst error (0.77 % there) is good to about 0.1
point. A 100 ps cap moved a stage by 0.34 points, and a 200 ps cap left the lock search unable
to reach 0.2 ps.

## DR10 over mismatch: detector offset and output duty
Two more benches measure what DR10 asks over 30 mismatch samples at tt. Each costs 1.2 to 2
CPU-minutes a sample, more than CI can hold beside the transistor loops, so they run as make
targets outside CI. Their rows are kept in `benches/taps_mismatch.toml`, which the make targets
append to a copy of `signoff/megdel.toml` under build/, since only a row with samples draws
mismatch.

| target | bench | rows |
|---|---|---|
| make taps-pd | benches/taps_pd.sp | dr10_decision_offset (max 15 ps) |
| make taps-duty | benches/taps_duty.sp | dr10_duty_low (min 46 %), dr10_duty_high (max 54 %) |

`make taps-pd` drives the drawn detector (its extracted netlist) as the detector bench does:
two sources with 1 ns edges behind 1 kOhm, each through a delay stage loaded as tap0 or tap8.
The 150 MHz edges come from band 1 at 0.53 V (the taps bench's lock point at tt) and the 75 MHz
edges from band 7 at 0.495 V (the detector bench's at tt). The skew at the pins is measured first
with equal sources. The offset of the dly source is then bisected, from plus or minus 4 ps widened
fourfold until the two ends decide differently, to a bracket narrower than 0.1 ps. Each step
runs two cycles at 50 % duty and reads the decision at the later pin's second rise plus T/4,
where exactly one output must be set. The figure is the mean pin offset at the bracket's ends,
signed as on the detector bench (positive: ref must lead by that much).

`make taps-duty` locks the line as the taps bench does, with the combiner, both dividers, the
select (at /1, its lines from the logic's output cell) and the output buffer into 100 fF on the
taps. Because the combiner makes each cycle's D noisy by about half a picosecond, D is taken as
the mean of two cycles and must be within 1 ps of T. A D error of 1 ps moves the duty of one
output cycle in four by 0.03 %. The duty of each of the eight output cycles that start in the
last two reference cycles is read at VDD/2.

### Detector decision offset
The 30 samples below come from `make taps-pd` (the same `signoff sim` command on
build/taps-mismatch.toml) on commit b7829a0, with the detector's extracted netlist and the kit's
mismatch models. The row dr10_decision_offset is not met: 5 of the 30 samples lie beyond 15 ps.

| figure | 150 MHz | 75 MHz |
|---|---|---|
| worst offset (sample) | 19.2 ps (21) | 32.7 ps (21) |
| mean | -1.35 ps | -2.15 ps |
| sigma | 7.85 ps | 11.86 ps |
| samples beyond 15 ps | 3 | 5 |

The offsets at the two rates agree in sign and size from sample to sample (correlation 0.97),
and the 75 MHz sigma is 1.5 times the 150 MHz sigma, about the ratio of the two edges' slopes.
The offset therefore acts as an input-referred threshold offset, as the hand run of 16 samples
on the schematic detector found before (failure note "Decision offset under mismatch far above
the input's share"). Without mismatch the same deck gives -0.22 ps at both rates. A sample costs
58 to 126 CPU-seconds (93 s mean, 18 to 34 bisection runs), and the 30 samples 46.4 CPU-minutes.

### 600 MHz duty
The 30-sample run of `make taps-duty` on the present deck has not been run. An earlier version
of the deck (commit 983f869) ran 14 of the 30 samples with `signoff sim` before it was stopped
for time. In 4 of them its lock search failed: that version read a band's single-edge delay from
an uncleared vector and kept a wrong first slope, both mended since in both taps decks. The
other 10 samples (1 to 5, 7, 9 to 11, 13) give:

| figure | value |
|---|---|
| least duty_min_pct (sample 1) | 47.79 % |
| largest duty_max_pct (sample 9) | 50.99 % |
| duty_min_pct, mean and sigma over the 10 samples | 48.62 %, 0.58 % |
| duty_max_pct, mean and sigma over the 10 samples | 50.13 %, 0.65 % |
| band 1 / band 2 | 5 / 5 samples |
| CPU a sample | 124 to 203 s (156 s mean) |

Every one of these samples lies within 46 to 54 %, the nearest 1.8 points inside. In 8 of the
10 samples the output cycle that starts at tap0 has the shortest high time, because stage 1
runs short on average. Note that this deck keeps the band of the single-edge search and does not repeat the lock
one band faster when the line locks above v_mid (section "Testbench"), so in about one sample in
eight it locks in a band that the logic would not keep.

## Running it
`make taps` runs the taps bench's 30 samples at tt on every core. `make taps-pd` and
`make taps-duty` run the DR10 benches, two samples at a time unless you set SIM_JOBS. To plot a
run, give `benches/plot_taps.py` its folder of samples:

    python3 benches/plot_taps.py build/signoff/megdel/spec/taps doc/plots/taps_spacing_tt.png "title"
