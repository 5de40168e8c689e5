# Phase detector

The detector (`analog/pd.sp`) compares tap0 (`ref`) with tap8 (`dly`) once per reference cycle
and tells the pump which way to move vctrl. It is the hybrid Hogge–Alexander detector of "The
Design of a Novel High-Resolution DLL Phase Detector" (Acta Electronica Sinica, 2009, sections 4
and 5): cross-coupled clocked-CMOS nodes in which the earlier rising edge blocks the later one,
an OR-gated reset and two negative-edge latches. The winner's output rises shortly after its
edge and falls when both inputs are low again, so while the inputs overlap every cycle gives one
pulse on one output:

    W = d*T + |e| + (t_assert - t_set)

where d is the input duty, e = D - T the line's delay error, t_set the delay from the earlier
input to the latch's set and t_assert the delay from the later input's fall to the reset. `up`
means the line is too fast (tap8 rose first), `dn` that it is too slow.

Below 50 % duty the inputs do not overlap for D between d·T and (1 − d)·T after a tap0 edge (and
one period later): tap0 falls before tap8 rises, the detector re-arms between them and each input
wins its own edge, so both outputs pulse in every cycle and the pump sees their net time. The
model bench's detector runs list these points at each corner (at 40 % duty, D/T 0.45 to 0.55 and
1.45 to 1.60 at tt, ff_cold and sf_hot, 0.50, 1.50 and 1.55 at ss_hot and fs_hot, in its runs of
commit b3472ab), and the parameter sets keep them. Where tap8's lone pulse ends more than the
reset's delay before tap0 rises, the samplers see only tap0's own dn pulse, and where it ends
later the up pulse is carried past tap0's rise and they see both. Neither is the line's sign, so
tsamp's shs reads the whole span too short (tap6 low at tap0's rise, doc/blocks.md) and the
logic reads su and sd set together as a sign (doc/control.md, Band search).

## Ports
| port | direction | meaning |
|---|---|---|
| ref | in | tap0, one standard tap input |
| dly | in | tap8, one standard tap input |
| up | out | dly rose first (D < T): the pump lowers vctrl |
| dn | out | ref rose first (D > T): the pump raises vctrl |
| vdd, vss | supply | 1.14 to 1.26 V |

## Circuit
Each input pin carries exactly one standard tap input (NMOS 1/0.8 um, PMOS 4/0.5 um), the same
inverter as `tload`, so tap0 and tap8 keep the load of every other tap. Its own threshold
mismatch (about 2 mV) is worth a few picoseconds of decision offset on the slowest tap edge,
although the whole detector's offset under mismatch is larger (see "Mismatch" below). Two
sharpening inverters follow it, so the core sees edges of about 100 ps instead of the input
inverter's slow ramp.

The detector is drawn (doc/layout.md), and every bench that holds it simulates Magic's
extraction of the drawn cell. The device sizes of `analog/pd.sp` are those of the drawn cell,
chosen for its wire loads.

The core has two nodes, `a` (ref side) and `b` (dly side). While both inputs are low, both
nodes are precharged low. When an input rises, its node is pulled high through a PMOS stack
that the other node gates, so the first node up turns the other side's pull-up off and its
pull-down on. With both inputs high the two nodes form a cross-coupled pair, and a near tie
regenerates to one winner. Three inverters buffer each node to the latch's data input (`da`,
`ddl`). The first has a high threshold, so the loser's small bump at a tie goes no further.

The latches' reset `nr` is a NAND3 of the two sharpened inputs (high while an input is low) and
the enable `s`. `s` is a NOR of `nrf`, the NAND of the two inputs (low while both are low), and
`y`, which falls once one input has been low for longer than its own input-low delay (two
inverters a side, the second with a long, narrow pull-up, and a NOR of the two). The reset is
therefore released by one PMOS as soon as either input rises, and asserted once both inputs are
low and one of them has been low for the input-low delay. Each latch is the six-device
negative-edge latch of the reference with weak keepers. Its node `x` is precharged high during
reset, armed when the reset is released while its data input is high, and its output rises when
the data input falls. The keepers hold both outputs static if the reference stops.

## Reset timing
Two rules from the design review (DR5) hold at every corner:
- The reset is released at least 30 ps before the winning latch is set. The margin is taken at
  the latch's own node `x`, so the latch's arming delay is inside it.
- The reset is asserted at least 30 ps after the set delay, so no pulse is shorter than d*T.

The assertion delay follows the offset. Near a tie both inputs fall together, so the reset
waits for the input-low delay, which covers the set delay with the core's regeneration in it.
At large offsets the earlier input has been low long before the later one falls, so the reset
follows the later fall through `nrf`, `s` and `nr` alone, which covers the set delay of a clear
decision. From 2 ps upward the assertion margin is therefore least at offsets of 0.5 to 2 ns,
where the short path rules.

