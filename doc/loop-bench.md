# Loop and start-up benches

The loop bench (benches/loop.py) closes the whole Megdel loop in transistors at one corner with a
150 MHz reference, with the control RTL (rtl/*.sv) in the loop through ngspice's d_cosim and
Icarus Verilog. The start-up bench (benches/startup.py) powers the same deck up from a supply
ramp and lets the RTL run its own band search to the lock flag. Both are command benches of
signoff/megdel.toml. They read the corner's models and the leaf cells from signoff, and every
analog block in them is the transistor leaf of analog/.

## How the logic reaches the core
The RTL is built with a bench wrapper (benches/common/ctrl_cosim.sv) into one Icarus program for
each part. The core's samplers (clk_ctl, su, sd, shl, shs) and cklos's `lost` enter d_cosim
through adc_bridges at VDD/2. Each of the eleven control pins (preset, gear, band, icp, div) leaves
through a dac_bridge into the kit's sg13g2_buf_2, whose transistor netlist is supplied by
signoff, with 21 fF of wire on the pin. The buffers sit on their own supply (vddl), so the
core's power is measured alone. ref_in is driven through 1 kOhm with 1 ns edges.

The wrapper stands in for the SoC. It holds rst_n low for the power-on reset and writes the
registers through the host port, with host_clk running in bursts around each write. Its
parameters are set per part with `iverilog -P`.

| parameter | meaning |
|---|---|
| FORCE_BAND | band written to BAND with force (bit 3), or -1 for none |
| TEST | value written to TEST before BAND |
| HANDOVER | hold the pins at HOLD_PRESET, HOLD_GEAR and the forced band until the logic releases the pump |
| RESET_NS | rst_n low until this time |
| WIN1, WIN2, WIN4 | clk_ctl cycles at /1 after the lock flag, then at /2 and /4 (DIV written in between) |
| STEP_NS, TAIL | for a reference step at STEP_NS, end TAIL clk_ctl cycles after the first sign reversal that follows it |

Note that every register write crosses into the clk_ctl domain by a handshake, so the first
release takes about 170 ns of simulated time (two crossings and the reset synchronisers). The
hand-over keeps the core at the part's start codes for that time.

Every deck that holds the logic sets `.option xtrtol=7`. ngspice otherwise drops the
truncation tolerance to 1 as soon as a deck holds an XSPICE instance, which takes 2.4 times the
time steps (doc/failures/loop-xspice-trtol.md).

## Parts of the loop bench
The bench first finds the band by the search's rule (three successive-approximation runs of the
line as placed in the core, vctrl held at v_mid by the pump's own preset, the slowest band with
D(v_mid) < T). The parts then run side by side, each in its own ngspice process.

| part | start | run | prints |
|---|---|---|---|
| settle | the chosen band forced, vctrl at v_mid (.ic), pins held at preset 10 until the logic releases from the present vctrl (TEST = 100) | to the lock flag, 12 clk_ctl cycles at /1, then /2 and /4 by register writes | locked, spe_ps, dj_pp_ps, duty_min_pct, duty_max_pct, div_errors, power_mw, tap_sys_pct, lock_cycles, vctrl_lock_v, d_err_max_ps |
| step | the lock point (D = T from three secant runs of the line with the pump idle), started in track with the tracking gear held and loss of lock masked (TEST = 111) | a +1 % step of the reference period at the 20th edge, to 12 clk_ctl cycles after the first sign reversal | step_n_t, step_n_m, step_match_pct |
| window | the same lock point, in track (TEST = 101) | 43 reference cycles with at most 8.3 ps a time step | window_locked, window_spe_ps, window_dj_pp_ps, window_duty_min_pct, window_duty_max_pct |
| disturb | the same lock point, released into track (TEST = 101), then the gear step-up and loss of lock turned back on (TEST = 100) | at the 60th edge a reference period step of 1.5 %, or in a second run a supply step that moves the lock point by 1.5 % of T, then 100 cycles | dr21_reference_cycles, dr21_supply_cycles (to \|D - T\| < 20 ps for good), dr21_*_lock_held, dr21_*_shift_ps, dr21_supply_step_mv |

The step part runs the core without its output path. The combiner, dividers, select and
buffer are taken out of megdel_core when the deck is written and a standard tap input is placed
on every combiner input instead, so every tap keeps its load. The model's n_m comes from the
model bench's own block runs at the same corner (benches/model.py), inside the loop bench, and
from the model's own lock point in the same band. n_t and n_m count reference cycles from the
step until |D - T_new| stays below 10 % of the step for at least 16 cycles.

In the settling part, lock_cycles counts reference cycles from the release to the lock flag.
The /1 window is the last 32 cycles before the switch to /2. The divider windows are judged from
two new periods after the select moves, since omux retimes a ratio change on the /4 clock.

## Start-up bench
Both supplies ramp from 0 V to VDD in 100 ns, with no initial condition anywhere. rst_n is
released 20 ns after the ramp. The RTL then presets, searches and releases on its own, and the
run ends 8 clk_ctl cycles after the lock flag.

| figure | meaning |
|---|---|
| locked_from_0v | 1 when the lock flag rose, stayed up to the end of the run and range_err stayed low |
| lock_cycles | reference cycles from the reset release to the lock flag |
| band | the band in use at the end of the run |
| err_max_ps | the largest line error D - T after the lock flag |
| model_lock_cycles | the loop model with the RTL (its cocotb cold start) at this corner, 150 MHz |
| lock_match_pct | the two counts' difference in % of the transistors' |

## Running the parts
`make loop` runs the settling part at tt alone (bench loop_main), about 27 minutes on one core,
and writes the lock transient to build/lock_transient_tt.png. It exits non-zero when the loop
does not lock or a figure of the part cannot be measured. The disturbance part at tt is bench
loop_disturb. The window part at a corner is bench loop_window, for example:

    signoff sim signoff/megdel.toml loop_window --corner ss_hot --out build/loop-window-ss_hot

## Results
Figures of the runs made while the benches were built, 150 MHz, schematic, with the circuits
of commit 9925283 and the control RTL as it stood on its own branch. Each row names the bench
and part that made it. The settling part ran at tt with commit 9e8dc9c (16 clk_ctl cycles at /1)
and at ss_hot with commit e49fa8b (15), through bench loop_main. At ff_cold the whole loop bench
(settling and step parts with the model) ran with commit b8265fe. The step part ran with commit b9d931a, the window part with commit a160e96, the disturbance part
with commit 5d122fc, and the start-up
bench with commit 74005b8.

| figure | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| band (search rule) | 1 | 0 | 2 | loop, band search |
| locked | 1 | 1 | 1 | settling part |
| lock_cycles (release to flag) | 98 | 136 | 86 | settling part |
| spe_ps | 3.59 | 3.74 | 3.01 | settling part |
| dj_pp_ps | 8.37 | 6.13 | 17.06 | settling part |
| duty_min_pct, duty_max_pct | 48.98, 49.80 | 48.35, 49.43 | 49.07, 50.28 | settling part |
| div_errors | 0 | 0 | 0 | settling part |
| power_mw | 1.27 | 1.02 | 1.62 | settling part |
| tap_sys_pct | 1.008 | 0.65 | 1.41 | settling part |
| vctrl_lock_v | 0.540 | 0.508 | 0.562 | settling part |
| lock point from the secant runs (V) | 0.5399 | | 0.5631 | step part |
| step_n_t, step_n_m, step_match_pct | 127, 90, 29.1 | | 140, 92, 34.3 | step part |
| window_locked, window_spe_ps, window_dj_pp_ps | 1, 5.49, 9.82 | | | window part |
| window_duty_min_pct, window_duty_max_pct | 48.73, 49.71 | | | window part |
| dr21_reference_shift_ps, dr21_reference_cycles, dr21_reference_lock_held | 101.7, 28, 1 | | | disturb part |
| dr21_supply_step_mv, dr21_supply_shift_ps, dr21_supply_cycles, dr21_supply_lock_held | 29.3, 96.3, 37, 1 | | | disturb part |
| locked_from_0v, lock_cycles (reset release to flag) | 1, 194.3 | | | start-up bench |
| model_lock_cycles, lock_match_pct | 150, 22.8 | | | start-up bench (the model's cocotb cold start with the RTL) |

At tt (1.008 %) and ff_cold (1.41 %) the systematic tap spacing misses its 1 % with the band
bits on the logic's own buffers (doc/failures/loop-tap-spacing-band-drive.md). The step and start-up
comparisons with the model miss their 20 % (doc/failures/loop-step-match.md,
doc/failures/startup-bias-delay.md).

After a disturbance that moves the lock point by 1.5 % of T, the transistor loop at tt is back
within 20 ps of T for good after 28 reference cycles (reference period step) and 37 cycles (a
supply step of 29 mV down, the line's sensitivity at the lock point being -3.41 ps/mV), with the
lock flag held both times, against DR21's 60 cycles. The gear steps up to 8 and back, as the
control rules ask.

## Cost
Every figure below is the CPU time of one ngspice process with one thread.

The loop deck's speed was measured first, at tt, from the lock point in band 1 with the control
pins on fixed sources (no logic), 80 ns runs at the natural step and 30 ns runs at 8.3 ps. The
first figure counts the transient alone, the one in brackets the operating point too. The rows
with the RTL are whole runs of the bench's parts, operating point included.

| deck | natural step (at most 50 ps) | at most 8.3 ps |
|---|---|---|
| whole core | 51 ns of loop time a CPU-minute (40 with its 30 s operating point) | 18 (14) |
| core without comb, dividers, omux, obuf (their tap loads kept) | 82 (73) | 22 (20) |
| whole core with the RTL under d_cosim, trtol left at 1 | 22 | |
| whole core with the RTL, xtrtol = 7 (settling part) | 52 | |
| core without output path, RTL, xtrtol = 7 (step part) | 76 | |

CPU-minutes of each run of the benches (ngspice's own, from the bench's log).

| run | tt | ss_hot | ff_cold |
|---|---|---|---|
| band search, 3 or 4 line runs | 1.6 | 1.9 | 1.3 |
| settling part | 25.7 | 23.2 | 20.0 |
| lock point, 3 line runs | 1.6 | | 1.3 |
| step part | 15.7 | | 15.3 |
| model block runs (blocks.measure_model) | 6.2 | | 4.0 |
| window part (292 ns at 8.3 ps) | 17.7 | | |
| disturbance part: supply sensitivity, reference step, supply step | 0.7, 12.9, 11.3 | | |
| start-up bench: start-up run, model block runs | 21.2, 4.6 | | |

The loop bench in CI (settling and step parts with the model) therefore takes about 51
CPU-minutes at tt and 42 at ff_cold, and its longest run is the settling part (at most 26
CPU-minutes in these runs). The parts run side by side, so its wall time is about the band
search and the settling part, 27 minutes at tt.
