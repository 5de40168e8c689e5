# Charge pump, bias and loop capacitor

The pump (`cp`) turns each detector pulse into a packet of charge on the loop capacitor (`lf`),
and so sets vctrl, which the line's bias stage turns into delay. A higher vctrl is a faster line.
`up` sinks current from vctrl (more delay) and `dn` sources current into it. The bias cell
(`ibias`) supplies the 5 uA unit current that every mirror in the pump copies, and the three
levels v_slow, v_mid and v_fast that bound vctrl and that the preset drives it to.

## Ports
| cell | port | meaning |
|---|---|---|
| cp | up, dn | detector pulses, never both high |
| cp | gear0, gear1 | current gear (table below) |
| cp | icp0, icp1 | tracking current scale, 00 x1/2, 01 x1 (default), 10 x2, 11 x4 |
| cp | b0, b1, b2 | band, which sets the tracking current |
| cp | preset0, preset1 | 00 the pump runs, 01 and 11 vctrl to v_fast, 10 vctrl to v_mid |
| cp | ibias | gate-drain node of ibias's unit diode (sg13_lv_nmos w=2u l=2u) |
| cp | v_fast, v_mid, v_slow | levels from ibias |
| cp | vctrl | the control voltage, with lf on it |
| ibias | ibias, v_fast, v_mid, v_slow | unit current node and the three levels |
| lf | vctrl, vss | 20 pF of cap_cmim |

## Gears
The sequencer's gear ladder uses three fixed acquisition currents and a tracking current that
follows the band. Two slices carry them. Slice H (2.5 to 10 uA) serves gears 32 and 8, and slice
L (0.08 to 2.2 uA at tt) serves gear 2 and tracking. Each slice takes its set current as a sink on a
PMOS diode, and high-swing cascode mirrors give the dn source and, through an NMOS diode, the up
sink. Every bottom device runs at the same Vds, so up and dn match over the whole vctrl window.

| gear[1:0] | gear | current |
|---|---|---|
| 11 | 32 | 10 uA (slice H, 2.5 + 7.5 uA) |
| 10 | 8 | 2.5 uA (slice H) |
| 01 | 2 | 0.625 uA (slice L) |
| 00 | tracking | I_track(band) x icp (slice L) |

Slice L's outputs sit on the common steering nodes `sn` (sink) and `sp` (source). Slice H joins
them through two static switches in gears 32 and 8. In the other gears its outputs are held at
`dump`, where it keeps its 2.5 uA flowing, so it is ready when the ladder comes to it and its
off switches have no voltage across them. Slice L's set current is cut in gears 32 and 8.

## Tracking DAC
The tracking current is I_track(b) = I0 s^-b 2^(icp-1) with s = 1.217, which approximates
I_track(b) proportional to D_mid(b)^-1.5. It comes from three cascaded mirrors, M0, X and Y, in
which each bit switches one part of a diode or an output, so no decoding is needed.

| mirror | part switched | bit | factor |
|---|---|---|---|
| M0 (NMOS from ibias) | output | b2 | 1 or s^-4 |
| X (PMOS) | diode | icp0 | 1/2 or 1 |
| X | output | b1 | 1 or s^-2 |
| Y (NMOS, cascoded) | diode | b0 | 1 or s^-1 |
| Y | output | icp1 | 1 or 4 |

I0 is 1.69 times the plan's value (I_track(0) 0.66 uA, I_track(7) 0.16 uA at tt), set by Y's
output devices (w=0.86u against 0.5u on the diode side). The plan sized the tracking step for a
jitter at the detector of 1.5 ps. The model bench measured up to 2.7 ps on the earlier delay
stage, where the plan's current left the loop bandwidth at 1.49 % of the reference
(doc/failures/cp-track-step-jitter.md), so the current was first raised 1.3 times. On the
sharpened stage the model's jitter estimate is 5.04 ps at 75 MHz and sf_hot, where that current
left 1.44 % (doc/failures/model-bandwidth-new-stage.md), so it was raised 1.3 times again.
At tt the bands' currents rose by 1.30 (band 7) to 1.32 (band 0) and icp 11 by 1.28 (cp bench,
commits 0b9e382 and 61ba01c), so the ratio of band 0 to band 7 moved from 4.01 to 4.06. Note that icp 11 does not reach 4 times
in band 0, where the output carries the most current. A scratch copy of the cp bench that reads
band 0 at icp 11 gave 2.20 uA at tt and 1.92 uA at ss_hot, 3.36 and 3.09 times icp 01, against
3.67 and 3.56 times before the change (commits 61ba01c and 0b9e382). Which device runs out of
headroom was not traced. The row cp_icp_x4 reads band 3 only, where icp 11 gives 3.89 times at tt.