The short path also bounds the assertion from above. At 60 % duty with a 2 ns offset both
inputs are low for only 0.4T - 2 ns = 0.67 ns at 150 MHz, and the reset must still pull `nr` low
long enough to precharge both latches. A single delay chain from `nrf` could not meet both
bounds behind sharp tap edges (doc/failures/pd-reset-60-duty-sharp-taps.md). The bench prints
the shortest reset pulse it sees (`reset_low_min_ps`). In the same short gap the core's
precharge devices do not pull the last winner's node fully low (about 0.29 V at the next rise
at ss_hot, in a cut of the pd bench run outside the project). The next set therefore comes 40
to 42 ps sooner at ss_hot and ss_cold, and 1 to 15 ps sooner at the other corners, and the
release margin is least in these cycles at every corner (see "Results" below).

Near a tie the set delay grows by the core's regeneration time constant for every factor of e
in the offset, and without bound as the offset goes to zero. Below about 1 ps the assertion
margin therefore falls and can turn negative at the slow corners. The pulse is then shorter
than d*T by that amount, but exactly one output still fires and the reset still clears it
before the next cycle. The DR20 rows check exactly that, and the sub-picosecond assertion
margin is a stretch row.

## Testbench
`benches/pd.sp` drives the detector as it is placed in the loop. Each input comes from a
source with 1 ns edges behind 1 kOhm, through one delay stage (`dstage`, biased by `dlbias`),
so it has the line's own edge shape. `ref` is loaded like tap0 (the next stage, two `tload` and
12 fF of wire), and that next stage's output is loaded like tap1. `dly` is loaded like tap8 (the
dummy stage, two `tload` and 12 fF). The outputs drive 5 fF, the pump's inputs. `ibias` gives
the v_mid level in the deck's first operating point and is left out of every transient after
it, since nothing else is tied to its outputs. The detector has its own supply, from which its
power is read.

Before the sweep, the deck sets each rate's edges:
1. At 150 MHz the band is the one that the search would choose, the slowest band whose
   delay at v_mid is below T, by successive approximation over bands 0 to 3. The delay is
   eight times the rising delay of the stage after tap0. At 75 MHz the band is 7.
2. vctrl is found by a secant search so that the stage's rising delay is T/8 within 0.5 ps,
   kept inside 0.35 to 0.80 V. Where the band cannot reach T/8 inside that window, the deck
   runs at the window's end and prints the residual (`stage_err_150_ps`, `stage_err_75_ps`).
3. The skew between the two pins is measured in the second of two cycles with equal sources
   and subtracted from the `dly` source, so sub-picosecond offsets land at the pins.

The sweep then runs four transients.

| condition | rate | duty | offsets (ps, both orders) |
|---|---|---|---|
| 0 | 150 MHz | 50 % | 2 to 2000, then 1, 0.5, 0.2, 0.1 |
| 1 | 75 MHz | 50 % | 2 to 2000, then 1, 0.5, 0.2, 0.1 |
| 2 | 150 MHz | 40 % | 2 to 2000 |
| 3 | 150 MHz | 60 % | 2 to 2000 |

Every cycle carries one offset. The offset moves in small ratios from one cycle to the next,
with settling cycles after the large steps, because the driving stage remembers the previous
cycle. Every figure is judged against the offset measured at the pins (VDD/2 crossings), not
the nominal one, so a mismatched driver cannot turn a right decision into a wrong one.

A decision is read at the later pin's rise plus T/4. It is right when the output that the pin
order calls for is above VDD/2 and the other output has stayed below VDD/2 since the later
rise. A pulse on the other output, on both or on neither is a wrong decision. The margins and
the width are then measured on whichever output fired, so a mismatched detector is measured
like any other and never breaks the bench.

Below 2 ps the rules change in two ways. The set can come later than T/4 there, so the outputs
are watched until the later input falls. The sign is not judged either, because offsets this
small lie inside the detector's own decision offset, which has its own rows. A cycle below
2 ps must give exactly one pulse, on either output, and clear it before the next cycle.

Last, the offset at which the decision flips is found by bisection at 50, 40 and 60 % duty at
each rate, with that rate's edges. Every step runs two cycles from the operating point with one
constant source offset, and the decision is the pulse that the pump sees in the second cycle.
From the later pin's rise to the later pin's fall plus T/4, exactly one output must rise above
VDD/2, and both must be below VDD/2 again at the window's end, or the bench fails. A pulse on
both outputs, on neither, or one still on at the window's end therefore stops the bench, as a
wrong, lost or carried pulse does in the sweeps. The decision offset is still the pin offset at
which the output that pulses changes. The bench prints how late after the later rise the pulse
came in the slowest step (`bisect_pulse_late_ps`). Near a tie at ss_cold that is later than
T/4, although the pulse still comes well before the later fall (see "ss_cold on the drawn cell"
below). Two cycles are
needed because the first cycle's decision is set before its fall reaches the pins, so it cannot
depend on the duty. The second cycle sees the driving stages' memory of a fall at that duty and
the detector's reset after it.

