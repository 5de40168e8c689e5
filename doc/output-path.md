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
The combiner forms out = OR over k = 0, 2, 4, 6 of (tap k AND NOT tap k+1). Only rising tap edges
act, so the output duty does not depend on the taps' duty (any duty from 1/8 to 7/8 works). Each
even tap's input inverter gives tb k, which drives the PMOS that starts pull-up branch k and the
NMOS that ends pull-down branch k-1. Each odd tap passes its input inverter and one more inverter
(H), whose output h j starts pull-down branch j and ends pull-up branch j-1. While the taps run,
the branches tile the period, so the output node is never floating and never fought. In every
branch the device that turns it on sits next to the output node and the device that ends it sits at
the rail, so the inner node has been precharged when the branch turns on.

A rising output edge passes the input inverter's fall, the PMOS stack and the output buffer. A
falling edge passes the input inverter's fall, H's rise, the NMOS stack and the buffer. The two
paths are matched in N-time and in P-time separately, so that the skew holds at the sf and fs
corners. The even input inverter carries the heavier load (its stack pair), which stands in for the
odd path's NMOS stack, and H's weak PMOS (0.4 um) stands in for the PMOS stack. The width of the
NMOS that ends each pull-down branch (XNoff, 1.2 um) sets the balance. In a chain deck at tt (comb,
both tspc, omux and obuf from the bench's tap ramps, not kept in the project) the output duty was
52.7 % with 0.8 um, 49.9 % with 1.2 um and 49.1 % with 1.4 um, so the width was kept when the tap
inputs grew.

Note that the output node floats whenever the taps stand still (all low or all high, as with a
stopped reference), because then no branch is on. It keeps its last level dynamically and may drift
by leakage over microseconds. cklos flags such a stop, and the output clock means nothing until the
reference returns. A keeper was not added because it moved the skew by 10 to 15 ps.

The balance depends on the slope of the taps, because a heavily loaded inverter slows down more on
a slow input than a lightly loaded one. The cells bench therefore drives the comb with the line's
own edges at D = T (see Testbench). Slopes 20 % slower or faster moved the skew by about 5 ps and
the output duty by about 0.3 % in the chain deck.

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
| shs | tap0's level at tap6's rising edge | with shl = 0, 1 when D < 4dT/3, which covers every D below d T |

The four outputs come from positive-edge TSPC flip-flops, each with its own clocked stage-2 foot. A
flip-flop whose z stays high (its output stays low) meets the TSPC race at every clk_ctl rise,
because its stage-3 node z is pulled down through the clock device and the y device until stage 2
has discharged y. The stage-2 path (1.5 um data device on a 1.5 um foot) is therefore three times as
strong as the third-stage pull-down (0.5 um and 0.5 um), so y falls before z dips far (failure note
"Sampler outputs glitched after clk_ctl's rise at fs_hot"). The shl latch builds its edge pulses in
(a two-PMOS stack pulls one side up while tap6 is high and its slow delayed copy is still low, the
same from tap0 on the other side), and its own inverters are weak so that the stacks win. shs takes
tap0's level with a negative-edge TSPC flip-flop clocked by the tap6 input's output. There are no
keepers. Each flip-flop's stage-3 node is held dynamically while clk_ctl is low (up to 13.3 ns at
37.5 MHz).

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
benches/cells.sp holds every cell of this page. One run of 122 ns judges the output path and the
samplers, and one run of 2.5 us judges cklos. In the first run the clock-loss clocks stand still,
and in the second every other source does.

| part | stimulus and load |
|---|---|
| chain | eight taps T/8 apart at 150 MHz into comb, both tspc, omux, obuf and 100 fF |
| tap edges | linear ramps of 1.5 ns rising and 0.9 ns falling (0-100 %) |
| select | s1 s0 change at 35.3 ns (÷2), 60.7 ns (÷4) and 85.2 ns (÷1), each through sg13g2_buf_2 and 21 fF |
| clk_ctl divider | one tspc at 75 MHz with band-7 edges (2.7 ns rising, 1.63 ns falling), 13 fF |
| samplers | four tsamp at D = T, 0.5T and 1.5T, and one whose tap6 rises at T/8, at 5T/8 and not at all in turn (shl and shs then change both ways); each clocked by its own tspc from its tap2 with 13 fF |
| up, dn | one detector pulse per reference cycle (0.2 ns after tap0 to 0.7T) in a fixed pattern, through sg13g2_buf_2 and 7 fF |
| cklos | two cells, clk_ctl at 37.5 MHz through sg13g2_buf_2 and 13 fF for eight cycles, stopped low at 191.7 ns (a) or stuck high at 223.4 ns (b), running again from 2.25 us |

The tap edges are those of the line at D = T with the grown tap load, as the bands bench prints
them at commit 49a4807 (10-90 %: 1166 ps rising and 706 ps falling at tt in band 1, 1185 and 744 ps
at ss_hot in band 0, both at 150 MHz; 2163 and 1304 ps at tt in band 7 at 75 MHz), divided by 0.8
for a linear ramp. Every node is shunted by 1 TOhm so that the operating point converges at cold
corners, where the combiner's output and the dynamic nodes have no DC path at t = 0. The samplers'
checks find the reference cycle of every clk_ctl rise from its time, so either phase of the clk_ctl
dividers is judged alike.