Y's output sinks from slice L's diode in the tracking gear only. Two details matter when hot.
Y's bottoms are w=0.5u l=8u, so that their Vgs stays above 4 kT/q at 125 C in band 7, and every
NMOS switch that is off in the tracking gear is of minimum length, because a long lv NMOS leaks
several nanoamperes at 125 C. Note that a long device in place of N unit devices in series
carries more than they do (1.26x for N = 2 and 1.6x for N = 8), so those devices are narrowed.

## Steering
One pair of transmission gates on each side steers `sn` and `sp` to vctrl during a pulse and to
`dump` otherwise. A unity-gain follower holds `dump` at vctrl, so the current sources' drains
barely move when a pulse starts or ends. The follower's devices are 3 um long, which keeps its
offset near 5 mV at v_mid, and its 10 uA tail can take the whole gear-32 current when one side
of the pump is steered to vctrl. The gates have equal NMOS and PMOS widths, and their PMOS gate
signal passes through an always-on transmission gate that matches the inverter delay of the
NMOS gate signal, so the two feedthroughs cancel at each edge.

## Clamps
Two comparators stop the pump at the ends of the benched window: `up` stops at v_slow and `dn`
at v_fast. The low comparator is an NMOS pair in weak inversion, which works at 0.30 to 0.35 V.
The high comparator is an NMOS pair followed by a PMOS stage. Both output stages are supplied
from the preset decode, so while a preset is active both clamps read "stop" and the pump is
idle.

## Preset
A single-stage follower with a tail of about 0.25 mA drives vctrl to v_fast (preset 01 or 11) or
to v_mid (preset 10). It reaches vctrl through a PMOS series switch. When off, its output and its
tail node are held at `dump`, so the switch has no voltage across it, the tail draws nothing and
no node of the follower drifts against vctrl after a release. Its input pair has few fingers, so
it draws little channel charge from the level string at turn on. The follower settles up to 9 mV
from its level (see "Open items").

The tail takes its bias from `ibias` through its own mirror (Xqr, Xqp, Xqb1), which a PMOS
switch turns on only while a preset is asserted. It does not use vcp, the pump's cascode bias,
because vcp sits on about 1 pF of cascode gates fed by about 1 uA and comes up some 200 ns after
`ibias` does. At power-up the logic holds preset 01 while the supply ramps, so the follower
starts to drive vctrl as soon as the threshold core of `ibias` runs, before the PTAT core and
the levels have settled. vctrl then follows v_fast as the level settles
(doc/failures/startup-preset-stall.md).

## Bias reference and levels
The unit diode (sg13_lv_nmos w=2u l=2u, node `ibias`) takes the sum of two currents, about 65 %
and 35 % of the total. A threshold-referenced core holds a PMOS Vsg across an rppd resistor
(Vsg/Rr). A PTAT core, a 1:8 PMOS pair in weak inversion, gives I_P = n (kT/q) ln 8 / Rp, about
0.8 uA, and 2 I_P goes to the unit diode. The threshold core alone moves -18 to +16 % over the
corners, because Vsg does not follow the rppd corner. The mix spans 5.43 uA (ss_hot) to
6.52 uA (ff_cold). Each core has its own start-up
circuit, which is off in operation.

