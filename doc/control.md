# Megdel control logic

The control logic (rtl/, top module `megdel_ctrl`) starts the delay line, chooses its band, walks
the charge pump down its gear ladder into tracking and reports lock. It runs on clk_ctl, which is
tap2 divided by two, so it sees one detector sample every two reference cycles. It is plain
synthesisable SystemVerilog with one module a file:

| file | module | contents |
|---|---|---|
| megdel_ctrl.sv | megdel_ctrl | top level, reset domains |
| megdel_sequencer.sv | megdel_sequencer | presets, gear ladder, tracking, restarts, range error |
| megdel_search.sv | megdel_search | three-step band search |
| megdel_lock.sv | megdel_lock | sign history, lock and loss of lock, harmonic runs |
| megdel_capture.sv | megdel_capture | falling-edge capture of the samplers |
| megdel_regs.sv | megdel_regs | host register port and its clock-domain crossings |
| megdel_sync.sv | megdel_sync | two-flop synchroniser |
| megdel_reset_sync.sv | megdel_reset_sync | reset synchroniser |

## Ports

| port | dir | width | description |
|---|---|---|---|
| clk_ctl | in | 1 | logic clock, f_ref / 2 (37.5 to 75 MHz in range, up to about 125 MHz above it) |
| rst_n | in | 1 | asynchronous reset, active low, resets everything |
| lost | in | 1 | clock-loss flag from cklos, asynchronous, active high, resets the loop logic only |
| su, sd | in | 1 each | up and dn sampled by tsamp on clk_ctl's rising edge |
| shl, shs | in | 1 each | harmonic bits from tsamp (D > 4T/3, and D < 4dT/3 with shl clear) |
| host_clk | in | 1 | register port clock, asynchronous to clk_ctl |
| host_we | in | 1 | write strobe |
| host_addr | in | 3 | register address |
| host_wdata | in | 8 | write data |
| host_rdata | out | 8 | read data |
| preset | out | 2 | 00 pump runs, 01 vctrl to v_fast, 10 vctrl to v_mid, 11 as 01 |
| gear | out | 2 | 11 gear 32, 10 gear 8, 01 gear 2, 00 tracking |
| band | out | 3 | band 0 fastest to band 7 slowest |
| icp | out | 2 | tracking current, 00 x1/2, 01 x1, 10 x2, 11 x4 |
| div | out | 2 | output divider, 00 /1, 01 /2, 10 and 11 /4 |
| lock | out | 1 | lock flag |
| lol | out | 1 | loss-of-lock flag, set by reset, `lost` or a loss of lock, cleared when lock is declared |
| range_err | out | 1 | reference out of range |

`up` means the line is too fast (D < T) and the pump lowers vctrl. `dn` means it is too slow.

## Start-up sequence

After rst_n or `lost` is released, the logic runs the sequence below. Counts are in reference
cycles, and each clk_ctl cycle is two of them.

| step | preset | gear | length | ends when |
|---|---|---|---|---|
| reset release | 01 | 11 | 4 | the loop reset synchroniser lets go |
| v_fast | 01 | 11 | 16 | vctrl has reached v_fast from any start, 0 V included |
| v_mid | 10 | 11 | 12 | vctrl has settled at v_mid |
| search | 10 | 11 | 24 | three steps of 8 cycles have chosen the band |
| acquire | 00 | 11, 10, 01 | at most 90 at gear 32 in range | the third sign reversal is seen |
| track | 00 | 00 | | lock is declared after two more reversals |

The band output holds the first trial band (100) from reset, so the line already runs in it
during both presets.