At 50 % the bracket starts at +-0.5 ps of source offset, widens fourfold until it holds, and is
halved until it is narrower than 0.05 ps. At 40 and 60 % it starts at +-0.125 ps around the
50 % result and widens the same way, which saves two steps whenever the duty moves the offset by
less than 0.125 ps. Every search ends on a bracket of 0.031 ps, since every starting width is
a power of two in ps. The figure is the mean pin offset at the two ends. Since it is taken at the pins, the skew
correction sk (measured at 50 % duty) only sets where the bracket starts, and a skew that
differs at 40 or 60 % costs steps, not accuracy.

## Figures
| figure | meaning | row |
|---|---|---|
| wrong_decisions | offsets from 2 ps, all four conditions, with the pulse on the wrong output, on both or on neither | pd_sign (max 0) |
| width_min_pct, width_max_pct | shortest and longest pulse at the pump input over the 50 % sweeps, offsets from 2 ps, in % of T | pd_width_min (min 50), pd_width_max (max 100) |
| reset_release_margin_ps | least time from `x` armed to the set, offsets from 2 ps | dr5_reset_release (min 30) |
| reset_assert_margin_ps | least (assertion delay - set delay), offsets from 2 ps | dr5_reset_assert (min 30) |
| lost_resets | cycles from 2 ps whose latch was not armed before its set, or whose pulse was still on a period later | pd_reset_kept (max 0) |
| small_wrong_decisions | cycles from 0.1 to 1 ps with a pulse on both outputs | dr20_small_sign (max 0) |
| small_lost_pulses | cycles below 2 ps with no single output, or a latch not armed before its set | dr20_small_lost (max 0) |
| small_carried_pulses | cycles below 2 ps whose pulse was still on a period later, or with no reset in between | dr20_small_carried (max 0) |
| small_reset_release_margin_ps, small_reset_assert_margin_ps | the two margins below 2 ps | dr20_small_release (min 30), dr20_small_assert (min 30, stretch) |
| decision_offset_ps | pin offset at which the decision flips, printed six times (50, 40 and 60 % duty at 150 MHz, then at 75 MHz), each after a line naming its rate and duty, signed (positive: ref must lead by that much) | dr10_decision_offset_low, dr10_decision_offset_high (within 1 ps) |
| power_uw | mean power from the detector's own supply, 150 MHz, 50 % duty | pd_power (max 100) |
| reset_low_min_ps | shortest time `nr` stays low before a set | none |
| loser_peak_mv | highest the losing output got before the decision | none |
| offset_err_max_pct, small_offset_err_max_ps | largest gap between pin and nominal offset | none |
| bisect_pulse_late_ps | latest rise of the pulsing output after the later pin's rise over every bisection step (printed only where the bisection runs) | none |
| in_rise_ps, in_fall_ps, in_duty_pct, in_rise_75_ps, in_fall_75_ps | 10-90 % edges and duty at the ref pin | none |
| band_150, vctrl_150_v, vctrl_75_v, stage_err_150_ps, stage_err_75_ps | the edges' band and vctrl, and the residual of the T/8 search | none |

## Results
The figures below come from one `signoff run signoff/pd.toml` of commit 64c8455, whose detector
is that of commit fd6a313. The run simulates the pd bench on the extracted detector, delay
stage, stage bias and bias levels, at the five corners of the specification and at ss_cold.

