# Phase detector layout

The detector (`analog/pd.sp`) is drawn in Magic by one Tcl script, `layout/pd.tcl`, which
writes `layout/pd.mag` with the procedures it shares with the other drawn cells in
`layout/common.tcl`. Every transistor is the kit's own `sg13_lv_nmos` or `sg13_lv_pmos`
generator cell at the schematic's size, placed and then flattened into the cell `pd`. The
wires are plain boxes and vias that the script draws from a column list and a track table.

![pd layout](plots/pd_layout.png)

The plot shows the cell of commit 72ab20a, whose reset enable waits for one input's own delay
(`y`) as well as for both inputs low (doc/detector.md). That cell is 52.4 um wide and 22.1 um
high with 92 devices, and `signoff run signoff/pd.toml` on commit 64c8455 ended SIGNOFF PASS
(Magic DRC 0, LVS matched). The floorplan, size, capacitance and chain tables below describe
the cell of commit b917eaa before that change and were not redone for it.

## Floorplan
The cell is two row pairs that share the vdd rail in the middle. The input pair below holds,
from each cell edge to the axis, the standard tap input, the two sharpening inverters, the three
set delay buffers and the C2MOS core. The output pair above is the same kind of pair flipped
about the vdd rail. It holds the output inverters and the latch near each edge and the shared
reset logic at the axis, so the latches sit next to the NAND3 that drives `nr`.

In each pair, PMOS sit next to the vdd rail and NMOS next to the pair's vss rail, with their
poly contacts towards the pair's routing channel. Every device has its own column, and a PMOS
and an NMOS share a column when they share a gate, so an inverter is one column whose gate and
drain cross the channel on metal2. Source and drain terminals on a supply are strapped on
metal1 to their rail. Series devices (the stack nodes pa1, na1, la1, la2, f1, r1 and their
twins) are joined by metal1 bars in the row. Every other terminal jogs out to a metal2 stub and
meets its net's metal3 track in the channel. The input pair's channel has six tracks and the
output pair's seven.

Four nets are used in both pairs: `da` and `ddl` climb from the set buffers to the latches, and
`rb` and `db` from the sharpeners to the reset. Each climbs on a metal4 wire from one channel
track to the other, at the gate column of `XMba3p` (`da`), `XMbb3p` (`ddl`), `XMr1p` and
`XMr4n` (`rb`), and `XMr2p` and `XMr2n` (`db`).

The two halves are mirror images about the vertical axis x = 0, the ref side on the left and
the dly side on the right. The core pair's columns are next to the axis, so `a` and `b` cross
it over three columns. The reset's mirror pairs (XMf1p/XMf2p, XMf1n/XMf3n, XMf2n/XMf4n,
XMr1p/XMr2p, XMr1n/XMr3n, XMr2n/XMr4n) are placed as twins, the middle chain inverter sits on
the axis, and the first and the last chain inverters are each other's mirror image. XMr3p and
XMr5n are each drawn as two equal devices in parallel, one either side of the axis, so the NAND3
stays symmetric. LVS merges them back into the schematic's single devices.

Nets local to one half share a track with their twin on the other half. In the input pair `a`,
`rb`, `db` and `b` cross the axis on tracks of their own, in that order, with `rb` and `db`
between `a` and `b`, so each core node has a quiet input as its neighbour and not the other
node. A stub of a crossing net runs on to its twin's track too, so both twins' stubs have the
same length and pass the same tracks. In the output pair `rb` and `db` do not cross the axis.
Each side's reset devices get their own climb of `rb` and of `db`, and the ref side's `rb`
shares a track with the dly side's `db` (and the ref side's `db` with the dly side's `rb`), so
the two inputs see mirrored wiring there. `nr` has its own track at the output pair's edge of
the channel, away from `rb` and `db`.

## Rails and ports
The supplies are metal1 rails 0.5 um wide: vss along the bottom and the top edges and vdd in
the middle, which a metal2 strap at the level above can reach anywhere along the cell. The well
tie runs the whole length under the vdd rail and one n-well covers both PMOS rows. The
substrate ties run under both vss rails, which are joined inside the cell by a metal2 strap at
each edge.

| port | layer | place |
|---|---|---|
| ref | metal3 | left edge, 3.70 um above the bottom edge |
| dly | metal3 | right edge, 3.70 um |
| dn | metal3 | left edge, 17.22 um |
| up | metal3 | right edge, 17.22 um |
| vdd | metal1 | middle rail, 11.00 to 11.50 um |
| vss | metal1 | bottom rail, 0 to 0.5 um, and top rail, 19.42 to 19.92 um |

