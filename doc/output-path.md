# Output path, samplers and clock-loss cell

The locked line's taps 0 to 7 are T/8 apart. The combiner (comb) turns them into four output
periods per reference period, so a 150 MHz reference gives 600 MHz at c600. Two true-single-phase
dividers (tspc) give 300 and 150 MHz, the select (omux) picks one of the three, and the output
buffer (obuf) drives clk_out. A third tspc on tap2 makes clk_ctl, the control logic's clock at half
the reference. The samplers (tsamp) and the clock-loss cell (cklos) run on clk_ctl and feed the
logic.

```
 tap0..tap7 -> comb -> c600 -> tspc -> c300 -> tspc -> c150
                         c600, c300, c150 -> omux (div1 div0) -> obuf -> clk_out
 tap2 -> tspc -> clk_ctl -> tsamp (up, dn, tap0, tap6) -> su sd shl shs -> logic
                         -> cklos -> lost -> logic (asynchronous)
```

## Ports
| cell | ports | function |
|---|---|---|
| comb | tap0 .. tap7 out vdd vss | out rises at the even taps' rising edges and falls at the odd taps' rising edges |
| tspc | clk q vdd vss | divides clk by 2 |
| omux | d1 d2 d4 s0 s1 out vdd vss | s1 s0 = 00 selects d1, 01 d2, 10 and 11 d4 |
| obuf | in out vdd vss | two inverters into 100 fF at 600 MHz |
| tsamp | clk up dn tap0 tap6 su sd shl shs vdd vss | samplers of the detector and of the harmonic bits, clocked by clk_ctl |
| cklos | clk lost vdd vss | `lost` goes high about 1 us after the last clk_ctl edge |