| figure | tt | ss_hot | ff_cold | sf_hot | fs_hot | ss_cold |
|---|---|---|---|---|---|---|
| wrong decisions, 2-2000 ps | 0 | 0 | 0 | 0 | 0 | 0 |
| shortest pulse (% of T) | 52.52 | 53.17 | 51.98 | 52.45 | 53.09 | 52.73 |
| longest pulse (% of T) | 82.07 | 82.65 | 81.63 | 81.39 | 82.48 | 83.07 |
| release margin (ps) | 77.6 | 84.4 | 56.2 | 74.7 | 82.5 | 86.3 |
| assertion margin (ps) | 83.9 | 93.6 | 64.4 | 60.4 | 80.0 | 135.9 |
| lost resets | 0 | 0 | 0 | 0 | 0 | 0 |
| pulses on both outputs, lost or carried, 0.1-1 ps | 0 | 0 | 0 | 0 | 0 | 0 |
| release margin, 0.1-1 ps (ps) | 211.3 | 320.4 | 135.7 | 225.8 | 236.5 | 397.6 |
| assertion margin, 0.1-1 ps (ps) | 179.7 | 40.5 | 121.7 | 181.3 | 204.7 | -190.3 |
| decision offset, 6 values (ps) | 0.3385 to 0.35 | 0.4725 to 0.58 | 0.215 to 0.243 | 0.369 to 0.425 | 0.3835 to 0.44 | 0.43 to 0.4685 |
| shortest reset (ps) | 451 | 380 | 506 | 499 | 412 | 338 |
| power (uW) | 80.6 | 72.4 | 90.0 | 73.7 | 73.8 | 71.7 |
| latest pulse after the later rise, bisection (ps) | 1049 | 1491 | 681 | 1133 | 1119 | 1821 |
| band at 150 MHz | 1 | 0 | 2 | 0 | 1 | 0 |
| vctrl at 150 / 75 MHz (V) | 0.585 / 0.578 | 0.711 / 0.800 | 0.569 / 0.509 | 0.425 / 0.634 | 0.621 / 0.540 | 0.710 / 0.741 |
| ref rise / fall, 150 MHz (ps) | 128 / 122 | 159 / 167 | 105 / 103 | 139 / 164 | 154 / 142 | 136 / 136 |
| ref rise / fall, 75 MHz (ps) | 166 / 138 | 208 / 175 | 137 / 132 | 183 / 188 | 192 / 162 | 180 / 137 |

Every row of the configuration is met at all six corners, and the run ends SIGNOFF PASS. The run
of commit fd6a313 gave the same figures and failed only on the pending list, which still held
the row pd_drawn_reset_release. The tightest binding margins are the release margin at ff_cold
(56.2 ps) and the assertion margin at sf_hot (60.4 ps, 75 MHz), both at offsets of 0.5 to 2 ns,
where the short path rules. The shortest reset comes at 60 % duty after a 2 ns offset at every
corner, and it is shortest at ss_cold (338 ps). The sub-picosecond assertion margin (a stretch
row) is negative at ss_cold only. Against the former drawn detector (commit 1d5d51f, below) the
power is about 10 uW higher at each corner (69.2 uW at tt and 80.1 uW at ff_cold there), since
the input-low delays switch in every cycle and the wider cell's wires are longer.

The system configuration (signoff/megdel.toml) runs the same bench on the extracted detector
with the delay stage, its bias and the bias levels as schematics, and skips the bisection. One
`signoff sim signoff/megdel.toml pd` run a corner gave the figures below (commit fd6a313 at ss_hot
and fs_hot, commit 64c8455 at the other corners, which holds the same detector):

| figure | tt | ss_hot | ff_cold | sf_hot | fs_hot |
|---|---|---|---|---|---|
| wrong decisions, 2-2000 ps | 0 | 0 | 0 | 0 | 0 |
| shortest pulse (% of T) | 52.45 | 53.13 | 51.96 | 52.42 | 53.04 |
| longest pulse (% of T) | 81.92 | 82.64 | 81.58 | 81.33 | 82.67 |
| release margin (ps) | 78.1 | 85.2 | 56.3 | 75.4 | 81.9 |
| assertion margin (ps) | 81.1 | 93.8 | 63.5 | 59.8 | 79.7 |
| lost resets | 0 | 0 | 0 | 0 | 0 |
| pulses on both outputs, lost or carried, 0.1-1 ps | 0 | 0 | 0 | 0 | 0 |
| release margin, 0.1-1 ps (ps) | 209.7 | 320.7 | 137.8 | 225.4 | 238.0 |
| assertion margin, 0.1-1 ps (ps) | 177.6 | 34.0 | 112.3 | 176.2 | 200.6 |
| shortest reset (ps) | 458 | 381 | 508 | 503 | 401 |
| power (uW) | 80.6 | 72.4 | 90.0 | 73.7 | 73.8 |
| band at 150 MHz | 2 | 0 | 3 | 1 | 1 |
| vctrl at 150 / 75 MHz (V) | 0.624 / 0.548 | 0.434 / 0.727 | 0.619 / 0.491 | 0.491 / 0.592 | 0.438 / 0.495 |
| ref rise / fall, 150 MHz (ps) | 132 / 117 | 161 / 164 | 109 / 101 | 145 / 159 | 155 / 144 |

Every row of the system configuration on this bench is met at its five corners, row
pd_reset_kept among them.

### Decision offset
Each value is the mean pin offset at the ends of the final bracket, in ps, from the run of
signoff/pd.toml of commit 64c8455 above.

