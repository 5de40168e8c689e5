# Control logic flow

The control logic (rtl/, top `megdel_ctrl`) is placed and routed by the stock
OpenROAD-flow-scripts flow for ihp-sg13g2, and the routed GDS is checked with the kit's own
KLayout DRC deck and LVS. One script, flow/run.py, runs it all and prints the figures that the
rows logic_setup_slack, logic_hold_slack, logic_drc, logic_lvs, logic_power and logic_area read.

| file | contents |
|---|---|
| flow/config.mk | the flow's design configuration |
| flow/constraint.sdc | clocks, port timing, resets and crossings |
| flow/tracks.tcl | routing tracks on the cells' grid |
| flow/fastroute.tcl | global routing layers and their adjustment |
| flow/report.tcl | the final reports on 6_final.odb, one corner a run |
| flow/run.py | the flow, the reports, DRC and LVS, and the figures |

## Running it

Run `make flow`, or `signoff sim signoff/megdel.toml flow` for the bench of the same name. You
need FLOW_HOME (the OpenROAD-flow-scripts `flow` folder) and PDK_ROOT set, and openroad, yosys
and klayout on the path. The script removes build/flow and works only there. Nothing is written
into FLOW_HOME, because the flow's WORK_HOME points at build/flow. It uses two cores.

The script reports each stage as it starts, then the route, the timing at each corner, the
power, every DRC rule with markers and the time each step took. The figures come last, as
`name = value` lines:

| figure | meaning |
|---|---|
| setup_slack_ns, hold_slack_ns | worst slack over the slow and the fast corner |
| setup_slack_slow_ns, setup_slack_fast_ns, hold_slack_slow_ns, hold_slack_fast_ns | the same at each corner |
| electrical_violations | slew, capacitance and fanout violations at both corners |
| route_violations | router DRC violations, antenna violations and unrouted nets |
| drc_errors | markers of the kit's DRC deck, global minimum densities aside |
| drc_density_min_errors | markers of the deck's global minimum-density rules |
| lvs_errors | LVS cross-reference entries that do not match |
| power_mw | total power at the typical corner, both clocks at 75 MHz |
| core_area_um2 | area of the placed core, without the power ring margin |

A sign-off run starts the bench once for each corner that its rows ask for, side by side. The
flow has no corner, so only the run at tt does the work, and a run at any other corner stops at
once with a message and no figure. A lock on build/flow.lock also stops a second run started
while one is going on (failure note "Flow runs at every corner removed each other's work").

The script exits non-zero when any tool fails, when a report it reads is missing or cannot be
parsed, and when route_violations is not zero.

## Flow settings

Synthesis reads the SystemVerilog through the slang front end. Every step loads both Liberty
corners (CORNERS = slow fast), so placement, clock tree and route repair set up at the slow
corner (1.08 V, 125 C) and hold at the fast one (1.32 V, -40 C), each with a 0.1 ns margin. The
core is placed at 40 % utilisation with a placement density of 0.60.

The settings below work around known traps of this kit with the stock flow:

| setting | value | reason |
|---|---|---|
| CTS_CLUSTER_SIZE | 8 | the kit's Liberty limits fanout to 8, and the clock tree must keep it |
| CTS_BUF_DISTANCE | 100 um | the same limit at the root of the tree |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | global routing takes 30 % off each layer's capacity, the setting that goes with the tracks above |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | the platform's decap cells are left out |

Metal fill (USE_FILL) is on, so the routed GDS carries the flow's own metal fill.

## Constraints

Both clocks are timed at 8 ns with a 5 % derate, early and late, on cells and nets, and a clock
uncertainty of 0.2 ns for setup and 0.05 ns for hold.

| clock | port | period | note |
|---|---|---|---|
| clk_ctl | clk_ctl | 8 ns | f_ref / 2 is 37.5 to 75 MHz in range, and a reference above range drives it up to 125 MHz |
| host_clk | host_clk | 8 ns | the register port's clock, asynchronous to clk_ctl |

Timing at 125 MHz is stricter than the specification's 75 MHz, and it covers a reference above
range, which the logic must still flag.

clk_ctl comes from a TSPC divider. The same cell dividing the faster output clock reaches 52.9 %
duty (cells bench, div2_duty_max_pct at sf_hot, commit 6b65822), and that bound is used here. A
half-cycle path therefore gets 0.23 ns of extra setup uncertainty between the two edges of
clk_ctl, 0.43 ns in all.

