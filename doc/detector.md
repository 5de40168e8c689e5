# Phase detector

The detector (`analog/pd.sp`) compares tap0 (`ref`) with tap8 (`dly`) once per reference cycle
and tells the pump which way to move vctrl. It is the hybrid Hogge–Alexander detector of "The
Design of a Novel High-Resolution DLL Phase Detector" (Acta Electronica Sinica, 2009, sections 4
and 5): cross-coupled clocked-CMOS nodes in which the earlier rising edge blocks the later one,
an OR-gated reset and two negative-edge latches. The winner's output rises shortly after its
edge and falls when both inputs are low again, so every cycle gives one pulse on one output:

    W = d*T + |e| + (t_assert - t_set)

where d is the input duty, e = D - T the line's delay error, t_set the delay from the earlier
input to the latch's set and t_assert the delay from the later input's fall to the reset. `up`
means the line is too fast (tap8 rose first), `dn` that it is too slow.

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
inverter as `tload`, so tap0 and tap8 keep the load of every other tap. Its area keeps the
threshold mismatch to a few picoseconds of decision offset on the slowest tap edge. Two
sharpening inverters follow it, so the core sees edges of about 100 ps instead of the input
inverter's slow ramp.

The core has two nodes, `a` (ref side) and `b` (dly side). While both inputs are low, both
nodes are precharged low. When an input rises, its node is pulled high through a PMOS stack
that the other node gates, so the first node up turns the other side's pull-up off and its
pull-down on. With both inputs high the two nodes form a cross-coupled pair, and a near tie
regenerates to one winner. Three inverters buffer each node to the latch's data input (`da`,
`ddl`). The first has a high threshold, so the loser's small bump at a tie goes no further.

The latches' reset `nr` is a NAND3 of the two sharpened inputs (high while an input is low) and
`s`, which is the same NAND delayed by three long-channel inverters. The reset is therefore
released by one PMOS as soon as either input rises and asserted only after the chain once both
inputs are low. Each latch is the six-device negative-edge latch of the reference with weak
keepers. Its node `x` is precharged high during reset, armed when the reset is released while
its data input is high, and its output rises when the data input falls. The keepers hold both
outputs static if the reference stops.

## Reset timing
Two rules from the design review (DR5) hold at every corner:
- The reset is released at least 30 ps before the winning latch is set. The margin is taken at
  the latch's own node `x`, so the latch's arming delay is inside it.
- The reset is asserted at least 30 ps after the set delay, so no pulse is shorter than d*T.

The assertion delay also has an upper bound. At 60 % duty with a 2 ns offset both inputs are
low for only 0.4T - 2 ns = 0.67 ns at 150 MHz, and the reset must still pull `nr` low long
enough to precharge both latches. The chain's lengths (0.3, 0.45 and 0.3 um) sit between the
two. The bench prints the shortest reset pulse it sees (`reset_low_min_ps`).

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
the v_mid level and the detector has its own supply, from which its power is read.

Before the sweep, the deck sets each rate's edges:
1. At 150 MHz the band is the one that the search would choose, the slowest band whose
   delay at v_mid is below T, by successive approximation over bands 0 to 3. The delay is
   eight times the rising delay of the stage after tap0. At 75 MHz the band is 7.
2. vctrl is found by a secant search so that the stage's rising delay is T/8 within 0.5 ps,
   kept inside 0.35 to 0.80 V. Where the band cannot reach T/8 inside that window, the deck
   runs at the window's end and prints the residual (`stage_err_150_ps`, `stage_err_75_ps`).
3. The skew between the two pins with equal sources is measured in the same runs and
   subtracted from the `dly` source, so sub-picosecond offsets land at the pins.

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

Last, the offset at which the decision flips is found by bisection at 150 MHz and at 75 MHz,
50 % duty, each with its own edges. Every step is one cycle from the operating point with a
constant source offset. The bracket starts at +-0.5 ps, widens fourfold until it holds, and is
halved down to 0.05 ps. The figure is the mean pin offset at the two ends.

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
| decision_offset_ps | pin offset at which the decision flips, printed once at 150 MHz and once at 75 MHz, signed (positive: ref must lead by that much) | dr10_decision_offset_low, dr10_decision_offset_high (within 1 ps) |
| power_uw | mean power from the detector's own supply, 150 MHz, 50 % duty | pd_power (max 100) |
| reset_low_min_ps | shortest time `nr` stays low before a set | none |
| loser_peak_mv | highest the losing output got before the decision | none |
| offset_err_max_pct, small_offset_err_max_ps | largest gap between pin and nominal offset | none |
| in_rise_ps, in_fall_ps, in_duty_pct, in_rise_75_ps, in_fall_75_ps | 10-90 % edges and duty at the ref pin | none |
| band_150, vctrl_150_v, vctrl_75_v, stage_err_150_ps, stage_err_75_ps | the edges' band and vctrl, and the residual of the T/8 search | none |
