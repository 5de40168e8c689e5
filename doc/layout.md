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
| ref | metal3 | left edge, 3.96 um above the bottom edge |
| dn | metal3 | left edge, 2.70 um |
| dly | metal3 | right edge, 3.96 um |
| up | metal3 | right edge, 2.70 um |
| vdd | metal1 | top rail, 13.36 to 13.86 um |
| vss | metal1 | bottom rail, 0 to 0.5 um |

Each input enters and each output leaves on its own side's track, so ref and dly (and dn and
up) are at mirrored places on the same metal. The cell's origin is on the axis at its bottom
edge, and it spans x from -36.23 to 36.23 um.

## Size and checks
The cell is 72.46 um wide and 14.16 um high (the n-well reaches 0.3 um above the vdd rail),
which is signoff's figure pd.area_um2 of 1026 um2. The metal3 tracks are 0.42 um apart.
`signoff run signoff/pd.toml --only drc,lvs,pex` on commit ce1aa05 found no
violation in the kit's KLayout deck and matched 80 devices and 6 ports, in the port order of
the schematic. The planted fault `tests/faults/pd_layout_missing_gate_via.patch` leaves out
the gate via of XMlb2, and `signoff run signoff/pd.toml --only faults` on commit 6e56c2e
reported it caught by lvs: the layout has one net more than the schematic.

## Extracted capacitance
`signoff extract signoff/pd.toml pd` writes the flat netlist with Magic's capacitances. The
table gives, for each core net, the sum of every capacitor on it in that netlist (to the
supplies and to other nets) and the part to the supplies. The estimate is the wire load that
the schematic carried before layout. The figures are from commit ce1aa05.

| ref side | total (fF) | to supplies (fF) | dly side | total (fF) | to supplies (fF) | estimate (fF) |
|---|---|---|---|---|---|---|
| ref | 4.51 | 1.21 | dly | 4.51 | 1.21 | none |
| rb0 | 3.73 | 1.10 | db0 | 3.73 | 1.10 | 1.4 |
| rb1 | 4.00 | 0.88 | db1 | 4.00 | 0.88 | 1.4 |
| rb | 15.25 | 3.19 | db | 15.08 | 3.74 | 5 |
| a | 11.39 | 1.59 | b | 11.36 | 1.60 | 2 |
| a1 | 3.61 | 0.78 | b1 | 3.59 | 0.79 | none |
| a2 | 3.65 | 0.80 | b2 | 3.63 | 0.81 | none |
| da | 6.61 | 0.93 | ddl | 6.60 | 0.93 | 2 |
| xa | 4.98 | 0.98 | xb | 4.98 | 0.98 | 1 |
| qa | 9.70 | 1.25 | qb | 9.70 | 1.25 | 1.4 |
| qab | 6.35 | 1.53 | qbb | 6.35 | 1.53 | none |
| dn | 2.45 | 0.55 | up | 2.45 | 0.55 | 2 |

The shared nets carry nr 16.7 fF (estimate 3.4), nrf 9.24 fF, s1 6.85 fF, s2 6.93 fF and s
7.83 fF (estimate 1.4). Every twin pair is within 0.9 % of each other, except rb and db, which
differ by 1.1 %. The drawn loads are three to six times the
estimates, mostly as coupling between the metal2 stubs and the metal3 tracks they cross. The
capacitances do not follow the process corner: the netlist that signoff simulates at ss_hot
carries the same values as at tt.

## Bench on the extracted cell
The pd bench was run on the extracted cell with `signoff sim signoff/pd.toml pd`, one run a
corner, at tt and ss_hot. The drawn cell does not meet the rows yet, because its reset is
asserted too late at 150 MHz (see the failure note "The drawn detector's reset comes too late
at 150 MHz"). ff_cold was not run.

| figure | row | tt | ss_hot |
|---|---|---|---|
| wrong_decisions | pd_extracted_sign, pd_sign (max 0) | 1 | 36 |
| width_min_pct | pd_width_min (min 50) | 57.68 | 61.04 |
| width_max_pct | pd_width_max (max 100) | 282.3 | 382.5 |
| reset_release_margin_ps | dr5_reset_release (min 30) | 128.6 | -13150 |
| reset_assert_margin_ps | dr5_reset_assert (min 30) | 797.4 | 1109.7 |
| lost_resets | pd_reset_kept (max 0) | 11 | 55 |
| small_wrong_decisions | dr20_small_sign (max 0) | 0 | 0 |
| small_lost_pulses | dr20_small_lost (max 0) | 0 | 0 |
| small_carried_pulses | dr20_small_carried (max 0) | 0 | 0 |
| small_reset_release_margin_ps | dr20_small_release (min 30) | 353.4 | 551.8 |
| small_reset_assert_margin_ps | dr20_small_assert (min 30, stretch) | 725.4 | 694.3 |
| decision_offset_ps, 150 / 75 MHz | dr10 rows (within 1 ps) | 0.774 / 0.8945 | -42.66 / 1.0145 |
| power_uw | pd_power (max 100) | 68.2 | 59.9 |
| reset_low_min_ps | none | 393.9 | 44.1 |

The figures are from commit ce1aa05. The tt run took 6.8 CPU-minutes and the ss_hot run 6.2.

## Rebuilding
`make pd-layout` runs the script in Magic in batch and rewrites `layout/pd.mag`. It needs
PDK_ROOT. The script stops with a message if PDK_ROOT is unset, if the track table lets two
nets overlap on one track, or if two stubs of different nets would meet. It prints the cell's
size and the count of Magic's own DRC errors. Then `signoff extract signoff/pd.toml pd` writes
`build/extracted/pd.gds` and the extracted netlist, and `$PYTHON_EXE scripts/plot_layout.py`
redraws `doc/plots/pd_layout.png` from that GDS.