The counts begin at the first clk_ctl edge. After power-up the line passes no edge until the
preset has brought vctrl up to v_slow, and the bias itself starts only 253 ns after the supply
(the model bench's tt parameter set). The logic therefore never runs ahead of the bias, and at
150 MHz about 37 reference cycles pass between the reset release and the first clk_ctl edge.

### Band search

The search keeps the slowest band whose delay at v_mid is shorter than T. It tries the bits from
band[2] down to band[0]. Each step holds its trial band for one clk_ctl cycle, because the sample
taken in that cycle belongs to the previous band, and then takes three votes. A vote reads:

| shl | shs | su, sd | vote |
|---|---|---|---|
| 1 | any | any | too long |
| 0 | 1 | any | too short |
| 0 | 0 | up | too short |
| 0 | 0 | both | too short |
| 0 | 0 | dn | too long |
| 0 | 0 | neither | none |

The trial bit is kept when the too-short votes outnumber the too-long votes. A tie clears it. The
harmonic bits override the detector because the detector is blind below d·T, where it reports dn
for a line that is much too short (second review, case 2). Below 50 % duty, with D between d·T
and (1 − d)·T after a tap0 edge, tap0 falls before tap8 rises: the detector re-arms between the
two and each output pulses on its own edge. The samplers then see tap0's own dn pulse or, where
tap8's pulse is carried past tap0's rise, su and sd both set. shs covers the span (it reads D
below 4/3·max(d, 1 − d)·T too short), and megdel_capture reads su and sd set together as up
below 1.33 T (shl clear) and as dn one period later, (1 + d)·T to (2 − d)·T, with shl set. The
acquisition and the lock rules read the same sign, so a line held in that span (a reference below
range at 40 % duty) still runs the stall and failure rules to range_err. If band 0 still reads too long, the loop
is released in band 0 all the same (second review, case 4).

### Gear ladder and tracking

At release the pump runs at gear 32 from v_mid. The first sample after the release is ignored
because tsamp took it with the codes from before. Every sign reversal seen steps the gear down by
one (32, 8, 2, tracking), and the third reversal enters tracking.

The logic sees every second reference cycle only. Near the lock point at gear 32 the loop can
settle into a two-cycle limit cycle whose sampled half always has the same sign, so the reversal
is never seen. A one-sided run of 48 samples at gear 32 (96 reference cycles, just above the
longest legal acquisition of 90) therefore steps down to gear 8 as a reversal would, rather than
restarting into the same state.

In tracking, a one-sided run of 8 samples (16 reference cycles, beyond the transistor loop's
longest half dither of 9 cycles) steps the gear up to gear 2 without dropping lock, and every
further 2 samples of the same sign step it up once more, to gear 8 at most. Each reversal steps
it down again. A step of the reference period or supply that moves the lock point by 1.5 % of T
is therefore closed in about 50 cycles (logic bench) instead of well over 100. TEST[0] turns
this off.

### Lock and loss of lock

Lock is declared at the second sign reversal seen in tracking, one period of the dither. A
one-sided run of 8 samples or a sample with shl or shs set restarts that count, so lock needs a
loop that dithers about its lock point. The rule counts reversals, not fixed windows, because the transistor loop dithers with a
period of 10 to 18 reference cycles and a short window often holds one sign only.

| event | where | action |
|---|---|---|
| 64 one-sided samples | tracking | lock dropped, lol set, ladder again from gear 8 (masked by TEST[1]) |
| 48 one-sided samples | acquire at gear 32 | step down to gear 8 |
| 64 one-sided samples | acquire at gear 8 or 2 | restart from the v_fast preset |
| shl in 4 samples in a row | acquire or tracking | restart from the v_fast preset |
| shs in 4 samples in a row | tracking | restart from the v_fast preset |

The 64-sample rule sits far above any run of a healthy tracking loop at δ/σ from 0.13 to 0.58
(second review, case 1). shs alone does not restart an acquisition, because at the bottom of
the range gear 32 starts band 7 from D(v_mid), which can lie below 4dT/3 at 60 % duty. In
acquisition, a restart comes only after gear 32 has run its full 96 cycles and gear 8 or gear 2 a
further 128 cycles of one sign. A restart drops lock and sets lol.

### Reference out of range

A restart sets range_err when its cause shows that the band search could not succeed:

| cause | band in use | meaning |
|---|---|---|
| 64 samples of dn in acquire after the gear 32 limit | 0 | above range, the line is too slow even at v_fast |
| shl in 4 samples in a row | 0 | above range, D > 4T/3 |
| 64 one-sided samples in acquire after the gear 32 limit | 7 | below range, either sign |
| shs in 4 samples in a row in tracking | 7 | below range, D < 4dT/3 |

The sequencer then starts again from the v_fast preset and keeps retrying. range_err stays set
until lock is declared, so it clears without host action once the reference returns to range.
Lock cannot be declared while the reference stays out of range, because the detector never
reverses sign. Note that with a forced band, range_err reports the reach of that band.

## Resets

| reset | clears | keeps |
|---|---|---|
| rst_n low | everything: sequencer, search, lock flags, range_err and every register | |
| lost high | sequencer, search, lock, lol, range_err, sampler capture | BAND, ICP, DIV, TEST |

Both act at once and release through a two-stage synchroniser on clk_ctl. While either is
asserted, preset is 01 so the line runs at minimum delay and clk_ctl returns with the reference
(DR6). A written divide ratio survives a reference gap (second review, case 5).

## Registers

| address | name | bits | access | reset | description |
|---|---|---|---|---|---|
| 0 | BAND | [2:0] | write | 000 | band used while forced |
| | | [2:0] | read | 100 | band in use |
| | | [3] | read/write | 0 | force the band and skip the search |
| 1 | ICP | [1:0] | read/write | 01 | tracking current scale |
| 2 | DIV | [1:0] | read/write | 00 | output divide ratio |
| 3 | TEST | [0] | read/write | 0 | hold the tracking gear (no step-up in tracking) |
| | | [1] | read/write | 0 | mask loss of lock |
| | | [2] | read/write | 0 | release from the present vctrl |
| 4 | STATUS | [0] | read | 0 | lock |
| | | [1] | read | 1 | lol |
| | | [2] | read | 0 | range_err |
| | | [6:3] | read | 0 | sequencer state |

Addresses 5 to 7 read 0 and ignore writes. The sequencer states are 0 v_fast, 1 v_mid, 2 search,
3 acquire and 4 tracking.

### Test register

With the band forced, setting TEST[2] releases the pump from the present vctrl and skips both
presets and the search. The release happens when force and TEST[2] become set together, and at
every start after rst_n or `lost` while both are set. With TEST[0] set as well the logic starts
directly in tracking. A restart caused by a harmonic or a failed acquisition always runs both
presets, to avoid looping on a false lock.

For a step-response run, write BAND with the band in use and force set, then TEST = 111. The
logic restarts in tracking with the tracking gear held and loss of lock masked.

The module parameters BAND_RESET (4 bits, as BAND[3:0]) and TEST_RESET (3 bits) set the reset
values of those two registers. A testbench can use them to start from a known vctrl with the band
forced. Both default to 0.

## Timing

| path | rule |
|---|---|
| su, sd, shl, shs to the logic | captured on clk_ctl's falling edge (DR13). tsamp changes them 0.27 to 0.35 ns after the rising edge, so the capture has half a clk_ctl period of setup and no hold race with the rising edge |
| capture flops to the rest | half-cycle paths, rising edge after a falling edge |
| rst_n, lost | asynchronous assertion, release synchronised to each clock |
| host registers to clk_ctl | one 11-bit transfer through a request and acknowledge toggle pair, each through a two-flop synchroniser |
| status to host_clk | 10-bit snapshots the same way, renewed continuously |
| lost to host_clk | a two-flop synchroniser, so STATUS shows lock dropped while the reference is away |

For static timing, the paths from config_hold to config_ctl and from status_hold to status_host
are asynchronous, because the request toggle reaches the receiving side only after its
synchroniser and the bus has then been still for at least two receiving cycles. Constrain them
with a maximum delay of one period of the receiving clock. The inputs of megdel_sync and
megdel_reset_sync are asynchronous too.

A write reaches clk_ctl about three clk_ctl cycles plus three host_clk cycles after host_we. A
second write while one is in flight is carried by the next transfer. STATUS lags the logic by a
few cycles of each clock. Note that a write within two host_clk cycles of the release of rst_n is
lost, because the port is still in reset then.

## Verification

Run `make rtl` (scripts/rtl_check.sh). It runs the Icarus reset test (tests/rtl/reset_tb.sv), which
fails on any unknown or floating output in reset, after `lost`, after a second rst_n and while
running, and checks the reset values. It then synthesises the RTL in yosys through read_slang and
fails on any latch. tests/rtl/test_rtl_check.py runs the script in pytest, and shows that a flop
without reset and a latch are both caught.

The logic bench (benches/logic.py, the specification's "logic") runs the cocotb suite in
tests/logic/logic_cases.py around the loop model. The harness (tests/logic/harness.py) drives
clk_ctl at f_ref / 2 and advances the model one reference cycle at a time with the logic's codes.
It presents su and sd (the decision of the last reference cycle before each rising edge) and shl
and shs 0.3 ns after clk_ctl rises, and it raises `lost` after 1 µs without clk_ctl edges and
lowers it on the fourth edge after they return. While the model's line passes no edge (its bias
below v_slow after power-up), clk_ctl is held low and the model advances on the reference alone,
because clk_ctl is made from tap2. Those cycles count towards the lock time. The log gives a line
for each search step, with the samples it read, and for each change of state or gear. The bench
uses tests/cases/model_tt.json when that file exists and the hand-set tests/cases/logic_hand.json
otherwise, and prints which.

| test | case | pass condition |
|---|---|---|
| cold_start_75 to cold_start_150 | 75, 100, 125 and 150 MHz from power-up, vctrl = 0 V | lock within 200 cycles of reset release in the slowest band shorter than T at the v_mid preset's settled level, held 400 cycles, D − T within ±20 ps over the last 32 with both signs |
| cold_start_spread | delays × 0.8, 1 and 1.25 at each of those references and 40, 50 and 60 % duty | lock within 200 cycles in every case |
| below_range_half_rate | 37.5 MHz, 50 % duty (DR16) | range_err set in band 7, lock never set in 3000 cycles |
| below_range_edge | 0.97 of the lowest reachable reference, 60 % duty (DR7) | as above |
| bottom_of_reach_60 | 1.02 of the lowest reachable reference, 60 % duty, release with shs set | cold start passes in band 7 |
| below_range_both_outputs | 60 MHz, 40 % duty, the samplers given su and sd in every cycle with shl and shs clear (a line held between d·T and (1 − d)·T) | range_err set in band 7, lock never set in 3000 cycles |
| above_range_edge | 1.03 of the highest reachable reference (DR7) | range_err set in band 0, lock never set |
| reference_stopped_high, _low | 125 MHz, /4 written, reference stopped for 2 µs (DR6, case 5) | relock within 200 cycles of the restart, divide ratio /4 throughout |
| harmonic_duty_40, _60 | 150 MHz with 150 ps rms jitter on the harmonic sampling (DR4) | lock within 200 cycles, held 4000 cycles |
| harmonic_start_2t | line started at D = 2T from a forced release (DR4) | no lock at the harmonic, lock at D = T |
| case2_search_below_dt | 75 MHz, 60 % duty, every delay scaled so that band 4 at v_mid lies below d·T and band 7 still reaches T | search gives the rule's band, cold start passes |
| search_both_outputs_40 | 75 MHz, 40 % duty, every delay scaled so that band 4 at v_mid lies between 4/3·d·T and the end of the detector bench's span with both outputs, and band 7 still reaches T | search gives the rule's band, cold start passes |
| case4_band0_long_at_mid | 150 MHz, every delay scaled so that band 0 is 4 % too long at v_mid | locks in band 0, cold start passes |
| lock_hold_sigma_wide, _narrow | δ/σ = 0.13 and 0.58 at 150 MHz (case 1) | no lock drop in 100 000 cycles |
| reference_step_in_track | +1.5 % period step in tracking at 150 MHz (DR21) | D − T within ±20 ps from 60 cycles after the step on, lock held |
| test_register_holds_track | TEST = 011 and the band forced, +1 % period step (DR17) | gear stays at tracking, no lock drop |
| registers_read_back | every register | writes reach the outputs, read back, forced band applied |

The bench prints `tests`, `failures` and `below_range_flagged`. A test that does not run counts
as a failure, and a missing or unreadable result fails the bench. The planted fault
tests/faults/logic_lost_resets_div.patch lets `lost` reset the registers, and the two
reference-stop tests then fail.

### Results

Logic bench, commit 3ee2ec6, hand-set parameters (tests/cases/logic_hand.json, not measured): 21
tests, 0 failures, below_range_flagged 1. The suite took 73 s of one core.

| case | result |
|---|---|
| cold start 75 / 100 / 125 / 150 MHz | lock after 118 / 122 / 80 / 142 reference cycles |
| cold start over delays × 0.8 to × 1.25 and 40 to 60 % duty | worst 164 cycles (× 0.8, 75 MHz, 40 %) |
| 37.5 MHz, 0.97 f_low, 1.03 f_high | range_err after 280 cycles in each, lock never set |
| 1.02 f_low at 60 % duty | lock after 132 cycles in band 7 |
| reference stopped high or low for 2 µs | relock after 82 cycles, /4 kept |
| 40 % and 60 % duty at 150 MHz | lock after 150 and 122 cycles |
| start at 2T | lock at D = T after 158 cycles |
| lock hold, δ/σ 0.13 and 0.58 | no drop in 100 000 cycles, gear stepped up in 0.50 % and 0.12 % of samples |
| +1.5 % period step at 150 MHz | D − T within ±20 ps from 51 cycles on, lock held |

The same suite at commit 422de25 with the model bench's tt parameter set (tests/cases/model_tt.json,
measured at tt by the model bench, commit 248ddd5 of its branch) passed all 21 tests in 68 s.