The PTAT core starts through a PMOS (Xmpst, l=1u) that feeds its NMOS diode while the sense
node `px` is low. `px` is pulled up by a copy of the PTAT current (Xmpsd, 2 I_P) and held down by
a fixed weak NMOS (w=0.15u l=40u) and 150 fF of cap_cmim. The capacitor matters at power-up,
because the drain junction of Xmpsd in its n-well couples `px` up with the supply ramp. The PTAT
gate node `pg` carries about 3.5 pF of PMOS gates and settles with a time constant of about
100 ns, so the kick trades speed against overshoot. In a deck of the pump, bias, loop capacitor
and dlbias on a 100 ns ramp, with l=1u, v_fast peaked at 1.01 V (tt), 0.89 V (ss_hot) and
1.13 V (ff_cold), was about 0.85 V at all three 210 ns after the ramp, and was within 3.5 % of
its level 300 ns after it. With l=2u the peaks were about 0.1 V lower, but vctrl came within
50 mV of v_fast only 140 ns after the ramp at ss_hot. The cp bench prints v_fast 300 ns after
the ramp at every corner (preset_cold_v_fast_v).

The levels come from an rppd string from vdd with 4 I_P injected at its top node through Rt:

    v_k = R_k / R_tot x (vdd + I_P Rt)

I_P Rt is a PTAT voltage of about 0.18 V at 27 C. The supply is 5 % low at the hot corners,
where this term rises, and 5 % high at ff_cold, where it falls, so the levels hold
within about 2 %. The string carries about 9 uA, so that a tap's source resistance (about
32 kOhm at v_fast) lets the preset follower's input charge settle in a few nanoseconds.

To move v_mid, move length between Rfm and Rms and keep their sum of effective lengths at
82.93 um, where leff = (b + 1) l + 0.727 um b. Each micrometre moved is about 6 mV.

## Loop capacitor
`lf` is four square cap_cmim plates of 57.74 um (5.0 pF each). A square plate has the least edge
for its area, and four of them tile the 0.014 mm2 budget as a square. cap_cmim moves +-10 % at
the passive corners, which the cp bench reports as c_lf_pf.

## Charge per tracking cycle
Every tracking pulse adds a little charge of its own besides I W0: switching charge, leakage and
the mismatch of up and dn. The cp bench measures it at band 7 and 150 MHz, with pulses of
W0 = T/2 = 3.333 ns, in three trains of 20 cycles: alternating up and dn, up only and dn only.
Signs are taken so that a positive charge raises vctrl.

| figure | meaning |
|---|---|
| q_relay_fc | the relay charge I_track(7) W0, I_track from the DC up current at v_mid |
| q_up_fc, q_dn_fc | the charge on vctrl per cycle of the up-only and dn-only trains |
| qcyc_up_fc, qcyc_dn_fc | what each train adds beyond the relay charge: q_up_fc + q_relay_fc and q_dn_fc - q_relay_fc |
| qcyc_ac, qcyc_pct | the net charge per cycle of the alternating train, and its size in % of q_relay_fc |

A loop model can take a tracking step as v[n+1] = v[n] - (q_relay - qcyc_up)/C after an up
decision and v[n] + (q_relay + qcyc_dn)/C after a dn decision. Both added charges are
positive at every corner, so they come from switching rather than from mismatch.

## Figures
The figures below come from the cp bench at commit 61ba01c, one run at each corner
(`signoff sim signoff/megdel.toml cp --corner C`). Currents are taken at v_mid, tracking
currents with icp 01 unless the name says otherwise, and the balance over vctrl from 20 mV below
v_slow to 20 mV above v_fast. One run takes about 2 CPU-minutes at each corner.