Each input enters and each output leaves on its own side's track, so ref and dly (and dn and
up) are at mirrored places on the same metal. The cell's origin is on the axis at its bottom
edge, and it spans x from -22.2 to 22.2 um.

## Size and checks
The cell is 44.4 um wide and 19.92 um high, which is signoff's figure pd.area_um2 of 884.5 um2
(1098.5 um2 for the single row pair it replaced). The output pair sets the width, because it
holds 27 columns against the input pair's 18.
`signoff run signoff/pd.toml --only drc,lvs,pex` on commit b917eaa found no violation in the
kit's KLayout deck and matched every device and the 6 ports, in the port order of the
schematic. The planted fault `tests/faults/pd_layout_missing_gate_via.patch` leaves out the gate
via of XMlb2, and `signoff run signoff/pd.toml --only faults` on commit b917eaa reported it
caught by lvs.

## Extracted capacitance
`signoff extract signoff/pd.toml pd` writes the flat netlist with Magic's capacitances. The
table gives, for each net, the sum of every capacitor on it in that netlist (to the supplies and
to other nets) and the part to the supplies, on commit a7022d2. The extraction of commit
b917eaa, with the chain at L = 0.18 um, gives the same sums within 0.01 fF. The last column is
the total on the single row pair of commit 3b0ed04, which this floorplan replaced.

| ref side | total (fF) | to supplies (fF) | dly side | total (fF) | to supplies (fF) | one row pair (fF) |
|---|---|---|---|---|---|---|
| ref | 1.96 | 1.47 | dly | 1.96 | 1.47 | 4.50 |
| rb0 | 2.18 | 1.04 | db0 | 2.18 | 1.04 | 3.73 |
| rb1 | 2.17 | 0.83 | db1 | 2.17 | 0.83 | 3.99 |
| rb | 15.61 | 2.89 | db | 15.68 | 2.87 | 15.37 |
| a | 7.29 | 1.79 | b | 7.31 | 1.77 | 12.18 |
| a1 | 2.41 | 0.96 | b1 | 2.44 | 0.96 | 3.91 |
| a2 | 2.59 | 1.06 | b2 | 2.56 | 1.06 | 4.04 |
| da | 4.86 | 1.76 | ddl | 4.88 | 1.76 | 7.23 |
| xa | 3.75 | 0.95 | xb | 3.75 | 0.95 | 5.19 |
| qa | 5.24 | 1.37 | qb | 5.24 | 1.37 | 9.83 |
| qab | 4.15 | 1.58 | qbb | 4.15 | 1.58 | 6.52 |
| dn | 2.00 | 0.89 | up | 2.00 | 0.89 | 2.74 |

The shared nets carry nr 10.73 fF (17.14 on one row pair), nrf 7.19 fF (9.30), s1 5.36 fF
(6.83), s2 5.05 fF (6.99), s 5.25 fF (7.92) and r3 3.24 fF (3.47). Every twin pair is within
0.5 % of each other, except a1/b1 and a2/b2, which differ by 1.4 %. Of the 15.6 fF on `rb`,
4.4 fF is coupling to `db`, which sits beside it in both channels, and 2.6 fF is coupling to
`a`. The capacitances do not follow the process corner.

## Bench on the extracted cell
The assertion chain is three 0.3/0.6 um inverters at L = 0.18 um (commit b917eaa). The table
gives the pd bench on the extracted cell of that commit, `signoff sim signoff/pd.toml pd` at
every corner, with the decision-offset bisection. The decision offset is given as the range of
the six values (75 and 150 MHz at 40, 50 and 60 % duty).

| figure | row | tt | ss_hot | sf_hot | fs_hot | ff_cold |
|---|---|---|---|---|---|---|
| wrong_decisions | pd_extracted_sign, pd_sign (max 0) | 0 | 0 | 0 | 0 | 0 |
| width_min_pct | pd_width_min (min 50) | 51.66 | 52.20 | 51.56 | 52.24 | 51.10 |
| width_max_pct | pd_width_max (max 100) | 84.07 | 84.03 | 83.22 | 84.73 | 83.46 |
| reset_release_margin_ps | dr5_reset_release (min 30) | 58.6 | 83.2 | 60.3 | 67.0 | 40.3 |
| reset_assert_margin_ps | dr5_reset_assert (min 30) | 156.2 | 126.2 | 45.3 | 188.6 | 153.9 |
| lost_resets | pd_reset_kept (max 0) | 0 | 0 | 0 | 0 | 0 |
| small_wrong_decisions, small_lost_pulses, small_carried_pulses | dr20 rows (max 0) | 0 | 0 | 0 | 0 | 0 |
| small_reset_release_margin_ps | dr20_small_release (min 30) | 198.1 | 303.6 | 208.6 | 221.0 | 125.5 |
| small_reset_assert_margin_ps | dr20_small_assert (min 30, stretch) | -9.3 | -281.6 | -194.1 | 77.0 | 65.9 |
| decision_offset_ps | dr10_decision_offset_low/high (-1 to 1) | -0.233 to -0.195 | -0.325 to -0.19 | -0.252 to -0.19 | -0.274 to -0.21 | -0.165 to -0.11 |
| power_uw | pd_power (max 100) | 69.2 | 61.4 | 63.7 | 64.1 | 80.1 |
| reset_low_min_ps | none | 329.4 | 281.6 | 381.1 | 276.8 | 397.4 |