| case | result |
|---|---|
| cold start 75 / 100 / 125 / 150 MHz | lock after 96 / 104 / 92 / 136 reference cycles |
| cold start over delays × 0.8 to × 1.25 and 40 to 60 % duty | worst 142 cycles (× 1, 150 MHz, 40 %) |
| 37.5 MHz, 0.97 f_low, 1.03 f_high | range_err after 280 cycles in each, lock never set |
| reference stopped high or low for 2 µs | relock after 94 cycles, /4 kept |
| lock hold, δ 0.67 ps, σ 5.12 ps and 1.15 ps | no drop in 100 000 cycles |
| +1.5 % period step at 150 MHz | D − T within ±20 ps from 37 cycles on, lock held |

At commit 4881835 the harness holds clk_ctl until the model's line runs, so every cold start
from power-up now includes the bias's start (37 reference cycles at 150 MHz, 18 at 75 MHz). With
the model bench's tt parameter set after the tracking current change, the suite passed all 21
tests in 80 s of one core.

| case | result |
|---|---|
| cold start 75 / 100 / 125 / 150 MHz | lock after 119 / 118 / 137 / 129 reference cycles, in bands 7 / 5 / 3 / 2 |
| cold start over delays × 0.8 to × 1.25 and 40 to 60 % duty | worst 165 cycles (× 1.25, 125 MHz, 40 %) |
| 37.5 MHz, 0.97 f_low, 1.03 f_high | range_err after 283, 288 and 345 cycles, lock never set |
| 1.02 f_low at 60 % duty | lock after 119 cycles in band 7 |
| reference stopped high or low for 2 µs | relock after 112 cycles, /4 kept |
| 40 % and 60 % duty at 150 MHz | lock after 119 cycles in band 2 in both |
| start at 2T | lock at D = T after 100 cycles |
| second review cases 2 and 4 | lock after 143 cycles in band 7 and in band 0 |
| lock hold, δ 0.73 ps, σ 5.61 ps and 1.26 ps | no drop in 100 000 cycles, gear stepped up in 0.76 % and 0.24 % of samples |
| +1.5 % period step at 150 MHz | D − T within ±20 ps from 44 cycles on, lock held |

At 150 MHz the search chooses band 2, not band 1 as the rule at v_mid gives, because the v_mid
preset settles 6 mV above v_mid, where band 2 is 40 ps shorter than T. With
tests/faults/logic_lost_resets_div.patch applied to a copy, the same suite gives 2 failures
(reference_stopped_high and _low, divide ratio lost).