| figure | meaning |
|---|---|
| comb_skew_ps | mean delay from an even tap to out rising, less that from an odd tap to out falling, magnitude |
| comb_duty_min_pct, comb_duty_max_pct | c600's duty over single cycles |
| out_duty_min_pct, out_duty_max_pct | clk_out's duty over single cycles at ÷1, before and after the ratio changes |
| div2_ok, div4_ok | every ÷2 and ÷4 cycle within 1 % of its period and 46-54 % duty |
| runt_count | phases at clk_out shorter than 0.6 of the ÷1 half period, and swings that cross 20 % of vdd but not 80 % |
| tspc_fmax_ok, tspc_slow_ok | the divider at 600 MHz, and at 75 MHz with band-7 edges |
| tsamp_errors, tsamp_ok | wrong or not full-swing sampler outputs 3 ns after each clk_ctl rise, and output edges with no clk_ctl rise in the 3 ns before them |
| tsamp_clk_q_min_ps, tsamp_clk_q_max_ps | the earliest and latest output edge (su, sd, shl, shs, both ways) after the clk_ctl rise before it |
| tsamp_glitches | pairs of extra vdd/2 crossings of a sampler output within 3 ns of a clk_ctl rise, printed with the clock-to-output figures only when the samplers gave at least 40 output edges |
| power_uw | comb, both dividers and obuf at 600 MHz |
| lost_false | `lost` seen high while clk_ctl runs at 37.5 MHz |
| lost_after_ns, lost_after_high_ns | from the last rising clk_ctl edge to `lost`, clock stopped low and stuck high |
| lost_recover_ns | from the clock's return to `lost` low |

A run costs 3.4 to 3.8 CPU-minutes a corner (user and system time of the five sign-off corners at
commit 6b65822, with up to twelve other simulations sharing the machine's eight cores), against 6.3
to 7.0 before (failure note "Cells bench took six to seven CPU-minutes a corner"). The 122 ns run
takes about four fifths of the iterations, because its step is held at 30 ps and every point loads all
541 transistors, switching or not.

The bench's own sampler figures are tested on stand-in cells (tests/test_cells_bench.py). Every
stand-in sampler gives its outputs at set times after each clk_ctl rise, with four glitches, a pair
of edges 4 ns after a rise and clean edges at 150 and 850 ps, the earliest on su in one case and on
shs in the other. The bench must then print tsamp_glitches = 16 and clock-to-output times of 150
and 850 ps, and with clk_ctl stopped it must print neither.

## Results
Every figure below is from the cells bench (`signoff sim signoff/megdel.toml cells --corner C`) on
the cells and bench of commit 6b65822, schematic with estimated wire loads. Every row of the
configuration was met at every corner, and no run printed a glitch.

| figure | tt | ss_hot | ff_cold | sf_hot | fs_hot |
|---|---|---|---|---|---|
| comb_skew_ps | 0.8 | 15.3 | 0.7 | 15.2 | 4.8 |
| comb_duty_min_pct | 49.92 | 50.86 | 50.02 | 50.88 | 49.66 |
| comb_duty_max_pct | 50.03 | 50.95 | 50.05 | 50.95 | 49.76 |
| out_duty_min_pct | 49.60 | 49.56 | 50.16 | 50.12 | 49.21 |
| out_duty_max_pct | 50.38 | 50.76 | 50.74 | 50.84 | 50.03 |
| div2_duty_max_pct | 51.66 | 52.54 | 51.25 | 52.87 | 51.34 |
| div2_ok, div4_ok, runt_count | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 |
| tspc_fmax_ok, tspc_slow_ok | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| tsamp_errors | 0 | 0 | 0 | 0 | 0 |
| tsamp_glitches | 0 | 0 | 0 | 0 | 0 |
| tsamp_clk_q_min_ps | 254 | 372 | 173 | 283 | 290 |
| tsamp_clk_q_max_ps | 277 | 401 | 194 | 311 | 312 |
| power_uw | 359 | 322 | 410 | 331 | 329 |
| lost_false | 0 | 0 | 0 | 0 | 0 |
| lost_after_ns | 1095 | 1383 | 873 | 1235 | 1088 |
| lost_after_high_ns | 1090 | 1381 | 866 | 1233 | 1087 |
| lost_recover_ns | 30 | 30 | 2 | 30 | 31 |

Against the table of commit 44e734d that this one replaces, which came from the same cells with
the bench's 20 ps step and its longer clock-loss run, the largest moves are out_duty_max_pct at
ff_cold (+0.19 points, 50.55 to 50.74 %), comb_skew_ps at ff_cold and fs_hot (+0.6 and -0.6 ps),
lost_after_ns at tt (+4 ns) and lost_recover_ns at ff_cold (-3 ns). The combiner's rising path is
the faster one at ss_hot and sf_hot (rise 15 ps before fall) and nearly equal elsewhere. The
samplers' outputs settle at most 401 ps after clk_ctl's rise, well inside the half period before
the logic's falling-edge capture.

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
