# Loop and start-up benches

The loop bench (benches/loop.py) closes the whole Megdel loop in transistors at one corner with a
150 MHz reference, with the control RTL (rtl/*.sv) in the loop through ngspice's d_cosim and
Icarus Verilog. The start-up bench (benches/startup.py) powers the core without its output path up from a supply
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
divide ratio through the host port once the loop is locked. Its parameters are set per part with
`iverilog -P`.

| parameter | meaning |
|---|---|
| FORCE_BAND | reset value of BAND with force set (the RTL's BAND_RESET), or -1 for none |
| TEST | reset value of TEST (the RTL's TEST_RESET) |
| TEST_AFTER | TEST written once the pins are handed over, or -1 for none |
| HANDOVER | hold the pins at HOLD_PRESET and HOLD_GEAR until the logic releases the pump |
| RESET_NS | rst_n low until this time |
| WAIT_LOCK | count WIN1 from the lock flag (1) or from the hand-over (0) |
| WIN1, WIN2, WIN4 | clk_ctl cycles at /1, then at /2 and /4 once each new ratio is on the pins |
| STEP_NS, TAIL | for a reference step at STEP_NS, end TAIL clk_ctl cycles after the first sign reversal that follows it |

With the band forced and TEST[2] set from reset, the logic releases the pump two clk_ctl cycles
after rst_n (at about 35 ns), and the hand-over holds the core at the part's start codes until
then. A register write runs host_clk only until the register set has crossed into clk_ctl and
its acknowledge has come back (10 host_clk cycles), because every host_clk edge is a breakpoint
for the analog solver. tests/test_loop_cosim.py checks the release time and the order of the
divide ratios in Icarus alone.

Every deck that holds the logic sets `.option xtrtol=7`. ngspice otherwise drops the
truncation tolerance to 1 as soon as a deck holds an XSPICE instance, which takes 2.4 times the
time steps (doc/failures/loop-xspice-trtol.md).

## Band and lock point
The bench first finds the band by the search's rule: three successive-approximation runs with
vctrl held at v_mid by the pump's own preset, keeping the slowest band with D(v_mid) < T. Each line run is
the core itself without its output path (megdel_core_idle, the combiner included), with the pump's
up and dn inputs tied low and the pins on fixed levels, so every tap carries the load it has in the loop. A line
run lasts 65 ns, and D is the mean of its last two cycles.

When the settling part runs, the output and step parts start from its lock point, the mean vctrl
over its last 32 cycles, so they wait for it. The line runs miss the closed loop's lock point by
10 to 20 ps (at tt, 0.5280 V against 0.5296 V), because the bias lines are still settling at
65 ns and the idle pump differs from a running one. A step from there lands that much off T and
shortens or lengthens n_t by 20 to 30 cycles (doc/failures/loop-step-start-off-lock.md). Parts
run without the settling part (the window and the disturbances) take the lock point from two
secant runs of the line with the pump idle.

## Parts of the loop bench
The parts run side by side, each in its own ngspice process. The step and settling parts run
the core without its output path (megdel_core_noout). When the deck is written, the combiner
stays and everything its output drives is taken out: the instances on the combiner's output
and, from them on through the netlist, the dividers, the select, the buffer and their wires. A
62 fF cparasitic on the combiner's output stands for the inputs taken out (the /2 divider's clock
input 29.9 fF, omux's d1 at /1 26.6 fF, each the charge drawn on a 60 ps edge at tt over vdd,
and 6 fF of route). Every tap therefore carries exactly the load it has in the whole core, and
the lock point the settling part finds is the whole core's. The output part, which runs the
whole core, starts there.

| part | core | start | run | prints |
|---|---|---|---|---|
| settle | without output path | the chosen band forced, vctrl at v_mid (.ic), pins held at preset 10 until the logic releases from the present vctrl (TEST = 100) | to the lock flag and 8 clk_ctl cycles beyond it | locked, spe_ps, tap_sys_pct, lock_cycles, vctrl_lock_v, d_err_max_ps, tap_duty_min_pct, tap_duty_max_pct |
| output | whole | the settling part's lock point, released straight into tracking (TEST = 101) | 20 clk_ctl cycles at /1 from the hand-over, then /2 and /4 by register writes, the /4 window 4 clk_ctl cycles | output_locked, output_lock_flag, output_spe_ps, output_d_err_max_ps, and from a locked window only dj_pp_ps, duty_min_pct, duty_max_pct, div_errors, power_mw, output_tap_sys_pct, output_vctrl_v |
| step | without output path | the settling part's lock point, in track with the tracking gear held and loss of lock masked (TEST = 111) | a +1 % step of the reference period at the 12th edge, to 6 clk_ctl cycles after the first sign reversal | step_n_t, step_n_m, step_match_pct |
| window | whole | the lock point, in track (TEST = 101) | 43 reference cycles with at most 8.3 ps a time step | window_locked, window_spe_ps, window_dj_pp_ps, window_duty_min_pct, window_duty_max_pct |
| disturb | without output path | the lock point, released into track (TEST = 101), then the gear step-up and loss of lock turned back on (TEST = 100) | at the 60th edge a reference period step of 1.5 %, or in a second run a supply step that moves the lock point by 1.5 % of T, then 100 cycles | dr21_reference_cycles, dr21_supply_cycles (to \|D - T\| < 20 ps for good), dr21_*_lock_held, dr21_*_shift_ps, dr21_supply_step_mv |

The settling part is the sign-off run from a phase error. lock_cycles counts reference cycles
from the release to the lock flag, and the lock figures are taken over the last 32 cycles of the
run. These reach back about 16 cycles before the flag, because the specification's criteria
(both signs, |D - T| < 20 ps) decide lock and the flag does not. The flag comes two sign
reversals after the ladder has reached the tracking gear, when the loop has already been within a
few picoseconds of T for a dither period.

Each tap's duty is its high time over T at vdd/2, from the tap's rising edge in a cycle of the
window to its next falling edge. tap_duty_min_pct and tap_duty_max_pct are the worst over the nine
taps and the 32 cycles of the settling part's window, and they are printed only when that window
is locked. Own rows hold them within 47 to 53 % of T at every corner, and an own row holds the
output's dj_pp_ps to 15 ps beside the specification's 50 ps (both for DR23 of the design review).
benches/plot_tap_duty.py draws each tap's duty and each stage's mean spacing from a settle.raw.

The output path does not act on the loop, so its figures come from a run of the whole core
that starts at the lock point. Its /1 window is the last 32 cycles before the select moves to /2,
and it starts no earlier than 14 reference cycles after the first reference edge. In the run at tt
of commit 0b5ae2f the line, started from rest, was within 20 ps of T from its fifth cycle on, and
the window began at its 20th cycle. output_lock_flag is 1 when the lock
flag rose in the run and stayed up. The divider windows are judged from two new periods after the
select moves, since omux retimes a ratio change on the /4 clock.

The output figures are given only from a locked window. When the /1 window misses the
specification's lock criteria (|D - T| < 20 ps in every cycle and detector pulses of both signs)
or the lock flag did not rise and hold, the bench prints output_locked, output_lock_flag,
output_spe_ps and output_d_err_max_ps with the reason, prints none of dj_pp_ps, duty_min_pct,
duty_max_pct, div_errors, power_mw, output_tap_sys_pct and output_vctrl_v, and exits non-zero,
with or without --strict.

The model's n_m comes from the model's block runs at the same corner, inside the loop bench,
and only from those that a step in the tracking gear needs (`blocks.STEP_PARTS`): the ibias
levels, the chosen band's line, the detector at 50 % duty, the lag run, and that band's tracking
current and pump trains. The model then steps from its own lock point in the band the
transistors use. n_t and n_m count
reference cycles from the step until |D - T_new| stays below 10 % of the step for at least 16
cycles.

## Start-up bench
Both supplies ramp from 0 V to VDD in 100 ns, with no initial condition anywhere. rst_n is
released 20 ns after the ramp. The RTL then presets, searches and releases on its own, and the
run ends 8 clk_ctl cycles after the lock flag. The core runs without its output path, as in the
settling part, because the output path does not act on the loop.

The model's count needs every block run but the supply run: the cold start uses every band's
line, the gear currents, the bias's start after power-up and the jitter estimate. blocks.py
measures a part of the pump only for a set with fewer runs, so the bench runs the whole set.

| figure | meaning |
|---|---|
| locked_from_0v | 1 when the lock flag rose, stayed up to the end of the run and range_err stayed low |
| lock_cycles | reference cycles from the reset release to the lock flag |
| band | the band in use at the end of the run |
| err_max_ps | the largest line error D - T after the lock flag |
| model_lock_cycles | the loop model with the RTL (its cocotb cold start) at this corner, 150 MHz |
| lock_match_pct | the two counts' difference in % of the transistors' |

## Running the parts
`make loop` runs bench loop_main at tt (`loop.py settle output --strict`): the band search, the
settling part and the output part from the settling part's lock point. It prints both parts'
figures and exits non-zero when the loop does not lock, the lock flag does not rise and hold, or
a figure cannot be measured. It then writes the settling part's vctrl, gear, lock flag and divide
code to build/plots/lock_transient_tt.png (benches/plot_lock.py), and each tap's duty and the
stage spacing to build/plots/tap_duty_tt.png (benches/plot_tap_duty.py). The disturbance part at tt is bench
loop_disturb. The window part at a corner is bench loop_window, for example:

    signoff sim signoff/megdel.toml loop_window --corner ss_hot --out build/loop-window-ss_hot

MEGDEL_SIM_JOBS caps the ngspice runs that one bench keeps going at once.

## Results
Figures of the loop bench (`loop.py settle output step`) at tt, 150 MHz, commit dcc157e, with the
delay stage of sharp and balanced taps. The chosen band is 2. The first column gives the same
bench at commit 0b5ae2f, with the former stage, for comparison.

| figure | tt, former stage (0b5ae2f) | tt (dcc157e) | part |
|---|---|---|---|
| locked, lock_cycles | 1, 68.0 | 1, 48.0 | settle |
| spe_ps, d_err_max_ps | 1.31, 3.02 | 1.24, 2.12 | settle |
| tap_sys_pct | 0.982 | 0.303 | settle |
| vctrl_lock_v | 0.6294 | 0.6305 | settle |
| tap_duty_min_pct, tap_duty_max_pct | 38.03, 48.47 | 48.43, 49.66 | settle |
| output_locked, output_lock_flag | 1, 1 | 1, 1 | output |
| output_spe_ps, output_d_err_max_ps | 2.29, 3.41 | 0.20, 2.73 | output |
| dj_pp_ps | 12.3 | 7.06 | output |
| duty_min_pct, duty_max_pct | 48.67, 50.39 | 49.99, 50.91 | output |
| div_errors | 0 | 0 | output |
| power_mw | 1.751 | 1.376 | output |
| step_n_t, step_n_m, step_match_pct | 151, 167, 10.6 | 123, 148, 20.3 | step |

The settling and output parts alone were also run at the other corners on the new stage
(`loop.py settle output` in a configuration not kept in the project, commits b09b5fe to
308c8dc): every window was locked, DJ was 9.49 ps at ss_hot, 12.43 ps at ff_cold, 7.34 ps at
sf_hot and 10.19 ps at fs_hot, and each tap's duty lay within 48.33 to 50.32 %. The step part
at tt misses step_match by 0.3 points: the transistors settle in 123 cycles and the model in 148
(signoff/pending). The whole sign-off run gives every corner.

![tap duty](plots/tap_duty_tt.png)

The settling part at tt from the loop bench's settling and output parts at commit b09b5fe (written by benches/plot_tap_duty.py
from the part's settle.raw): each tap's duty, its mean with the range over the 32 cycles of the
locked window, and each stage's mean spacing against T/8.

The table below is older. Figures of the loop bench (`loop.py settle output step`) at 150 MHz on the schematic netlists,
every corner, commit d899cea, each from the part that prints it. The output and step parts
started from the settling part's own lock point, found on a core whose taps carried standard tap
inputs in place of the combiner's, and its output figures were printed whether or not the
output part's window was locked.

| figure | tt | ss_hot | ff_cold | sf_hot | fs_hot | part |
|---|---|---|---|---|---|---|
| band (search rule) | 1 | 0 | 3 | 1 | 1 | band search |
| locked | 1 | 1 | 1 | 1 | 1 | settle |
| lock_cycles (release to flag) | 108.0 | 132.0 | 60.0 | 86.0 | 126.0 | settle |
| spe_ps | 1.39 | 1.97 | 0.77 | 1.67 | 1.40 | settle |
| d_err_max_ps (last 32 cycles) | 4.34 | 3.89 | 4.07 | 3.55 | 3.08 | settle |
| tap_sys_pct | 0.943 | 0.666 | 0.888 | 0.846 | 0.665 | settle |
| vctrl_lock_v | 0.5296 | 0.5273 | 0.6253 | 0.5920 | 0.5223 | settle |
| dj_pp_ps | 39.3 | 40.2 | 20.7 | 29.0 | 13.0 | output |
| duty_min_pct, duty_max_pct | 48.82, 50.78 | 48.92, 50.94 | 49.46, 50.79 | 49.62, 51.23 | 48.58, 49.85 | output |
| div_errors | 0 | 0 | 0 | 0 | 0 | output |
| power_mw | 1.572 | 1.252 | 2.255 | 1.515 | 1.483 | output |
| output_spe_ps, output_tap_sys_pct | 5.59, 1.10 | 4.81, 0.83 | 6.52, 0.97 | 6.06, 0.95 | 6.11, 0.80 | output |
| output_locked, output_lock_flag | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | output |
| step_n_t, step_n_m | 91, 89 | 128, 115 | 134, 164 | 156, 148 | 182, 182 | step |
| step_match_pct | 2.2 | 10.2 | 22.4 | 5.1 | 0.0 | step |

At ff_cold the model walks the period step in 164 cycles where the transistors take 134, so
step_match misses its 20 % there (doc/failures/loop-step-match.md). Note that the output part's
DJ (13 to 40 ps) is well above the 6.6 to 10 ps the loop gave when the settling run carried the
output path itself: the output part starts at the lock point with the tracking gear from its
first cycle, and its figures also carry a systematic tap spacing about 0.15 % of T/8 larger than
the settling part's.

The start-up bench at tt (commit 6b277dd, the core without its output path, with ibias's faster
start-up) locked from 0 V (locked_from_0v = 1) in band 2, 121.3 reference cycles from the reset
release to the lock flag, with D - T within 2.2 ps after the flag. The model with the RTL counted
108, so lock_match_pct is 11.0 %. Before the bias's start-up was mended the same bench counted
162.3 cycles (commit 6bf296d). Note that the logic's own search on transistors chose band 2,
whose D(v_mid) the loop bench's line runs put 16 ps above T, while the loop bench chose band 1.
The v_mid preset settles about 6 mV above v_mid, where band 2 is shorter than T, so a band that
lies that close to T at v_mid can be judged differently by the two.

## Cost
CPU-minutes of each ngspice run of the loop bench, as it prints them at the end of its log (one
thread a run), commit d899cea. Other work ran on the same machine at the same time. At tt with
commit 0b5ae2f (band 2) the bench took 19.4 CPU-minutes: band search 1.5, settling part 3.7
(68 cycles to the flag), output part 4.1, step part 9.1 and the model's block runs 0.9.

| run | tt | ss_hot | ff_cold | sf_hot | fs_hot |
|---|---|---|---|---|---|
| band search, 3 or 4 line runs | 2.4 | 3.1 | 2.4 | 2.2 | 2.2 |
| settling part, 8 clk_ctl cycles after the flag | 11.5 | 12.5 | 7.3 | 8.8 | 12.5 |
| output part | 8.2 | 6.9 | 9.6 | 7.1 | 7.0 |
| step part | 11.2 | 13.5 | 16.6 | 16.8 | 19.1 |
| model's step-only block runs | 2.1 | 1.8 | 2.4 | 1.9 | 2.1 |
| total | 35.3 | 37.8 | 38.4 | 36.7 | 42.9 |

The step run is set by n_t and the settling run by lock_cycles, so neither can be cut further
without a shorter window than the specification's. Both the 30 CPU-minute budget a corner and
the 15 CPU-minute bound on one run are missed (doc/failures/loop-cpu-budget.md).

The start-up bench at tt, commit 6b277dd:

| run at tt | CPU-minutes |
|---|---|
| start-up, ngspice, core without output path | 13.1 |
| start-up, the model's block runs (every run) | 6.8 |