| corner | 150 MHz, 40 % | 150 MHz, 50 % | 150 MHz, 60 % | 75 MHz, 40 % | 75 MHz, 50 % | 75 MHz, 60 % |
|---|---|---|---|---|---|---|
| tt | 0.349 | 0.3385 | 0.348 | 0.35 | 0.34 | 0.35 |
| ss_hot | 0.478 | 0.492 | 0.4725 | 0.58 | 0.5 | 0.58 |
| ff_cold | 0.215 | 0.243 | 0.2165 | 0.235 | 0.23 | 0.235 |
| sf_hot | 0.3735 | 0.3895 | 0.369 | 0.425 | 0.375 | 0.41 |
| fs_hot | 0.3845 | 0.403 | 0.3835 | 0.395 | 0.42 | 0.44 |
| ss_cold | 0.448 | 0.4685 | 0.4475 | 0.445 | 0.435 | 0.43 |

Every value lies within 1 ps, and the largest is 0.58 ps (ss_hot, 75 MHz, 40 and 60 %). At each
corner the six values stay within 0.11 ps of each other. The drawn detector of commit 9278a7d
and its predecessors gave -0.36 to -0.11 ps at the same six corners (see "ss_cold on the drawn
cell" below), so the redrawn cell has moved the decision offset by about +0.4 to +0.9 ps. Its new devices sit as twins, but three of them (the series
devices of the two NOR gates) and the nets `y`, `yp` and `s` are not mirrored, and the cause of
the shift has not been traced.

The detector's planted fault is in its layout (`tests/faults/pd_layout_missing_gate_via.patch`,
caught by LVS in signoff/pd.toml). A fault in analog/pd.sp no longer changes what the benches
simulate, since they take the extracted netlist.

## Crossing corners
The pd bench of commit 47e55a1 ran once at each of the four crossings that the specification's
ranges allow, outside CI, with `signoff sim` on a configuration that is not kept in the project.
The crossings are ss_cold (ss, 1.14 V, -40 C, worst passives), ff_hot (ff, 1.14 V,
125 C, best passives), ss_bcs (ss, 1.14 V, 125 C, best passives) and ff_wcs (ff, 1.26 V, -40 C,
worst passives).

| figure | ss_cold | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|
| wrong decisions, 2-2000 ps | 0 | 0 | 0 | 0 |
| shortest pulse (% of T) | 49.0 | 51.5 | 52.2 | 51.0 |
| longest pulse (% of T) | 82.3 | 83.8 | 84.4 | 82.9 |
| release margin (ps) | 76.9 | 44.2 | 79.7 | 37.3 |
| assertion margin (ps) | -82.8 | 103 | 77.4 | 133 |
| lost resets | 0 | 0 | 0 | 0 |
| pulses on both outputs, 0.1-1 ps | 0 | 0 | 0 | 0 |
| lost pulses, 0.1-1 ps | 0 | 0 | 0 | 0 |
| carried pulses, 0.1-1 ps | 0 | 0 | 0 | 0 |
| release margin, 0.1-1 ps (ps) | 434 | 142 | 295 | 116 |
| assertion margin, 0.1-1 ps (ps) | -605 | 18.5 | -231 | 57.7 |
| decision offset, 150 / 75 MHz (ps) | -0.045 / -0.0145 | 0.028 / 0.0155 | -0.0925 / 0.009 | 0.009 / 0.0065 |
| shortest reset (ps) | 428 | 375 | 301 | 441 |
| power (uW) | 32.3 | 37.5 | 32.0 | 46.6 |
| band at 150 MHz | 0 | 2 | 1 | 2 |
| vctrl at 150 / 75 MHz (V) | 0.586 / 0.597 | 0.579 / 0.443 | 0.615 / 0.55 | 0.602 / 0.517 |
| ref rise / fall, 150 MHz (ps) | 1121 / 558 | 1197 / 783 | 1171 / 686 | 1176 / 741 |
| ref rise / fall, 75 MHz (ps) | 2166 / 1116 | 2224 / 1455 | 2193 / 1277 | 2196 / 1401 |

On that schematic the assertion margin at ss_cold is negative from 2 ps down (-47 ps at
150 MHz and -83 ps at 75 MHz), and the shortest pulse is 48.98 % of T. Cold, slow silicon at low
supply slows the core's regeneration while the assertion chain speeds up.

### ss_cold on the drawn cell
The detector's own configuration (signoff/pd.toml) runs the pd bench at ss_cold as a sixth
corner, with rows on the assertion and release margins and the shortest pulse beside its
decision offset rows. The figures below come from one `signoff run signoff/pd.toml` of commit
1d5d51f, whose detector is that of commit e8223ee (drawn cell, extracted, with the drawn delay
stage and bias cells as drive). The ss_cold column is read from the sweep's per-cycle lines,
because the bench printed no figure there (see below).