Every pin that a tap drives (comb's eight inputs, tsamp's tap0 and tap6, tspc's clk) is one
standard tap input inverter (NMOS 1/0.8 um, PMOS 4/0.5 um) and nothing else, so every tap sees one
load.

## Combiner
The combiner forms out = OR over k = 0, 2, 4, 6 of (tap k AND NOT tap k+1), and every output edge
is caused by a tap's rising edge. Each tap passes its standard input inverter (tb k = NOT tap k),
and each even tap one more inverter (h k = tap k). Eight static two-input gates then form the
windows between neighbouring rising edges:

| window | gate | active | starts at | ends at |
|---|---|---|---|---|
| q k, k even | NAND(h k, tb k+1) | low | tap k rising | tap k+1 rising |
| p j, j odd | NOR(tb j, h j+1) | high | tap j rising | tap j+1 rising |

Each q k drives one PMOS that pulls the output node up, and each p j one NMOS that pulls it down.
While the taps run, the windows tile the period, so the output node is driven at every instant by
exactly one device. A tap's falling edge only moves a gate input whose gate output is held at its
rail by the other input at that time, so it reaches neither a window nor the output node. This holds
for any tap duty between 1/8 and 7/8, provided that each tap falls before the next one falls (tap
duties that shrink by less than 1/8 of T from one tap to the next). In each window gate the device
driven by the starting edge sits next to the gate output and the device of the enabling input at the
rail, so the inner node has been at the rail for a long time when the window starts. The window's
end turns the other output device off through a single parallel device, within about 120 ps of the
next window's start, and it is a rising edge too.

A rising output edge passes tb's fall, h's rise, the NAND's series NMOS, the output PMOS and the
buffer (N, P, N, P, N, P). A falling edge passes tb's fall, the NOR's series PMOS, the output NMOS
and the buffer (N, P, N, P, N), so it lacks one P transition. The sizes make up for it. The NOR's
series PMOS (1 um) and the buffer's first PMOS (1.2 um) are slow and stand in for h, while the output
PMOS (2.4 um) and the buffer's second PMOS (5 um) are strong. Because every tb drives the same gate
area (h on an even tap and one NAND and one NOR input on an odd tap), every tap's input inverter
switches alike, and the balance no longer depends on the taps' slope.

In a deck of the combiner alone with ideal taps at 150 MHz (a scratch deck, not kept in the project;
the final sizes), the skew was 3.3 ps at tt, 2.5 ps at sf_hot, 6.0 ps at fs_hot and 8.0 ps at ss_hot
with 1.5 ns and 0.9 ns tap edges, 38 ps at tt before the sizes above were set. Taps at 35 % and
65 % duty moved no output edge by more than 0.16 ps, with 1.5 ns edges and with 0.25 ns edges.

Note that the output node floats whenever the taps stand still (all low or all high, as with a
stopped reference), because then no window is open. It keeps its last level dynamically and may
drift by leakage over microseconds. cklos flags such a stop, and the output clock means nothing
until the reference returns.

## Dividers
The tspc is a positive-edge true-single-phase flip-flop whose stage-3 node z is its own data, so z
toggles on every rising edge of clk and q has two equal halves. The only duty error is the
difference between z's rise and fall (51 to 53 % at the ÷2 output in the cells bench). The cell has
no reset, because either start phase is legal. The dynamic nodes hold for half a clk period, 6.7 ns
at the slowest (75 MHz) input.

## Output select
d2 and d4 come from tspc cells, so all their edges follow rising edges of d1. All three inputs are
low together only in the last half d1 period before a d4 rising edge. The window w = NOR(d1, d2,
d4) rises there and clocks two TSPC flip-flops that take s0 and s1, which come from the clk_ctl
domain at any time. The select and the transmission-gate tree therefore settle while every input
(and out) is low, and the new input's next edge is a whole rising edge. A ratio change makes no
runt, only one low phase longer by at most half a d1 period plus a divider delay. NOR, flip-flop
and tree must settle within half a d1 period (833 ps at 600 MHz), which the bench's runt_count
checks.

Note that clocking the flip-flops by d4 instead does not work. d4 rises two divider delays after
d1, so the first high phase after a change from ÷4 to ÷1 is a runt.

## Output buffer
Two inverters with a fan-out of about 6 drive 100 fF. Each edge passes one N and one P transition.
The second stage's PMOS (11.5 um) is a little strong, so the buffer gives back the 0.5 % of duty
that the omux pass gates take.

## Samplers
| output | sampled on clk_ctl rising | meaning |
|---|---|---|
| su | up | the line is too fast |
| sd | dn | the line is too slow |
| shl | a latch set by tap6's rising edge and cleared by tap0's | 1 when D > 4T/3 |
| shs | tap0's level at tap6's rising edge, OR tap6 low at tap0's rising edge | with shl = 0, 1 when D < 4/3·max(d, 1 − d)·T, which covers every D below d T and, below 50 % duty, up to (1 − d) T |

The four outputs come from positive-edge TSPC flip-flops, each with its own clocked stage-2 foot. A
flip-flop whose z stays high (its output stays low) meets the TSPC race at every clk_ctl rise,
because its stage-3 node z is pulled down through the clock device and the y device until stage 2
has discharged y. The stage-2 path (1.5 um data device on a 1.5 um foot) is therefore three times as
strong as the third-stage pull-down (0.5 um and 0.5 um), so y falls before z dips far (failure note
"Sampler outputs glitched after clk_ctl's rise at fs_hot"). The shl latch builds its edge pulses in
(a two-PMOS stack pulls one side up while tap6 is high and its slow delayed copy is still low, the
same from tap0 on the other side), and its own inverters are weak so that the stacks win. shs takes
tap0's level with a negative-edge TSPC flip-flop clocked by the tap6 input's output, and tap6's
level with its mirror clocked by a two-inverter buffer of the tap0 input's output (the standard
tap input is weak, so the buffer's first inverter is small); a NAND of the first's inverse and
the second gives the bit that the shs flip-flop samples. The two tap-clocked flip-flops' held
nodes carry weak keepers (0.3 um devices, 0.5 um long in the feedback), so that the NAND and its
inverter never hang on a floating node: without them the cells bench found no operating point at
ff_cold after its first run. The clk_ctl flip-flops have no keepers; each one's stage-3 node is
held dynamically while clk_ctl is low (up to 13.3 ns at 37.5 MHz).

The outputs change only after a rising edge of clk_ctl, and the logic captures them on the falling
edge (half a clk_ctl period later, at least 4 ns). For the logic's timing constraints you must take
the samplers' outputs as input delays after clk_ctl's rising edge at the tsamp pin, from
tsamp_clk_q_min_ps (hold) to tsamp_clk_q_max_ps (setup), at the corner of the analysis (see
Results).

## Clock-loss cell
The cell runs a timer that each clk_ctl edge restarts. A resistor (rppd, about 880 kOhm) charges a
2 pF cap_cmim. Each rising edge of clk_ctl makes a pulse p = clk AND NOT(delayed clk), which
discharges the cap through a two-NMOS stack. Without clock edges the cap charges until it crosses an
inverter that trips near vdd/2, and `lost` rises after RC ln(vdd/(vdd - Vtrip)), about 1.1 us at
tt. Because p is low whenever clk_ctl stands still, a clock stopped low and a clock stuck high both
give `lost`. A pulse empties the cap only in part (at ss_hot from 1.13 V to 0.72 V when the cap
starts at vdd), so when the clock returns `lost` falls after the second pulse, about 30 ns later,
and only at ff_cold after the first. The cells bench therefore measures the timeout after eight
clocked cycles, because the cap reaches its clocked level after about six pulses.

The timeout follows the resistor's and the capacitor's corners (about 10 % each) and the trip
point's share of vdd, not the transistors' currents. Both stack devices take p, so the idle stack
is off top and bottom and its leakage stays far below the resistor's current at 125 C.

Note that in a supply ramp the cap starts empty, so `lost` stays low for about 1 us after power-up
even without a clock. The logic's reset at power-up comes from rst_n. In a DC operating point with
no clock the cap sits at vdd and `lost` is high until clk_ctl runs.

The timer adds about 0.003 mm2 to the core: the cap is 36.5 x 36.5 um, and the resistor is 1.7 mm
of 0.5 um rppd in 20 legs of 85 um.

## Testbench
benches/cells.sp holds every cell of this page. A few single edges through the line set its band
and a first vctrl, two clocked trials of five reference cycles find the running line's lock point,
one run of 122 ns judges the output path and the samplers, and one run of 2.5 us judges cklos.
Until the last run the clock-loss clocks stand still, and in the last every other source does.

| part | stimulus and load |
|---|---|
| line | rx and dline at 150 MHz (reference through 1 kOhm with 1 ns edges), band bits through sg13g2_buf_2 and 21 fF, taps loaded as in the core (comb and two tload on taps 0 to 7, three tload on tap8) |
| chain | the line's taps 0 to 7 into comb, both tspc, omux, obuf and 100 fF |
| select | s1 s0 change at 68.7 ns (÷2), 80.7 ns (÷4) and 91.9 ns (÷1), each through sg13g2_buf_2 and 21 fF |
| ideal-tap combiners | two more comb, each into a tspc, a tload and 6 fF, on ideal taps whose vdd/2 crossings are T/8 apart at 150 MHz, the same rising edges in both, one at 35 % and one at 65 % duty: 0.25 ns edges in cycles 5 to 8, 1.5 ns rising and 0.9 ns falling edges in cycles 9 to 12 |
| clk_ctl divider | one tspc at 75 MHz with band-7 edges (2.7 ns rising, 1.63 ns falling), 13 fF |
| samplers | four tsamp at D = T, 0.5T and 1.5T, and one whose tap6 rises at T/8, at 5T/8 and not at all in turn (shl and shs then change both ways); each clocked by its own tspc from its tap2 with 13 fF |
| up, dn | one detector pulse per reference cycle (0.2 ns after tap0 to 0.7T) in a fixed pattern, through sg13g2_buf_2 and 7 fF |
| cklos | two cells, clk_ctl at 37.5 MHz through sg13g2_buf_2 and 13 fF for eight cycles, stopped low at 191.7 ns (a) or stuck high at 223.4 ns (b), running again from 2.25 us |

The line is locked by the bench, not by the loop. Three single edges at v_mid (0.63 V) pick the
slowest band whose delay is below T, as the logic does, and three or four more give the single
edge's slope and the vctrl where its D equals T. The running line locks elsewhere (about 6 mV
above the single edge's lock point at tt and 17 to 21 mV below it at ss_hot). A vctrl step in a running line took more than ten cycles to settle at
ss_hot (band 0 at about 0.44 V, where the bias lines carry little current), while from the
operating point D settles within about six cycles. Two clocked trials therefore start from the
operating point, the first at the single edge's lock point, and run five reference cycles each.
The D of cycles 2 to 4 is extrapolated to the settled D (as a shrinking series where it is one,
else with a ratio of 0.75 a cycle, by at most 8 ps), and the second trial and the main run start where the
single edge's slope and then the secant of the two trials put D = T. The main run reads cycles 2
to 4 in the same way and, where its settled D is more than 5 ps from T, moves vctrl once after
cycle 4. The output path is measured from 47.7 ns (cycle 8), and the bench prints the mean and
largest D - T over cycles 8 to 14 (line_d_err_ps, line_d_err_max_ps) so that every figure can be
read against them. Where the largest exceeds 30 ps the bench prints an error and none of the output
path's figures (failure note "Cells bench: the line not locked at ss_hot").

The two ideal-tap combiners see the same rising edges, so each output edge, timed from its own
tap's vdd/2 crossing, must come out alike at 35 % and at 65 % duty. comb_fall_sensitivity_ps is the
largest difference between the two over the sixteen edges of cycles 7 and 8 (0.25 ns edges) and
of cycles 11 and 12 (the line's slopes). Both run in the same cycles so that they take the same
time steps (failure note "Cells bench: combiner's falling-edge sensitivity from the time step"),
and they start after the trials, which then do not pay for their edges.

| figure | meaning |
|---|---|
| line_band, line_vctrl_v | the line's band and vctrl after the lock |
| line_d_err_ps, line_d_err_max_ps | the line's D - T over cycles 8 to 14, mean and largest magnitude |
| comb_skew_ps | mean delay from an even tap to out rising, less that from an odd tap to out falling, magnitude (reference cycle 9) |
| comb_fall_sensitivity_ps | the largest difference of an output edge between the ideal-tap combiners at 35 % and 65 % duty |
| comb_duty_min_pct, comb_duty_max_pct | c600's duty over single cycles |
| comb_period_spread_ps | the longest less the shortest single c600 period over three reference periods |
| out_duty_min_pct, out_duty_max_pct | clk_out's duty over single cycles at ÷1, before and after the ratio changes |
| div2_ok, div4_ok | every ÷2 and ÷4 cycle within 1 % of its period and 46-54 % duty |
| runt_count | phases at clk_out shorter than 0.6 of the ÷1 half period, and swings that cross 20 % of vdd but not 80 %, between the middles of the ÷1 phases next to 61.7 and 113.7 ns |
| tspc_fmax_ok, tspc_slow_ok | the divider at 600 MHz, and at 75 MHz with band-7 edges |
| tsamp_errors, tsamp_ok | wrong or not full-swing sampler outputs 3 ns after each clk_ctl rise, and output edges with no clk_ctl rise in the 3 ns before them |
| tsamp_clk_q_min_ps, tsamp_clk_q_max_ps | the earliest and latest output edge (su, sd, shl, shs, both ways) after the clk_ctl rise before it |
| tsamp_glitches | pairs of extra vdd/2 crossings of a sampler output within 3 ns of a clk_ctl rise, printed with the clock-to-output figures only when the samplers gave at least 40 output edges |
| power_uw | comb, both dividers and obuf at 600 MHz |
| lost_false | `lost` seen high while clk_ctl runs at 37.5 MHz |
| lost_after_ns, lost_after_high_ns | from the last rising clk_ctl edge to `lost`, clock stopped low and stuck high |
| lost_recover_ns | from the clock's return to `lost` low |

A run costs 6.6 to 8.9 CPU-minutes (user time of `signoff sim`, two runs side by side on a shared
machine, section "Results"). The bench of commit e247b0f took 6.3 to 8.1 CPU-minutes at ss_hot and
ff_cold on the same machine, in four runs at other loads. The two trials of 30.2 ns and the
122 ns run take as much of the 30 ps step as the former run of 182 ns, and there is one trial fewer
where the first lands within 5 ps of T. The line and its tap loads add about 250 transistors to
the bench with ideal taps, and the two ideal-tap combiners about 170.

The bench's own sampler figures are tested on stand-in cells (tests/test_cells_bench.py), with a
stand-in line whose taps run at 150 MHz, k T/8 apart, whatever its input and vctrl, so the lock prints an error
there and the sampler figures are still judged. Every stand-in sampler gives its outputs at set times after each clk_ctl rise, with four glitches, a pair
of edges 4 ns after a rise and clean edges at 150 and 850 ps, the earliest on su in one case and on
shs in the other. The bench must then print tsamp_glitches = 16 and clock-to-output times of 150
and 850 ps, and with clk_ctl stopped it must print neither.

## Results
Every figure below is from the cells bench (`signoff sim signoff/megdel.toml cells --corner C`),
schematic with estimated wire loads, with the output path on the line's own taps. The runs at
ss_hot, ff_cold, sf_hot and fs_hot are of commit e7bef7c and the run at tt of commit 0397651, whose
bench differs from it only in comments. The same four corners run on commit 8cba433, before two lock
rules changed (the trials' secant taken wherever their settled D differ by more than 10 ps, and the
main run's vctrl step bounded to 3 mV), gave every figure below alike. Every row of the
configuration was met at all five corners, and no run printed a glitch.

| figure | tt | ss_hot | ff_cold | sf_hot | fs_hot |
|---|---|---|---|---|---|
| line_band, line_vctrl_v | 2, 0.630 V | 0, 0.438 V | 3, 0.624 V | 1, 0.497 V | 1, 0.444 V |
| line_d_err_ps (largest) | -5.8 (8.3) | -1.7 (6.1) | -2.6 (5.9) | -4.5 (8.1) | +0.3 (6.5) |
| comb_skew_ps | 0.3 | 4.6 | 1.5 | 2.1 | 4.2 |
| comb_fall_sensitivity_ps | 0.11 | 0.19 | 0.11 | 0.15 | 0.14 |
| comb_duty_min_pct, comb_duty_max_pct | 49.76, 50.10 | 49.55, 49.84 | 49.84, 50.24 | 49.71, 49.95 | 49.65, 49.75 |
| comb_period_spread_ps | 10.0 | 8.4 | 6.4 | 7.8 | 6.6 |
| out_duty_min_pct | 49.90 | 49.13 | 50.02 | 49.60 | 49.73 |
| out_duty_max_pct | 50.97 | 50.41 | 51.15 | 50.45 | 50.63 |
| div2_duty_max_pct | 51.52 | 52.61 | 51.26 | 52.83 | 51.35 |
| div2_ok, div4_ok, runt_count | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 |
| tspc_fmax_ok, tspc_slow_ok | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| tsamp_errors, tsamp_glitches | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| tsamp_clk_q_min_ps, tsamp_clk_q_max_ps | 253, 277 | 372, 402 | 174, 194 | 282, 311 | 290, 312 |
| power_uw | 358 | 323 | 399 | 328 | 326 |
| lost_false | 0 | 0 | 0 | 0 | 0 |
| lost_after_ns, lost_after_high_ns | 1095, 1090 | 1383, 1381 | 869, 868 | 1235, 1233 | 1088, 1087 |
| lost_recover_ns | 30 | 30 | 2 | 30 | 31 |
| CPU-minutes (user time of signoff sim) | 8.9 | 7.6 | 7.0 | 6.6 | 8.1 |

The line's D stayed within 8.3 ps of T in the measured cycles at every corner. A D error of 1 ps
moves the duty of one output cycle in four by about 0.03 %. comb_fall_sensitivity_ps is 0.11 to
0.19 ps, as for the combiner alone on 10 ps steps. Before the runt count's window ends moved to
the middles of ÷1 phases, runt_count was 1 at ss_hot, with no short phase, because the fixed end
at 113.7 ns fell between one rising edge's 20 % and 80 % crossings (22 rises through 20 % of vdd
against 21 through 80 %).

## Crossings
The cells bench was run once, outside CI, at four crossings of the specification's ranges, with the
cells and bench of commit 2f13e25, before the samplers' third-stage mend and the row tsamp_glitches,
and was not run again since, nor on the bench of commit 6b65822, which goes straight to source
stepping for its operating points. Every row of the configuration was met at each of them. The closest is
clk_duty_high at ss_cold (51.89 % against 52.3 %).

| figure | ss_cold | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|
| process, supply, temperature, passives | ss, 1.14 V, -40 C, wcs | ff, 1.14 V, 125 C, bcs | ss, 1.14 V, 125 C, bcs | ff, 1.26 V, -40 C, wcs |
| comb_skew_ps | 19.6 | 0.4 | 8.3 | 2.1 |
| comb_duty_min_pct | 51.14 | 49.96 | 50.44 | 50.11 |
| comb_duty_max_pct | 51.21 | 50.01 | 50.54 | 50.14 |
| out_duty_min_pct | 50.29 | 49.66 | 49.30 | 50.17 |
| out_duty_max_pct | 51.89 | 50.21 | 50.57 | 50.57 |
| div2_duty_max_pct | 52.28 | 51.78 | 52.47 | 51.27 |
| div2_ok, div4_ok, runt_count | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 |
| tspc_fmax_ok, tspc_slow_ok | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| tsamp_errors | 0 | 0 | 0 | 0 |
| tsamp_clk_q_min_ps | 318 | 191 | 305 | 161 |
| tsamp_clk_q_max_ps | 427 | 268 | 417 | 225 |
| power_uw | 313 | 341 | 314 | 419 |
| lost_false | 0 | 0 | 0 | 0 |
| lost_after_ns | 1326 | 972 | 941 | 1274 |
| lost_after_high_ns | 1325 | 970 | 940 | 1272 |
| lost_recover_ns | 30 | 32 | 36 | 2 |

Each crossing run cost 6.1 to 7.5 CPU-minutes. The first run at ss_cold, on commit 93872ad, found
no operating point (doc/failures/cells-operating-point-cold.md).
