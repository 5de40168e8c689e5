# Phase detector layout

The detector (`analog/pd.sp`) is drawn in Magic by one Tcl script, `layout/pd.tcl`, which
writes `layout/pd.mag`. Every transistor is the kit's own `sg13_lv_nmos` or `sg13_lv_pmos`
generator cell at the schematic's size, placed and then flattened into the cell `pd`. The
wires are plain boxes and vias that the script draws from a column list and a track table.

![pd layout](plots/pd_layout.png)

## Floorplan
The cell is two rows of transistors with a routing channel between them. PMOS sit in the upper
row in one n-well, with their poly contacts below the diffusion. NMOS sit in the lower row, with
their poly contacts above. Every device has its own column, and a PMOS and an NMOS share a
column when they share a gate, so an inverter is one column whose gate and drain run straight
across the channel on metal2. Source and drain terminals on a supply are strapped on metal1 to
their rail. Series devices (the stack nodes pa1, na1, la1, la2, f1, r1, r3 and their twins)
are joined by metal1 bars in the row. Every other terminal jogs out to a metal2 stub at a fixed
offset in its column and meets its net's metal3 track in the channel.

The two halves are mirror images about the vertical axis x = 0. From the cell edge to the axis,
each half holds its output latch and output inverters, the standard tap input and the two
sharpening inverters, the three set delay buffers and the C2MOS core node. The ref side is on
the left and the dly side on the right. The shared reset sits across the axis: the NAND of rb
and db that starts the reset, the assertion chain and the NAND3 that drives nr. Its mirror
pairs (XMf1p/XMf2p, XMf1n/XMf3n, XMf2n/XMf4n, XMr1p/XMr2p, XMr1n/XMr3n, XMr2n/XMr4n) are
placed as twins. The middle chain inverter sits on the axis, and the first and the last
chain inverters are each other's mirror image.

XMr3p and XMr5n are each drawn as two equal devices in parallel, one either side of the axis,
so the NAND3 stays symmetric. LVS merges them back into the schematic's single devices.

Nets local to one half share a track with their twin on the other half. The nets that cross
the axis (rb, db, a, b and nr) each have a track of their own, one free track apart, in the
mirrored order rb, a, nr, b, db. A stub of one of these nets runs on to its twin's track too,
so both twins' stubs have the same length and pass the same tracks.

## Rails and ports
The supplies are metal1 rails along the top (vdd) and the bottom (vss) edges, 0.5 um wide,
which a metal2 strap at the level above can reach anywhere along the cell. The well tie runs
the whole length under the vdd rail and the substrate tie under the vss rail.

| port | layer | place |
|---|---|---|
| ref | metal3 | left edge, 4.96 um above the bottom edge |
| dn | metal3 | left edge, 3.70 um |
| dly | metal3 | right edge, 4.96 um |
| up | metal3 | right edge, 3.70 um |
| vdd | metal1 | top rail, 14.36 to 14.86 um |
| vss | metal1 | bottom rail, 0 to 0.5 um |

Each input enters and each output leaves on its own side's track, so ref and dly (and dn and
up) are at mirrored places on the same metal. The cell's origin is on the axis at its bottom
edge, and it spans x from -36.23 to 36.23 um.

## Size and checks
The cell is 72.46 um wide and 15.16 um high (the n-well reaches 0.3 um above the vdd rail),
which is signoff's figure pd.area_um2 of 1098.5 um2. The rows grew by 1 um with the resized
reset and set paths, because the 2 um cross-coupled NMOS is now the tallest NMOS. The metal3
tracks are 0.42 um apart.
`signoff run signoff/pd.toml --only drc,lvs,pex` on commit de43125 found no
violation in the kit's KLayout deck and matched 80 devices and 6 ports, in the port order of
the schematic. The planted fault `tests/faults/pd_layout_missing_gate_via.patch` leaves out
the gate via of XMlb2, and `signoff run signoff/pd.toml --only faults` on commit de43125
reported it caught by lvs: the layout has 45 nets against the schematic's 44.

## Extracted capacitance
`signoff extract signoff/pd.toml pd` writes the flat netlist with Magic's capacitances. The
table gives, for each core net, the sum of every capacitor on it in that netlist (to the
supplies and to other nets) and the part to the supplies. The estimate is the wire load that
the schematic carried before layout. The figures are from commit 3b0ed04.

| ref side | total (fF) | to supplies (fF) | dly side | total (fF) | to supplies (fF) | estimate (fF) |
|---|---|---|---|---|---|---|
| ref | 4.50 | 1.19 | dly | 4.50 | 1.19 | none |
| rb0 | 3.73 | 1.09 | db0 | 3.73 | 1.09 | 1.4 |
| rb1 | 3.99 | 0.87 | db1 | 3.99 | 0.87 | 1.4 |
| rb | 15.37 | 3.19 | db | 15.21 | 3.73 | 5 |
| a | 12.18 | 1.95 | b | 12.16 | 1.95 | 2 |
| a1 | 3.91 | 1.06 | b1 | 3.89 | 1.07 | none |
| a2 | 4.04 | 1.17 | b2 | 4.03 | 1.17 | none |
| da | 7.23 | 1.45 | ddl | 7.22 | 1.45 | 2 |
| xa | 5.19 | 1.06 | xb | 5.19 | 1.06 | 1 |
| qa | 9.83 | 1.28 | qb | 9.83 | 1.28 | 1.4 |
| qab | 6.52 | 1.69 | qbb | 6.52 | 1.69 | none |
| dn | 2.74 | 0.83 | up | 2.74 | 0.83 | 2 |