| figure | tt | ss_hot | ff_cold | sf_hot | fs_hot | ss_cold |
|---|---|---|---|---|---|---|
| wrong decisions, 2-2000 ps | 0 | 0 | 0 | 0 | 0 | 0 |
| shortest pulse (% of T) | 51.76 | 52.38 | 51.23 | 51.67 | 52.30 | 50.56 |
| longest pulse (% of T) | 84.22 | 84.37 | 83.53 | 83.43 | 84.87 | not printed |
| release margin (ps) | 58.3 | 83.4 | 40.3 | 59.0 | 66.7 | 84.0 |
| assertion margin, 150 MHz 50 % (ps) | 158.5 | 158.3 | 155.5 | 119.0 | 194.0 | 68.2 |
| assertion margin, 75 MHz 50 % (ps) | 181.1 | 123.3 | 186.9 | 54.6 | 221.2 | 34.8 |
| lost resets | 0 | 0 | 0 | 0 | 0 | 0 |
| pulses on both outputs, lost or carried, 0.1-1 ps | 0 | 0 | 0 | 0 | 0 | 0 |
| release margin, 0.1-1 ps (ps) | 196.6 | 304 | 126 | 212.3 | 222.3 | not printed |
| assertion margin, 0.1-1 ps (ps) | -13.8 | -21 | 66.2 | -71 | 66.6 | not printed |
| decision offset, 6 values (ps) | -0.2335 to -0.2 | -0.33 to -0.298 | -0.1655 to -0.11 | -0.275 to -0.223 | -0.255 to -0.215 | 3 of 6 searches stop |
| shortest reset (ps) | 320 | 254 | 391 | 368 | 267 | 300 |
| power (uW) | 69.2 | 61.3 | 80.1 | 63.7 | 64.0 | not printed |