| figure | tt | ss_hot | ff_cold | sf_hot | fs_hot |
|---|---|---|---|---|---|
| ibias_ua | 5.97 | 5.43 | 6.52 | 5.97 | 6.09 |
| v_slow_v | 0.349 | 0.347 | 0.357 | 0.349 | 0.348 |
| v_mid_v | 0.63 | 0.626 | 0.643 | 0.628 | 0.628 |
| v_fast_v | 0.8 | 0.795 | 0.817 | 0.798 | 0.798 |
| c_lf_pf | 20.3 | 22.3 | 18.3 | 20.3 | 20.2 |
| i_up_g11_ua | 10.8 | 9.83 | 11.8 | 10.9 | 11 |
| i_up_g10_ua | 2.54 | 2.36 | 2.75 | 2.62 | 2.65 |
| i_up_g01_ua | 0.604 | 0.556 | 0.644 | 0.594 | 0.573 |
| i_track_b0_na | 656.0 | 621.8 | 674.8 | 674.2 | 634.6 |
| i_track_b7_na | 161.4 | 159.1 | 156.0 | 171.1 | 160.7 |
| i_track_b3_icp11_na | 1394.9 | 1306.8 | 1436.6 | 1421.3 | 1332.3 |
| balance_max_pct | 6.31 | 6.09 | 7.17 | 6.49 | 8.03 |
| leak_na | 0.0151 | 2.4 | 0.0305 | 2.73 | 2.5 |
| clamp_low_over_mv | -10.9 | -8.54 | -12.8 | -10.4 | -8.98 |
| clamp_high_over_mv | 11.2 | 12.5 | 11.5 | 13.4 | 15.5 |
| power_uw | 70.6 | 60.9 | 82.1 | 69 | 68.1 |
| power_g11_uw | 99 | 85.5 | 114.7 | 96 | 95.2 |
| preset_fast_err_mv | -4.08 | -11 | -1.85 | -5.11 | -6.84 |
| preset_mid_err_mv | 6.09 | 5.93 | 7.32 | 7.17 | 6.36 |
| preset_settle_ns | 99 | 98.9 | 98.9 | 99 | 99 |
| preset_from0_ns | 298.9 | 298.9 | 45 | 298.9 | 298.9 |
| q_relay_fc | 0.538 | 0.53 | 0.52 | 0.57 | 0.536 |
| q_up_fc | -0.479 | -0.471 | -0.44 | -0.481 | -0.464 |
| q_dn_fc | 0.579 | 0.561 | 0.591 | 0.644 | 0.58 |
| qcyc_up_fc | 0.0593 | 0.0598 | 0.0795 | 0.0891 | 0.0721 |
| qcyc_dn_fc | 0.0406 | 0.0308 | 0.0714 | 0.0739 | 0.0446 |
| qcyc_pct | 8.91 | 9.23 | 15.3 | 14.8 | 11.2 |

The rows of the pump sit in signoff/megdel.toml. Every row is met at every corner except the
preset rows (see "Open items"), and power_g11_uw, whose row applies at tt only. Note that
i_track_b7_na keeps only 2.6 % from its lower bound at ff_cold and i_track_b0_na 4.9 % at
ss_hot, because the ibias unit current alone spans 5.43 to 6.52 uA over the corners.

## Crossings
The cp bench was also run once at four crossings of the specification's ranges, outside CI, in
a scratch configuration with the same rows: ss_cold (ss, 1.14 V, -40 C, wcs passives), ff_hot
(ff, 1.14 V, 125 C, bcs), ss_bcs (ss, 1.14 V, 125 C, bcs) and ff_wcs (ff, 1.26 V, -40 C, wcs).
The pump itself kept working at all four. Its balance stayed within 7.5 %, the clamps within
15 mV of their levels and the idle leakage below 3 nA. Apart from the preset rows, which miss at
every corner, what missed comes from the bias cell.

- The levels are 5 to 8 % low at ss_cold (v_slow 0.323 V, v_fast 0.740 V). The string's
  compensation pairs a low supply with a hot junction, and ss_cold has a low supply when cold.
- The unit current spans 4.85 uA (ss_cold) to 6.75 uA (ff_hot), so every current row that is
  held to 10 % misses at one end: I_track of bands 0 and 7, gears 8 and 2, and icp x4.
- The charge per cycle reaches 28.2 % of the relay charge at ff_wcs, where the relay charge is
  small.

A reference whose levels do not depend on the supply, and whose current holds within about 5 %,
would mend all three. These cases are listed as open rather than kept as rows.