The shared nets carry nr 17.14 fF (estimate 3.4), nrf 9.30 fF, s1 6.83 fF, s2 6.99 fF and s
7.92 fF (estimate 1.4). Every twin pair is within 0.5 % of each other, except rb and db, which
differ by 1.0 %. The drawn loads are three to six times the estimates. Most of it is coupling
between the long metal2 stubs of neighbouring columns, which run across the whole channel, and
between the stubs and the tracks they cross. With the crossing nets' tracks moved to metal4,
nr still carried 17.2 fF, so that change was not kept. The capacitances do not follow the
process corner: the netlist that signoff simulates at ss_hot carries the same values as at tt.

## Bench on the extracted cell
The pd bench was run on the extracted cell with `signoff sim signoff/pd.toml pd`, one run a
corner. The table gives the runs of commit 6ea1dd4, whose bench bisects the decision offset at
50, 40 and 60 % duty (150 MHz first, then 75 MHz). At ss_hot that run printed no figure, because
three steps of the 150 MHz bisection found no decision (see the failure note "The drawn
detector leaves a near tie undecided at ss_hot"). The ss_hot column is therefore the run of
commit 3b0ed04, with the same detector and the earlier bench, which bisected at 50 % duty only.

| figure | row | tt | ff_cold | sf_hot | fs_hot | ss_hot (3b0ed04) |
|---|---|---|---|---|---|---|
| wrong_decisions | pd_extracted_sign, pd_sign (max 0) | 0 | 0 | 0 | 0 | 0 |
| width_min_pct | pd_width_min (min 50) | 51.25 | 50.86 | 51.05 | 51.63 | 50.18 |
| width_max_pct | pd_width_max (max 100) | 83.55 | 83.11 | 82.59 | 83.92 | 83.40 |
| reset_release_margin_ps | dr5_reset_release (min 30) | 69.9 | 50.9 | 70.6 | 83.5 | 108.8 |
| reset_assert_margin_ps | dr5_reset_assert (min 30) | 108.8 | 126.3 | -21.7 | 131.0 | 18.45 |
| lost_resets | pd_reset_kept (max 0) | 0 | 0 | 0 | 0 | 2 |
| small_wrong_decisions | dr20_small_sign (max 0) | 0 | 0 | 0 | 0 | 0 |
| small_lost_pulses | dr20_small_lost (max 0) | 0 | 0 | 0 | 0 | 0 |
| small_carried_pulses | dr20_small_carried (max 0) | 0 | 0 | 0 | 0 | 0 |
| small_reset_release_margin_ps | dr20_small_release (min 30) | 233.5 | 148.6 | 247.1 | 262.2 | 340.2 |
| small_reset_assert_margin_ps | dr20_small_assert (min 30, stretch) | -67.9 | 55.1 | -143.6 | 4.8 | -68.5 |
| decision_offset_ps, 150 MHz, 50 / 40 / 60 % | dr10 rows (within 1 ps) | 0.538 / 0.514 / 0.499 | 0.352 / 0.364 / 0.378 | 0.633 / 0.634 / 0.608 | 0.570 / 0.570 / 0.558 | 1.219 (50 %) |
| decision_offset_ps, 75 MHz, 50 / 40 / 60 % | dr10 rows (within 1 ps) | 0.475 / 0.555 / 0.545 | 0.350 / 0.360 / 0.340 | 0.580 / 0.600 / 0.615 | 0.585 / 0.595 / 0.590 | 0.741 (50 %) |
| power_uw | pd_power (max 100) | 83.3 | 95.4 | 76.3 | 76.7 | 74.0 |
| reset_low_min_ps | none | 322.6 | 396.7 | 384.6 | 272.2 | 242.7 |

At tt, ff_cold and fs_hot every row is met. At sf_hot the assertion margin falls short near a
tie. At ss_hot the assertion margin is 18.45 ps at a 1.87 ps offset (60 % duty), two pulses are
carried at 60 % duty with 2 ns offsets, and the decision offset at 150 MHz is 1.219 ps (see
the failure note "The drawn detector's reset comes too late at 150 MHz"). The detector's
figures at tt and ff_cold are the same in both commits, apart from the added bisections.

A run costs 9.3 CPU-minutes at tt, 10.7 at ff_cold, 9.0 at sf_hot and 9.4 at fs_hot on commit
6ea1dd4 (8.5 at ss_hot, where no figure was printed), against 6.7, 7.2 and 6.0 at tt, ff_cold and ss_hot
for the bench of commit 3b0ed04. The six bisections take most of the difference.

## Rebuilding
`make pd-layout` runs the script in Magic in batch and rewrites `layout/pd.mag`. It needs
PDK_ROOT. The script stops with a message if PDK_ROOT is unset, if the track table lets two
nets overlap on one track, or if two stubs of different nets would meet. It prints the cell's
size and the count of Magic's own DRC errors. Then `signoff extract signoff/pd.toml pd` writes
`build/extracted/pd.gds` and the extracted netlist, and `$PYTHON_EXE scripts/plot_layout.py`
redraws `doc/plots/pd_layout.png` from that GDS.