Every row is met at the five standard corners. At ss_cold every sweep figure meets its row,
the assertion margin only by 4.8 ps (75 MHz, -1.9 ps), and the shortest pulse is 50.56 % of T.
The same sweep under the system configuration's drive (`signoff sim signoff/megdel.toml pd
--corner ss_hot --at temp=-40`, commit e8223ee) gives 44.2 ps, 54.6 ps at 150 MHz and 50.02 %
of T. The drawn cell meets these rows where the schematic did not, because its wire loads
slowed the chain more than the core, but the chain still speeds up at cold while the tie's set
slows down. A replica of the core's regeneration in place of the chain was drawn and dropped:
it delays the reset at every offset, so at ss_cold it carried a pulse at 60 % duty with a 2 ns
offset, and its devices and tracks loaded rb, db, da and nr enough to cut the sf_hot margin
(doc/failures/pd-ss-cold-assert.md).

In that run the three 150 MHz bisections stopped with no single decision at the later rise
plus T/4, so the bench printed no figure there. Within a few hundredths of a picosecond of the
flip the pulse comes after T/4, but once, on one output, and well before the later fall. The
bench now reads each step's decision as the pulse of the whole cycle (see "Testbench" above),
and with that read the pd bench at ss_cold prints every figure
(doc/failures/pd-ss-cold-tie-unresolved.md). The same bench gives identical figures at tt.

| figure at ss_cold, commit 9278a7d | drawn former stage (signoff/pd.toml) | redesigned stage, schematic |
|---|---|---|
| decision offset, 150 MHz, 50 / 40 / 60 % (ps) | -0.3575 / -0.3505 / -0.3575 | -0.355 / -0.34 / -0.3515 |
| decision offset, 75 MHz, 50 / 40 / 60 % (ps) | -0.31 / -0.29 / -0.25 | -0.3 / -0.295 / -0.3 |
| latest pulse after the later rise, bisection (ps) | 2041 (75 MHz), 1776 (150 MHz) | 1730 (150 MHz) |
| assertion margin, 150 MHz 50 % (ps) | 68.2 | 119.4 |
| assertion margin, 75 MHz 50 % (ps) | 34.8 | 130.0 |
| release margin (ps) | 84.0 | -13283 (60 % duty, 2 ns) |
| lost resets | 0 | 4 (60 % duty, 1 and 2 ns) |
| shortest pulse (% of T) | 50.56 | 51.19 |
| shortest reset (ps) | 300 | 104.6 |
| wrong decisions; pulses on both, lost or carried, 0.1-1 ps | 0; 0 | 0; 0 |
| assertion margin, 0.1-1 ps (ps) | -237.6 | -135.5 |

With the drawn stage of signoff/pd.toml every row of the configuration is met at ss_cold, the
assertion margin by 4.8 ps. One `signoff run signoff/pd.toml` of commit 9278a7d met every row
at all six corners, with the figures of commit 1d5d51f at the other five. Its LVS of `dlbias`
and `dstage` fails, since neither drawn cell follows its redesigned schematic yet, and both
stand on the pending list. That stage predates the redesigned one, and the redesigned stage
was run through a copy of the configuration, kept out of the project, that simulates its
schematic. Its sharp edges give the core more overdrive, so the set comes sooner and the
assertion margin grows, but at 60 % duty with 1 and 2 ns offsets the reset is no longer
asserted in the short gap while both inputs are low. The same happens at ss_hot under the
system configuration (row pd_reset_kept), and the two rules of DR5 then left no room for the
single chain (doc/failures/pd-reset-60-duty-sharp-taps.md). The reset enable of commit fd6a313
mends both, and its figures at ss_cold stand in "Results" above.

## Mismatch
The bench was run with the kit's mismatch models at tt, 16 samples, on commit 47e55a1 and the
same configuration (`signoff sim --samples`, seed 1 with 8 samples, seeds 2 and 3 with 4 each; the
sample numbers are signoff's). Every sample finished every measurement.

| sample | wrong decisions, 2-2000 ps (of 80) | decision offset, 150 MHz (ps) | decision offset, 75 MHz (ps) | pulses on both, 0.1-1 ps | lost / carried, 0.1-1 ps | shortest pulse (% of T) | release / assertion margin (ps) |
|---|---|---|---|---|---|---|---|
| 1 | 13 | -16.06 | -26.36 | 0 | 0 / 0 | 52.02 | 57.7 / 147.5 |
| 2 | 8 | 6.35 | 8.50 | 0 | 0 / 0 | 51.44 | 55.4 / 99.7 |
| 3 | 12 | -10.15 | -19.75 | 0 | 0 / 0 | 50.90 | 54.7 / 53.2 |
| 4 | 8 | -7.72 | -7.41 | 0 | 0 / 0 | 51.46 | 47.8 / 104.6 |
| 5 | 6 | 4.03 | 11.83 | 0 | 0 / 0 | 51.85 | 50.8 / 68.1 |
| 6 | 9 | 6.41 | 12.39 | 0 | 0 / 0 | 51.83 | 51.0 / 94.5 |
| 7 | 9 | 7.54 | 11.65 | 0 | 0 / 0 | 51.55 | 44.9 / 127.1 |
| 8 | 5 | 3.70 | 7.25 | 0 | 0 / 0 | 51.71 | 55.3 / 108.0 |
| 20001 | 5 | 4.36 | 6.16 | 0 | 0 / 0 | 51.32 | 52.7 / 22.9 |
| 20002 | 5 | 4.27 | 6.24 | 0 | 0 / 0 | 51.43 | 47.8 / 58.2 |
| 20003 | 9 | 8.03 | 12.84 | 0 | 0 / 0 | 51.84 | 51.7 / 109.6 |
| 20004 | 13 | 15.67 | 25.74 | 0 | 0 / 0 | 51.82 | 47.9 / 110.0 |
| 30001 | 1 | 1.67 | 4.56 | 0 | 0 / 0 | 50.03 | 53.3 / -27.8 |
| 30002 | 9 | 8.77 | 13.76 | 0 | 0 / 0 | 51.61 | 55.7 / 90.9 |
| 30003 | 8 | -6.77 | -8.85 | 0 | 0 / 0 | 51.51 | 53.9 / 124.6 |
| 30004 | 4 | -3.74 | -3.03 | 0 | 0 / 0 | 51.21 | 51.9 / 84.9 |

Over the 16 samples the decision offset has a standard deviation of 8.0 ps at 150 MHz and 13.0
ps at 75 MHz (population figures), and the worst samples reach 16.1 ps and 26.4 ps. Every sample
gives 1 to 13 wrong decisions among the specification's offsets, each at a pin offset between
zero and that sample's own decision offset. The design review (DR10) asks for the worst of 30
samples within 15 ps, so this is not met. The offsets grow with the edge's slowness, as an
input-referred threshold offset of about 7 mV (sigma) would, while the standard tap inputs
account for about 3 mV of it. The rest comes from the detector's internal stages and is not
mended yet. In two samples mismatch also takes the assertion margin below 30 ps (22.9 ps, and
-27.8 ps in sample 30001, whose shortest pulse is 50.03 % of T).

No row of the project carries the mismatched decision offset, since 16 samples cost about
126 CPU-minutes.

## Run time
One run of the bench costs 6.4 to 8.9 CPU-minutes a corner (ngspice, one thread, `signoff sim`
on commit 8227061, on a machine running three to five other simulations): tt 8.9, ss_hot 8.7,
ff_cold 7.5, sf_hot 6.4 and fs_hot 8.5, 40.0 in all. CPU time on this shared machine moves with
its load. The bench is above the 4 CPU-minutes a corner that CI budgets for it, and this stays
listed as pending.

The six bisections take 34 steps at tt, ff_cold and sf_hot and 38 at ss_hot and fs_hot. Their
cost at tt was measured with copies of the bench whose sweeps were left out, run outside the
project, against a copy that kept only the operating point, the band and vctrl searches and the
skew runs (41 CPU-seconds):

| bisections | steps | CPU-minutes at tt |
|---|---|---|
| two, 50 % duty, first cycle (commit 561fe22 and before) | 14 | 0.73 |
| six, first cycle, +-0.5 ps brackets | 42 | 1.97 |
| six, second cycle, +-0.5 ps brackets | 42 | 4.09 |
| six, second cycle, 40 and 60 % from +-0.125 ps (commit 8227061) | 34 | 2.75 |

The bisection at three duties therefore adds about 2 CPU-minutes a corner. It runs only in the
detector's own configuration (signoff/pd.toml): signoff/megdel.toml sets `pd_sweeps_only` in its
ngspice start-up lines, and the bench then skips the bisection, which took the tt run of the
system configuration to 6.4 minutes with five other simulations running (schematic view, the
commit that added the switch). Earlier runs of the bench cost
4.6 to 7.3 CPU-minutes a corner (commit c98b08a, with seven or eight other simulations
running), and the tt run of commit 4eef768, with `ibias` in every transient, took 8.4
CPU-minutes with about five others running.

Before the bisection at three duties the four sweeps took about 88 % of the time points, and
they now take about 60 % of the CPU time at tt. In the sweeps the step stays near 30 ps through
the whole cycle, because the five stages' slow edges and the detector's fast nodes leave no
quiet part, and it is set by the truncation error at reltol 1e-4 rather than by the step limit. About a
quarter of the time points are rejected, and the PSP evaluations take 92 % of the analysis
time. The bench therefore costs what its devices and its time points cost.

- `ibias` is left out of every transient after the first operating point. The transients then
  evaluate 203 MOS devices instead of 226, and every figure at tt is exactly that of commit
  4eef768.
- A step limit of T/80 in the sweeps (commit 5c3ba5c) saved about 5 % of the time points. At
  tt every figure moved by less than its row's margin, but at ss_hot the set delay of the 2 ps
  tie at 75 MHz moved by 14 ps, and the assertion margin with it. The sweeps therefore keep
  T/160. The comparison is in the table below.
- Looser truncation control saves more and moves the set more. In a 12-cycle cut of the
  150 MHz, 50 % sweep at tt, run outside the project, trtol 14 saved 24 % of the Newton
  iterations and moved the set by 5 ps, trtol 28 saved 41 % and moved it by 24 ps, and reltol
  1e-3 saved 57 % and moved it by 42 ps. The tightest binding margin is 1.2 ps above its limit
  (assertion, sf_hot).

| figure | row | tt, T/160 | tt, T/80 | ss_hot, T/160 | ss_hot, T/80 | ff_cold, T/160 | ff_cold, T/80 |
|---|---|---|---|---|---|---|---|
| wrong_decisions | pd_sign, max 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| width_min_pct | pd_width_min, min 50 | 51.49 | 51.51 | 51.9 | 51.9 | 51.01 | 51.03 |
| width_max_pct | pd_width_max, max 100 | 83.78 | 83.78 | 83.84 | 83.83 | 83.24 | 83.23 |
| reset_release_margin_ps | dr5_reset_release, min 30 | 55.6 | 55.36 | 75.8 | 76.8 | 38.6 | 38.52 |
| reset_assert_margin_ps | dr5_reset_assert, min 30 | 117.1 | 117.4 | 70.5 | 84.4 | 129.8 | 127.9 |
| lost_resets | pd_reset_kept, max 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| small_wrong_decisions | dr20_small_sign, max 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| small_lost_pulses | dr20_small_lost, max 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| small_carried_pulses | dr20_small_carried, max 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| small_reset_release_margin_ps | dr20_small_release, min 30 | 189.4 | 191 | 296.6 | 296.4 | 113.6 | 113.4 |
| small_reset_assert_margin_ps | dr20_small_assert, min 30 (stretch) | -5.7 | -3.5 | -379 | -295.6 | 57.9 | 57.7 |
| decision_offset_ps | dr10_decision_offset_low/high, within 1 | 0.0075 / -0.014 | 0.0075 / -0.014 | 0.2065 / 0.009 | 0.2065 / 0.009 | 0.0115 / -0.0145 | 0.0115 / -0.0145 |
| power_uw | pd_power, max 100 | 37.76 | 37.77 | 33.43 | 33.44 | 44.83 | 44.82 |
| offset_err_max_pct | none | 5 | 7.5 | 14 | 14.5 | 4.5 | 5.5 |

The T/160 columns come from commit c98b08a and the T/80 columns from commit 5c3ba5c, one
`signoff sim` run each.