| figure | ss_cold | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|
| ibias_ua | 4.85 | 6.75 | 6.49 | 5.3 |
| v_slow_v | 0.323 | 0.35 | 0.347 | 0.357 |
| v_mid_v | 0.582 | 0.631 | 0.626 | 0.643 |
| v_fast_v | 0.74 | 0.802 | 0.795 | 0.817 |
| c_lf_pf | 22.4 | 18.3 | 18.3 | 22.1 |
| i_up_g11_ua | 9.04 | 12.3 | 11.6 | 9.67 |
| i_up_g10_ua | 2.14 | 3 | 2.8 | 2.25 |
| i_up_g01_ua | 0.571 | 0.621 | 0.652 | 0.534 |
| i_track_b0_na | 315.9 | 444.2 | 419.4 | 349.8 |
| i_track_b7_na | 81.9 | 127.2 | 108.3 | 88.2 |
| i_track_b3_icp11_na | 696.1 | 986.7 | 928.2 | 796.7 |
| balance_max_pct | 5.64 | 7.24 | 7.53 | 7.43 |
| leak_na | 0.00887 | 2.91 | 2.4 | 0.0319 |
| clamp_low_over_mv | -14.6 | -11.2 | -9.69 | -11.5 |
| clamp_high_over_mv | 8.82 | 15.1 | 14.5 | 12.4 |
| power_uw | 52.1 | 77.8 | 72.2 | 66.1 |
| power_g11_uw | 75.4 | 108.2 | 102.0 | 93.1 |
| preset_fast_err_mv | -7.01 | -1.41 | -8.76 | 0.802 |
| preset_mid_err_mv | 0.368 | 10.3 | 3.34 | 9.2 |
| preset_settle_ns | 99.0 | 98.9 | 99.0 | 99.0 |
| preset_from0_ns | 298.8 | 82.0 | 298.8 | 97.5 |
| startup_ibias_ua | 4.85 | 6.75 | 6.49 | 5.3 |
| q_relay_fc | 0.273 | 0.424 | 0.361 | 0.294 |
| q_up_fc | -0.271 | -0.322 | -0.314 | -0.212 |
| q_dn_fc | 0.292 | 0.509 | 0.397 | 0.368 |
| qcyc_up_fc | 0.0014 | 0.102 | 0.0473 | 0.0823 |
| qcyc_dn_fc | 0.0189 | 0.0849 | 0.0361 | 0.074 |
| qcyc_pct | 2.2 | 22.5 | 12.3 | 28.2 |

These figures come from the cp bench at commit 46f6d0f, one run at each crossing, before the
tracking current was raised 1.69 times. They were not run again since, and the tracking rows now
sit 1.69 times higher, so these tracking currents cannot be read against them.

## Open items
The preset follower settles up to 11.0 mV below v_fast (ss_hot) and up to 7.3 mV above v_mid
(ff_cold) against +-3 mV (cp bench, commit 6b277dd), so vctrl never comes within 3 mV
inside the bench's windows and the settling rows read the whole window (99 ns, and 299 ns from
0 V). The error is the single stage's systematic offset, negative at v_fast and positive at
v_mid at every corner. Longer pair and load devices, a different tail current and a
cross-coupled load were tried (doc/failures/cp-preset-follower-gain.md), and then a two-stage
follower with a Miller capacitor (doc/failures/cp-preset-two-stage.md). None met the rows. The
two-stage follower overshot and kicked v_fast through the pair's common source, and the single
stage itself needs about 44 ns to come within 10 mV of v_fast after the 0.45 V step at tt, so
preset_settle is out of its reach even without the offset. The next step is a level that the
follower's input cannot kick (a buffered level or a first stage whose common source stays
still), or a trim loop that leaves the fast path alone.

The charge per tracking cycle meets its row at every corner, at most 15.3 % at ff_cold (cp
bench, commit 61ba01c). It had reached 24.7 % at sf_hot before the tracking current was raised,
because what it holds comes from the steering gates' own charge and from the dump follower's
offset of about 5 mV at v_mid (doc/failures/cp-switching-charge.md), not from the relay charge
it is compared with.

## Simulation cost
The pump flattens to 115 sg13_lv instances, control gates included. A leg of N parallel units is
one instance with m=N, which costs the same as one unit. Widths above 10 um are made of 10 um
fingers, because the kit's lv models lose their fit above about 15 um a finger.