| ports | constraint | reason |
|---|---|---|
| su, sd, shl, shs | input delay 0.16 ns (min) to 0.43 ns (max) after clk_ctl rises | tsamp's clock-to-output at every corner (cells bench, tsamp_clk_q_min_ps and tsamp_clk_q_max_ps, commit 6b65822, and the crossings of commit 2f13e25); the logic captures them on the falling edge (DR13) |
| preset, gear, band, icp, div, lock, lol, range_err | output delay 6 ns (max), 0 ns (min) against clk_ctl | the codes settle within a quarter of the period, half a reference cycle, so the pump and the line take up new codes in the reference cycle in which they change |
| host_we, host_addr, host_wdata | input delay 2 ns (max), 0 ns (min) against host_clk | a quarter of the period for the host's own logic |
| host_rdata | output delay 2 ns (max), 0 ns (min) against host_clk | as above, and the combinational read leaves 4 ns from address to data |
| rst_n, lost | maximum delay 8 ns, no hold check | asynchronous assertion, release through the reset synchronisers |
| inputs, outputs | every input driven by sg13g2_buf_2, 10 fF on every output | the analog blocks' and the host's drivers and loads |

Every path between clk_ctl and host_clk ends on a two-flop synchroniser or on a register that
loads a bus held still for two receiving cycles (the control page's section "Timing"). These
crossings get a maximum delay of one period with clock latency ignored, and no hold check. The
bound keeps the crossing wires short, which clock groups would not.

The constraints name ports and clocks only, so the same SDC serves a flat read of the layout.

## Checks

The final reports load 6_final.odb, the flow's 6_final.spef and one Liberty corner in each
OpenROAD run, read flow/constraint.sdc and propagate the clocks. The slow and the fast
corner are timed one at a time, so a clock's latency never mixes the two corners.

DRC runs the kit's deck (run_drc.py) on 6_final.gds in deep mode, with its antenna rules.
LVS runs the kit's run_lvs.py in deep mode on 6_final.gds against the flow's netlist written by
OpenROAD's write_cdl, with the kit's standard cell CDL in front of it.

The deck's global minimum densities (Activ 35 %, GatPoly 15 %, Metal1 to Metal5 35 %) are
counted apart, in drc_density_min_errors. They bound the density over a whole die, and the
kit's own filler fills only inside a chip's seal ring, so a block on its own cannot meet them.
The block must be filled with the chip. Every other rule of the deck, local densities and the
global maxima included, counts in drc_errors.

Power is OpenSTA's vectorless estimate at the typical corner (1.20 V, 25 C) with both clocks at
75 MHz and the tool's default input activity, on the extracted parasitics.

## Results

Bench flow (`signoff sim signoff/megdel.toml flow --corner tt`), commit b3beceb. The runs of the
same bench at commits fe2ff53 and af9ce88, and of flow/run.py at commit 4d9ddf8, gave the same
figures.

| figure | value | row |
|---|---|---|
| setup_slack_ns | 0.4275 (slow), 1.2214 (fast) | logic_setup_slack, at least 0 |
| hold_slack_ns | 0.3463 (slow), 0.114 (fast) | logic_hold_slack, at least 0 |
| electrical_violations | 0 | |
| route_violations | 0 | |
| drc_errors | 0 | logic_drc, at most 0 |
| drc_density_min_errors | 7 | |
| lvs_errors | 0 (1018 nets and 672 cells matched) | logic_lvs, at most 0 |
| power_mw | 1.331 | logic_power, at most 8 |
| core_area_um2 | 25910 (163.2 um by 158.8 um) | logic_area, reported |

The logic since then reads su and sd set together as a sign (megdel_capture). The same bench in
the whole sign-off run of commit b55d346 gave setup slack 0.4351 ns (slow) and 1.2163 ns (fast),
hold slack 0.3192 ns (slow) and 0.1032 ns (fast), no electrical or route violation, DRC 0 errors
(drc_density_min_errors = 7), LVS 0 errors, 1.300 mW and a core of 26683 um2; the cell counts,
die size and densities below were not read again from that run.

The setup path that binds is a code output (gear[0]) against its 6 ns output delay at the slow
corner. The hold path that binds is at the fast corner, where the flow's hold repair stops near
its 0.1 ns margin. The routed block holds 672 cells, 121 of them flip-flops, with the flow's
buffers and clock tree, and the die with its power ring is 198.7 um square.

The global densities of the routed block are Activ 20.4 %, GatPoly 13.0 %, Metal1 18.3 %,
Metal2 13.7 %, Metal3 14.6 %, Metal4 26.7 % and Metal5 30.1 % (failure note "Routed logic below
the kit's global minimum densities").

The run took 487 s of wall time and 13.2 CPU-minutes on two cores. The four runs took 403 to
531 s and 10.6 to 14.0 CPU-minutes, with the machine's load.

| step | wall time |
|---|---|
| synthesis to GDS | 213 s |
| final reports at four corners | 2 s |
| kit DRC with antenna rules, in two parts | 233 s |
| kit LVS | 36 s |

The runs at the other four corners stop at once, so row logic_area is measured at tt alone.