Every row is met at every corner except the stretch row dr20_small_assert. With sub-picosecond
offsets the later latch is set after the reset has been asserted at tt, ss_hot and sf_hot, and
the detector still decides every such cycle right (small_wrong_decisions 0).

The chain length is a trade between two corners. At ss_hot the chain is slowest, and a longer
chain leaves less time for the reset at 60 % duty with 2 ns offsets. At sf_hot the chain is fast
and the set near a tie is late, so a shorter chain asserts the reset before the later latch is
set. The runs on the extracted cell give:

| chain L | ss_hot assertion margin (ps) | ss_hot reset low (ps) | ss_hot pulses carried | sf_hot assertion margin (ps) |
|---|---|---|---|---|
| 0.13 um (commit 2cf27f8, no bisection) | 18.0 | 407.7 | 0 | -60.2 |
| 0.17 um (the tree of commit b917eaa with the chain at 0.17 um, not committed) | 104.2 | 308.6 | 0 | 25.0 |
| 0.18 um (commit b917eaa) | 126.2 | 281.6 | 0 | 45.3 |
| 0.2 um (commit a7022d2, no bisection) | 170.1 | 223.9 | 2 | 82.4 |

At L = 0.18 um the sf_hot margin is 15 ps above its bar and the ss_hot reset is low 58 ps
longer than at L = 0.2 um, where two pulses were carried.

The bench's bisection resolved every step at every corner, including the near ties at ss_hot
that stopped the bench on the single-row-pair cell. A run cost 7.6 (tt), 7.6 (ss_hot), 7.3
(sf_hot), 7.1 (fs_hot) and about 8 (ff_cold, from its wall-clock time) CPU-minutes with the six
bisections, on a machine loaded with other runs. The same deck in signoff/megdel.toml, without
the bisections, printed the same sweep figures at ss_hot and sf_hot in about 4 minutes each.

## Bench cells
The pd bench drives the detector through two delay stages, their bias, the bias levels and four
standard tap inputs, so these cells are drawn too and the bench runs on every cell extracted.
Each has its own script, `layout/<cell>.tcl`, which writes `layout/<cell>.mag`.

![dstage layout](plots/dstage_layout.png)

The picture is drawn from the GDS of `signoff extract signoff/pd.toml dstage` on commit 1802673.

The four cells share one floorplan, a single row pair drawn by the procedure `row_pair` in
`layout/common.tcl`. NMOS stand on a vss rail at the bottom and PMOS hang from a vdd rail at the
top, each with its poly contact towards the channel between the rows. A script gives a column
list, in which a PMOS and an NMOS share a column, and a track table for the channel. Terminals
and wires follow the rules of the detector's row pairs. Where an NMOS and a PMOS terminal of
different nets share a position, the NMOS net's track must be at least two pitches below the
PMOS net's, and the procedure stops if it is not. A gate on a supply (XM0 in dlbias, Xmspu and
Xmppd in ibias) runs straight across the other row to its rail, so its column holds that
device alone. A device with m above 1 is drawn as m separate devices, flipped in turn so that
neighbours share their supply contacts.

| cell | devices drawn | size (um) | area_um2 |
|---|---|---|---|
| tload | 2 MOS | 3.03 x 8.97 | 27.2 |
| dstage | 36 MOS (the band capacitors' m drawn out) | 54.22 x 18.41 | 998.2 |
| dlbias | 27 MOS, 33 rppd pieces | 82.86 x 25.65 | 2125.4 |
| ibias | 45 MOS, 48 rppd pieces, 1 cap_cmim | 212.77 x 19.75 | 4202.2 |

The height includes 0.15 um of n-well past the vdd rail, which the well tie needs (NW.e). The
dstage columns run from the input to the output: starved inverter 1 and its seven band
capacitors on m1, sharpeners 1 and 2, the three bit inverters, then starved inverter 2, its
seven band capacitors on m2, sharpener 3 and the tap driver. The bit inverters sit between the
two capacitor groups, so the nb tracks reach both. The ramp nodes m1 and m2 share one channel
track, and the tracks beside it carry only the short nets in, out, a1 and a3. Every size is the
schematic's, and no generator rounded one.

### Resistors
The rppd resistors stand as straight pieces of w = 0.5 um in a block at the left edge of
dlbias and ibias, joined in series by metal1 at alternate ends. LVS adds the lengths of series
pieces. In the kit's model a resistor with b bends is b + 1 stripes of its l, so that is the
length drawn. dlbias uses pieces of 20 um, and ibias cuts each resistor into the fewest equal
pieces, an even count, that fit its row pair's height. The ends climb on metal2 to their channel tracks or to the vdd rail, and vss
ends are strapped down to the vss rail. Each piece adds the resistance of its two contact
heads, and the bends that the schematic counts (b) are not drawn. An operating point of the
kit's rppd model at tt, run by hand on one piece of each length and scaled by the piece count,
gives the drawn resistors against the schematic's:

| resistor | schematic | pieces (um) | schematic (kOhm) | drawn (kOhm) | difference |
|---|---|---|---|---|---|
| dlbias XR1 | l = 47 | 20, 20, 7 | 24.01 | 24.29 | +1.17 % |
| dlbias XR0 | l = 600 | 30 x 20 | 304.83 | 308.89 | +1.33 % |
| ibias Xrr | l = 62.5, b = 4 | 20 x 15.625 | 160.31 | 161.49 | +0.74 % |
| ibias Xrp | l = 30, b = 4 | 10 x 15 | 77.79 | 77.57 | -0.28 % |
| ibias Xrt | l = 52.76, b = 1 | 8 x 13.19 | 54.09 | 54.70 | +1.13 % |
| ibias Xrfm | l = 31.33 | 2 x 15.665 | 16.05 | 16.19 | +0.87 % |
| ibias Xrms | l = 25.44, b = 1 | 4 x 12.72 | 26.35 | 26.40 | +0.19 % |
| ibias Xrbot | l = 31.86, b = 1 | 4 x 15.93 | 32.87 | 32.92 | +0.16 % |

Magic writes rppd without the EXTBlock layer (111/0), and the kit's decks then see no resistor.
`layout/extblock.py` is run in KLayout on the GDS that Magic writes from the .mag and adds
EXTBlock 0.18 um around every poly strip that holds a PolyRes body (Rppd.d), as the kit's PCell
draws it. signoff/pd.toml therefore names `build/gds/dlbias.gds` and `build/gds/ibias.gds` as
their layouts, and `make layout` builds them. The pieces are generated with `bar 0` (CntB.h1).

The start-up capacitor Xcpx of ibias (10 x 10 um) sits over the empty PMOS row above Xmppd. Its
bottom plate reaches the vss rail through a via stack, and its top plate reaches the px track
through TopVia1 and a metal4 drop.

### Checks
`signoff run signoff/pd.toml` on commit 1802673 ended SIGNOFF PASS. It found no violation in
the kit's KLayout deck in any of the five cells and matched every device and port (the 36
devices drawn in dstage merge into the schematic's 28), and each script's own Magic DRC count
is 0. LVS needs no ideal element in a drawn cell, so the 2 fF wire load estimate was taken out
of `analog/tload.sp`. signoff/megdel.toml gives tload its layout too, so every bench of the loop
simulates the extracted tap load (0.85 fF on its output, 1.17 fF on its input). The delay stage,
its bias and the bias levels are drawn for the detector's configuration only, and the loop still
simulates their schematics.

### Extracted capacitance of the delay stage
The table gives, for each dstage net, the sum of every capacitor on it in the netlist of
`signoff extract signoff/pd.toml dstage` (commit 1802673), and the part to the supplies. The
transistors' own junction and gate capacitances are in their models and not in this sum.

| net | total (fF) | to supplies (fF) | largest neighbours (fF) |
|---|---|---|---|
| in | 1.44 | 0.50 | m1 0.52, vcn 0.26 |
| m1 | 8.01 | 2.22 | nb0 1.53, a1 0.92, vcn 0.78 |
| a1 | 3.90 | 1.50 | a2 0.95, m1 0.92 |
| a2 | 5.90 | 2.87 | a1 0.95, nb0 0.60, m2 0.56 |
| m2 | 6.94 | 2.79 | nb2 1.15, a3 0.92, nb1 0.64 |
| a3 | 3.46 | 1.59 | out 0.95, m2 0.92 |
| out | 3.43 | 2.48 | a3 0.95 |
| vcn | 4.05 | 1.89 | m1 0.78 |
| vcp | 7.47 | 2.09 | nb2 3.96 |
| nb0, nb1, nb2 | 11.89, 17.19, 18.27 | 1.93, 2.90, 5.44 | each other, 5.7 to 5.8 |

A tap is one stage's out and the next stage's in, 4.9 fF inside the two cells. The line's
schematic (`analog/dline.sp`) puts 12 fF on each tap, which was also meant to cover the wires
between the stages and to the tap inputs (1.17 fF on the input of each extracted tload). The
schematic has no estimate on the nodes inside the stage, and the loop simulates the schematic.
m1 carries 1.1 fF more than m2, because the vcn track (0.78 fF) and more of the nb0 track
(1.53 fF against 0.37 fF) run beside its wiring. The nb nets are static, so their coupling to
each other does not matter.

### Bench on the drawn cells
`signoff sim signoff/pd.toml pd --corner tt` on commit e763c34 ran the pd bench with every cell
extracted. The schematic fixtures column is the run on commit b917eaa with only the detector
drawn.

| figure | drawn fixtures | schematic fixtures |
|---|---|---|
| wrong_decisions | 0 | 0 |
| decision_offset_ps (six values) | -0.2335 to -0.200 | -0.233 to -0.195 |
| width_min_pct, width_max_pct | 51.76, 84.22 | 51.66, 84.07 |
| reset_release_margin_ps | 58.3 | 58.6 |
| reset_assert_margin_ps | 157.7 | 156.2 |
| small_reset_assert_margin_ps | -13.8 | -9.3 |
| reset_low_min_ps | 320.2 | 329.4 |
| power_uw | 69.15 | 69.2 |

The run took 9.3 CPU-minutes on a machine loaded with other runs. The other corners were not
run.

`signoff run signoff/pd.toml` on commit 1802673 ran the same bench at every corner on the
delay stage and the line bias of the third design review (DR22, DR23), every cell extracted:

| figure | tt | ss_hot | sf_hot | fs_hot | ff_cold |
|---|---|---|---|---|---|
| wrong_decisions | 0 | 0 | 0 | 0 | 0 |
| decision_offset_ps (six values) | -0.241 to -0.215 | -0.37 to -0.3155 | -0.26 to -0.2335 | -0.26 to -0.2275 | -0.165 to -0.151 |
| width_min_pct, width_max_pct | 51.80, 84.55 | 52.08, 86.20 | 51.80, 84.51 | 52.33, 85.60 | 51.57, 83.48 |
| reset_release_margin_ps | 58.5 | 85.3 | 57.6 | 66.6 | 41.1 |
| reset_assert_margin_ps | 188.9 | 217.5 | 207.0 | 212.0 | 156.0 |
| lost_resets | 0 | 4 | 0 | 0 | 0 |
| small_reset_assert_margin_ps | 17.2 | 73.9 | 73.7 | 73.1 | 66.3 |
| reset_low_min_ps | 295.4 | 823.3 | 294.7 | 211.2 | 394.5 |
| power_uw | 68.2 | 61.1 | 62.5 | 62.8 | 76.3 |

Every row of signoff/pd.toml is met. The four lost resets at ss_hot, at 150 MHz, 60 % duty and
offsets of 1 and 2 ns, break the row pd_reset_kept of signoff/megdel.toml, and the bench on the
schematic fixtures of the same commit loses the same four cycles (see the failure note
"Detector reset lost at ss_hot behind the starved-ramp delay stage").

## Rebuilding
`make layout` runs every cell's script in Magic in batch, rewrites `layout/*.mag`, and builds
the GDS of dlbias and ibias with EXTBlock under `build/gds`. `make pd-layout` draws the
detector alone. Both need PDK_ROOT. A script stops with a message, and Magic exits non-zero, if
PDK_ROOT is unset, if the track table lets two nets overlap on one track, if two stubs of
different nets would meet, or if a device count differs from the schematic's. Each script
prints its cell's size and the count of Magic's own DRC errors. `scripts/test.sh` runs
`make layout` and compares every committed .mag with the one just drawn, the timestamp line
aside. Then `signoff extract signoff/pd.toml CELL` writes `build/extracted/CELL.gds` (for a
.mag) and the extracted netlist, and `$PYTHON_EXE scripts/plot_layout.py` redraws
`doc/plots/pd_layout.png` and `doc/plots/dstage_layout.png` from those GDS files.
