Design review
=============

The plan of Megdel was reviewed before any circuit was drawn (findings DR1 to DR9), read again
by a second review (cases 1 to 5), reviewed once more after the first transistor loop
(findings DR10 to DR21), and a third time as a built loop (DR22 to DR30). Findings from the loop's
own runs close the last table. The Megdel design review gives each finding with its worked failing case.
This table keeps the result: the failing case in short, its severity, the fix or the reason for
none, the test or run that covers it, and its status.

Severity is **high** where the plan as written fails a binding row of the specification, cannot
lock, or cannot recover, and **medium** where a row keeps too little margin or a bench shows
less than it claims. Status is **answered** where the covering test or run exists and shows the
fix at every corner it asks, **partly answered** where part of it does, and **open** where the
part that shows it is not built or not yet run. Tests and rows are named as in
signoff/megdel.toml (bench, then row or figure), cocotb cases as cases of the logic bench, and
pending items by their key in signoff/pending.

Figures quoted in the status column name the bench and the commit of the run that made them.
Where a status names no run, the row it cites is the one signoff judges in every whole run.

Plan review (DR1 to DR9)
------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 22 8 22 25 15

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR1 acquisition overshoots and hunts
     - tt, 150 MHz cold start. A 32x current overshoots by 26 to 78 ps, tracking needs 65 to 195
       cycles to walk it back, the one-sign window turns acquisition on again, and cold start
       exceeds 200 cycles.
     - high
     - Gear ladder 32, 8, 2, 1, one step down at each sign reversal the logic sees. Loss-of-lock
       windows above the worst walk-back. The model carries the sampling latency.
     - model bench, row cold_start (model.lock_cycles at 75, 100, 125 and 150 MHz, every
       corner). logic bench, cold-start cases at the same references. startup bench at tt
       (lock transient).
     - answered. The model bench's cold start with the RTL, band search included, locks
       within 173 reference cycles at every corner (worst of 75, 100, 125 and 150 MHz,
       ss_hot; row cold_start; model bench, commit 6b277dd). The transistor loop with the
       RTL locks at every corner from preset codes in 60 to 132 cycles (loop bench, settling
       part, commit d899cea), and from power-up at tt in 121.3 cycles (startup bench, commit
       6b277dd).
   * - DR2 lock parks at the fast rail
     - ss_hot, 1.14 V. Lock sits within 0.12 V of a rail, outside the pump's compliance, and
       the line gain there halves the bandwidth below 1/60.
     - high
     - dlbias is a voltage-to-current stage and the band spans vctrl 0.35 to 0.80 V. The search
       decides each band at v_mid and the loop starts there.
     - cp bench, row dr2_cp_balance (up and dn within 10 % over the window, every gear, every
       corner). bands bench, band edges at both temperatures. loop bench, vctrl_lock_v. model
       bench, Kdl at the lock point (rows bandwidth_low, bandwidth_high).
     - answered. Balance 8.0 % worst (cp bench, fs_hot, commit 25ee0b4), vctrl at lock 0.527
       to 0.625 V (loop bench, commit d899cea), and the model's line gain is measured at the
       lock point of each band, with bandwidths of 1.81 to 6.90 % of the reference over the
       corners (model bench, commit 6b277dd).
   * - DR3 tap0 and tap8 have different edges
     - tt, 150 MHz. tap0 comes from rx with fast edges, so stage 1 is off by 60 to 120 ps and
       DJ, duty, tap spacing and static phase error fail with no mismatch.
     - high
     - A replica stage before tap0 and a dummy stage after tap8, so all nine taps share one
       driver, slew and load.
     - loop bench, row dr3_tap_spacing_systematic (tt) and rows static_phase_error and dj
       (every corner). bands bench, tap_sys_150_pct and tap_sys_75_pct (every corner). taps
       bench, row tap_spacing.
     - partly answered. Systematic spacing in the locked loop 1.014 % of T/8 at tt against 1 %
       since the drawn tap load moved the loop at tt into band 2 (loop bench, settling part,
       run of commit 5a048f9; pending dr3_tap_spacing_systematic), 0.87 to 1.05 % at the other
       corners, and at most 0.994 % in the bands bench at every corner and both temperatures
       (commit d50bc29). With mismatch the taps bench's worst stage over 30 samples at tt is
       1.67 % of T/8 (row tap_spacing, run of commit 5a048f9).
   * - DR4 harmonic detector samples taps on their edges
     - Steady lock at 150 MHz. Taps sampled on their own edges read as harmonic lock, raise
       loss of lock and pick wrong bands. At 40 % duty a level check flags every correct lock.
     - high
     - tsamp, samplers clocked by clk_ctl itself. The harmonic bits come from rising edges
       only, using taps at least T/8 from the sampling instant.
     - cells bench, row tsamp_samples (every corner). logic bench, harmonic cases with sampling
       jitter at 40 and 60 % duty and a forced start at 2T.
     - answered. The samplers read right at every corner with no glitch (cells bench, rows
       tsamp_samples and tsamp_glitches). The logic bench's harmonic cases at 40 and 60 %
       duty with 150 ps sampling jitter lock in 119 cycles and hold 4000, and the forced
       start at 2T locks at D = T (commit 4881835).
   * - DR5 detector reset rule inverted
     - pd bench, 2 ps offset. A reset that releases after the latches' set loses the pulse, and
       one that asserts before the set makes it shorter than T/2.
     - high
     - The reset releases at least 30 ps before the set and asserts at least 30 ps after it, at
       every corner.
     - pd bench, rows dr5_reset_release, dr5_reset_assert, pd_sign and pd_width_min (every
       corner).
     - answered. The reset is enabled by NOR(nrf, y), where y marks one input low for its own
       delay, so near a tie it waits for the core's regeneration and at large offsets it
       follows the later fall (doc/failures/pd-reset-60-duty-sharp-taps.md). On the drawn
       detector's extracted netlist the release margin is 56.2 ps worst (ff_cold) and the
       assertion margin 60.4 ps worst (sf_hot) at 2 ps offsets, and no reset is lost at any
       corner, ss_cold included (pd bench on signoff/pd.toml, commit 64c8455). The system
       configuration loses no reset at any corner (pd bench, row pd_reset_kept, commits fd6a313
       and 64c8455).
   * - DR6 the logic's clock comes from the line it controls
     - Power-up with vctrl at 0 V, or a reference stopped high. The line is dead, so clk_ctl
       is dead and the logic never presets, and a held dn pulse drains vctrl while lock shows.
     - high
     - rst_n and the clock-loss cell cklos act asynchronously (preset to minimum delay, logic
       reset, lock cleared, lol set). The vctrl clamps keep the line running.
     - startup bench at tt, row dr6_startup_vctrl_zero (supply ramp, no initial conditions).
       cells bench, rows cklos_time_low, cklos_time_high, cklos_no_false_loss and
       cklos_recover (every corner). logic bench, reference stopped high and low for 2 us and
       restored.
     - partly answered. The start-up bench locks from a supply ramp with no initial
       condition at tt (locked_from_0v = 1), the clock-loss rows hold at every corner, and
       the logic bench relocks after the reference is stopped high or low for 2 us in 112
       cycles with /4 kept. The transistor case of the reference stop is not built (pending
       fault_ref_stop).
   * - DR7 nothing holds vctrl inside the benched window
     - A reference 3 % below f_low at ff_cold. Acquisition pulls vctrl out of the benched
       range, lock is set at an unmeasured point, and past 1.5T the detector's sign inverts.
     - high
     - The pump stops up at v_slow and dn at v_fast. The bands bench measures D at those
       clamps and the model's D(v) ends there.
     - cp bench, rows dr7_clamp_low and dr7_clamp_high (every corner). logic bench, cases at
       0.97 f_low (60 % duty) and 1.03 f_high (range_err set, lock never set).
     - partly answered. The clamps hold within their rows at every corner (cp bench), and
       the logic bench flags 0.97 f_low at 60 % duty and 1.03 f_high with range_err and no
       lock. The transistor cases are not built (pending fault_range_edges).
   * - DR8 bandwidth window not budgeted over the range
     - tt, 75 MHz. With a pump current inverse to the band delay the bandwidth reaches 5.7 to
       8.8 % of f_ref, and at 150 MHz on the flat part of the tuning curve it falls below 1/60.
     - high
     - Tracking current I_track(b) proportional to D_mid(b)^-1.5, fitted to sigma(T) from
       .noise, scaled by icp.
     - model bench, rows bandwidth_low and bandwidth_high (75, 100, 125 and 150 MHz, every
       corner). cp bench, rows cp_track_b0 and cp_track_b7. Fault
       tests/faults/lf_fifth_unit.patch must fail bandwidth_low, and fault
       tests/faults/cp_track_bits_swapped.patch must fail bandwidth_low (fs_hot, 1.07 %).
     - answered. The tracking DAC is 1.69 times the plan's current, for the jitter measured
       at the detector on the sharpened stage (doc/failures/cp-track-step-jitter.md). The
       bandwidth lies between 1.91 % (sf_hot) and 7.00 % (ff_cold) of the reference at every
       corner (model bench, whole sign-off run of commit 21ab4c9), and cp_track_b0, cp_track_b7
       and cp_icp_x4 hold at every corner (cp bench, same run). In that run's faults check,
       tests/faults/cp_track_bits_swapped.patch failed bandwidth_low. Under
       tests/faults/lf_fifth_unit.patch the least bandwidth fell to 1.51 % at sf_hot, but the
       model bench stopped at ss_hot, where the faulty loop never locked at 150 MHz, before
       printing its figures, so that fault was not counted. The bench now prints every figure
       it measured (commit 71d05c0).
   * - DR9 starving-device mismatch spends the tap-spacing budget
     - taps bench, 30 samples. With L = 0.26 um the spacing sigma is about 1.2 %, and the 4 %
       row fails in about one run in five.
     - high
     - L = 0.52 um in the starving devices. Budget 1 % systematic plus 4.3 times at most 0.65 %
       random.
     - taps bench, rows tap_spacing and tap_spacing_stretch (30 samples).
     - answered. Over 30 mismatch samples at tt the worst stage spacing is 1.67 % of T/8
       against 4 % and the 2 % stretch row (taps bench, run of commit 5a048f9), with a
       per-stage sigma of 0.64 % pooled (taps bench, commit b7829a0).

Second review (cases 1 to 5)
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 22 8 22 25 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1 loss of lock from ordinary dither
     - In tracking the detector's sign is close to random, so one sign for just over the
       ladder's walk-back (8 samples) trips every millisecond or sooner and restarts the ladder.
     - high
     - Loss of lock needs 64 one-sided clk_ctl samples in track, kept apart from the ladder's
       limit.
     - logic bench, lock hold of at least 1e5 reference cycles with sigma at both ends of the
       permitted delta/sigma (0.13 and 0.58).
     - answered. The logic bench holds lock for 100 000 reference cycles with sigma at both
       ends of the permitted delta/sigma, with no drop (commit 4881835).
   * - 2 harmonic detector blind below d T
     - Rising-edge latches read every D < T alike, so at 75 MHz on fast silicon the first
       search step can sit below d T and the search rejects a legal reference.
     - high
     - tsamp also takes tap0's level at tap6's rising edge (shs). High, with shl clear, reads
       too short for every D below 4dT/3.
     - cells bench, row tsamp_samples (shl and shs read 00 at T, 01 at 0.5T, 11 at 1.5T).
       logic bench, case 2.
     - answered. The sampler reads right at every corner, and the logic bench's case 2 locks
       after 143 cycles (commit 4881835).
   * - 3 top gear too weak for the cold-start budget
     - Gear 32 as 32 times band 7's tracking current is 3.2 uA, and the 75 MHz acquisition
       takes about 195 cycles.
     - high
     - Acquisition gears are fixed currents (10, 2.6 and 0.64 uA) in every band. Only the
       tracking gear follows the band.
     - cp bench, rows cp_gear32, cp_gear8 and cp_gear2 (every corner). model bench, row
       cold_start at 75 MHz in band 7.
     - answered. The gears hold their rows at every corner (cp bench), and the cold start at
       75 MHz in band 7 locks within the budget at every corner (model bench, row
       cold_start, commit 6b277dd).
   * - 4 band 0 at v_mid rejects a legal 150 MHz reference
     - On slow, hot silicon D_mid(0) can exceed 6.67 ns while D_min(0) does not, so the search
       reports above range.
     - high
     - Band 0 still too long at v_mid is released in band 0 all the same. The line is sized so
       that D_mid(0) < T.
     - bands bench, row band0_mid_below_t (every corner, both temperatures). logic bench,
       case 4.
     - answered. D_mid(0) is 6.25 ns worst (ss_hot, -40 C; bands bench, commit d50bc29)
       against 6.667 ns, and the logic bench's case 4 releases in band 0 and locks after 143
       cycles (commit 4881835).
   * - 5 a reference loss resets the divide ratio
     - After a 2 us reference gap a system set up for /4 gets /1, because `lost` resets the
       logic.
     - medium
     - `lost` resets only the sequencer, the search and the lock flags. rst_n also resets div,
       icp and the forced band.
     - logic bench, reference stopped for 2 us with /4 written. Fault
       tests/faults/logic_lost_resets_div.patch must fail logic_failures.
     - answered. The logic bench keeps a written /4 through a 2 us reference stop (commit
       4881835), and the planted fault tests/faults/logic_lost_resets_div.patch fails
       logic_failures with 2 failed cases.

Review of the first loop and the next stages (DR10 to DR21)
-----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 22 8 22 25 15

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR10 detector input mismatch exceeds the static phase error row
     - Band-7 edges at 75 MHz. One sigma of the minimum tap input's threshold moves the
       decision by 19 ps, about 27 ps for two inputs, against the plan's 2 ps.
     - high
     - The standard tap input grows to about 15 times the old area (longer L), tload with it,
       and the band capacitors are re-tuned. The detector and combiner join the mismatch run.
     - pd bench, figure decision_offset_ps and its mismatch samples at tt (worst within 15 ps).
       taps bench, mismatch rows for the detector's offset and the duty (later stage).
     - partly answered. Every tap input is the standard one (2.8 um2). Over 30 mismatch
       samples at tt the drawn detector's decision offset is 19.2 ps worst at 150 MHz and
       32.7 ps at 75 MHz against 15 ps (make taps-pd, outside CI, commit b7829a0; pending
       dr10_pd_mismatch). The 600 MHz duty over 30 samples (make taps-duty) has not been run
       on the present deck; 10 samples of an earlier one gave 47.79 to 50.99 % (pending
       dr10_duty_mismatch).
   * - DR11 band bits are the band capacitors' return
     - fs_hot, band 7, 75 MHz, bits from sg13g2_buf_2 through 21 fF. The bit lines ripple 40
       to 69 mV and the systematic spacing rises from 0.29 % to 1.53 %.
     - medium
     - Each stage drives its own band capacitors from local bit inverters on the analog supply.
       Benches drive the bits through the logic's own output cell.
     - bands bench, tap_sys_150_pct and tap_sys_75_pct, each within 1 % at every corner.
     - answered. With local bit inverters and the bits driven by sg13g2_buf_2, the
       systematic spacing is at most 0.994 % of T/8 at 150 MHz and 0.853 % at 75 MHz at
       every corner and both temperatures (bands bench, commit d50bc29).
   * - DR12 detector bench drives both rates with one band's edges
     - The pd bench feeds every condition through a band-3 stage, while at 75 MHz the line
       runs in band 6 or 7 with edges 2.7 times slower.
     - medium
     - Band 7 edges at 75 MHz and band 0 to 2 edges at 150 MHz, each at the corner's lock
       vctrl found in the deck.
     - pd bench, rows pd_sign, pd_width_min, pd_width_max, dr5_reset_release,
       dr5_reset_assert and the small_* figures (every corner).
     - answered. The pd bench drives 75 MHz with band 7 edges and 150 MHz with the band the
       search chooses, at the corner's lock vctrl, and every pd row holds at every corner
       (commit c98b08a).
   * - DR13 samplers change on the edge that clocks the logic
     - fs_hot. su and sd change 266 to 345 ps after clk_ctl rises, so logic capturing them on
       that edge behind a clock tree of similar delay has a hold race that timing misses.
     - high
     - The logic captures su, sd, shl and shs on clk_ctl's falling edge. The flow's
       constraints take the samplers' timing as input delays.
     - cells bench, tsamp_clk_q_min_ps and tsamp_clk_q_max_ps (every corner). flow, row
       logic_hold_slack with those input delays (later stage). loop bench with the RTL.
     - answered. The logic captures on clk_ctl's falling edge, and the samplers' outputs
       settle 175 to 400 ps after its rising edge (cells bench, tsamp_clk_q figures, commit
       44e734d). The flow times them as input delays of 0.16 to 0.43 ns on the falling edge
       with a 5 % derate at 125 MHz: worst setup slack 0.4275 ns and hold slack 0.114 ns over
       the slow and fast corners (flow bench, run of commit 5a048f9).
   * - DR14 start-up run and reference drive claim more than they show
     - The loop bench starts from an operating point with vctrl forced to 0 V, so cklos and
       the bias are already running, and ref_in has ideal 100 ps edges.
     - medium
     - Ramp the supply from 0 V with no initial conditions. Drive ref_in through about 1 kOhm
       with 1 ns edges in every bench.
     - startup bench at tt (row dr6_startup_vctrl_zero). The reference source of every bench.
     - answered. Every bench drives ref_in through 1 kOhm with 1 ns edges, and the start-up
       bench ramps both supplies from 0 V with no initial condition, locking at tt (commit
       6b277dd).
   * - DR15 sign-off loop runs do not fit CI
     - The core simulates 25 to 28 ns a minute. One transient per corner needs 86 to 104
       minutes at ss_hot, and five corners 370 to 450 CPU-minutes.
     - high
     - The loop bench runs its parts side by side from known states (settling from preset
       codes with a phase error, the step and the 200-step window from a lock point).
     - loop bench, settling, step and window parts. The CI duration and each bench's
       CPU-minutes, stated in the README. Pending loop_window_step until the window part runs.
     - partly answered. The loop bench runs its settling part, then the output and step
       parts side by side from the settling part's lock point; a corner takes 39 to 48
       CPU-minutes with the step part on a 33 ps grid, and the whole CI run of commit 5a048f9,
       with the taps, noise and flow benches added, took 60.3 minutes on 8 cores against 60
       (pending ci_budget).
   * - DR16 a reference well below range is never flagged
     - tt, 37.5 MHz. Band 7's D(v_mid) lies below d T, the detector says dn every cycle,
       vctrl sits at the v_fast clamp, neither range rule applies and range_err stays clear.
     - high
     - Below range when band 7 stays one-sided in either sign, or shs stays set, beyond the
       longest legal acquisition (above range mirrored with shl in band 0). The model's
       detector covers D from 0.4T to 1.6T at 40, 50 and 60 % duty.
     - logic bench, row below_range and the below-range cases at 37.5 MHz (50 % duty) and
       0.97 f_low (60 % duty).
     - answered. The logic bench flags 37.5 MHz at 50 % duty and 0.97 of the lowest
       reachable reference at 60 % duty with range_err after 283 and 288 cycles, lock never
       set (row below_range, commit 4881835).
   * - DR17 step match not measurable as defined
     - A +1 % step is one-sided for 126 to 167 cycles, so the 64-sample loss-of-lock rule
       restarts the ladder. The pump adds 117 to 217 aC a cycle one way, which the model lacks.
     - high
     - A test register holds the tracking gear and masks loss of lock. The model carries the
       signed charge per cycle from up-only and dn-only trains.
     - loop bench, step part, row step_match (every corner). cp bench, signed charge figures
       from up-only and dn-only trains.
     - answered. The test register holds the tracking gear and masks loss of lock, and the
       model carries the signed charge per cycle. With the step part on a 33 ps maximum step
       (a 50 ps grid placed the edges to within 5 ps, doc/failures/loop-step-alternating-ff-cold.md)
       step_match is 13.6 % at tt, 19.5 % at ss_hot, 2.3 % at ff_cold, 13.2 % at sf_hot and
       7.3 % at fs_hot (loop bench, step part, run of commit 5a048f9).
   * - DR18 drawn detector's offset row and fault
     - The locked row rejects a wrong decision at 2 ps, so a 3 ps layout-offset row would pass
       a failing layout, and a fault that moves a wire to another metal changes no decision.
     - medium
     - An own row on the extracted detector's decision offset within 1 ps (bisection, every
       corner and duty), and a planted layout fault that moves the decision.
     - signoff/pd.toml (kind analog): the locked row pd_extracted_sign and the own rows
       dr10_decision_offset_low and dr10_decision_offset_high (six bisections a corner: 150 and
       75 MHz at 40, 50 and 60 % duty), and the planted fault pd_layout_missing_gate_via.
     - answered. With every cell of the pd bench drawn (the detector, and the delay stage,
       line bias, bias levels and tap load that drive it), the decision offset lies between
       -0.33 (ss_hot) and -0.11 ps (ff_cold) at every corner, rate and duty, with no wrong decision (pd bench
       on signoff/pd.toml, run of commit 5a048f9). The planted fault is the review's missing
       contact: the script leaves out the gate via of one latch device, that gate floats, and
       LVS catches it.
   * - DR19 cold-start budget undercounts, lock windows lack the bias lag
     - Counted from the control rules the budget is 192 of 200 cycles, not 158. The
       transistors' 10 to 18 cycle dither comes from a 10 to 16 ns bias lag that the model
       lacks.
     - medium
     - Recount the budget. The model carries the bias lag measured at each corner. Lock is
       declared on counted sign reversals or on windows sized from the transistor dither.
     - model bench, row cold_start. startup bench at tt, own row comparing the model's
       release-to-lock count with the transistors'. logic bench, cold-start cases.
     - partly answered. The model carries the bias lag and the bias's start after power-up,
       both measured at each corner, and the start-up stall of ibias and the preset is mended
       (17 ns at tt). cold_start holds at every corner. Since the tap load was drawn the
       start-up bench at tt counts 131 cycles on transistors against 89 in the model
       (lock_match_pct 32.2 %, run of commit 5a048f9; 13.8 % in the run of commit 238b1d6;
       pending dr19_startup_model_match).
   * - DR20 reset margins in the metastable region
     - tt, ss_hot, ff_cold. The set delay grows 20 to 58 ps each time the offset halves, so the
       assertion margin is 8 to 27 ps at 1 ps and negative at 0.5 ps (down to -50 ps).
     - medium
     - Extend the sweep down to 0.1 ps and show one output, no pulse lost and none carried on.
       Mend the regeneration or the assertion delay if a pulse is lost or runs on.
     - pd bench, small_wrong_decisions, small_lost_pulses, small_reset_release_margin_ps and
       small_reset_assert_margin_ps with their rows (every corner).
     - answered. The pd bench sweeps down to 0.1 ps at 150 and 75 MHz with one output only,
       no pulse lost and none carried on at every corner (rows dr20_small_sign,
       dr20_small_lost, dr20_small_carried; commit c98b08a), and so does the drawn detector's
       extracted netlist (pd bench on signoff/pd.toml, commit b917eaa; sub-picosecond release
       margin 125.5 ps worst, ff_cold). The sub-picosecond assertion margin is printed as a
       stretch figure: on the extracted netlist it is -9.3 ps at tt, -281.6 ps at ss_hot and
       -194.1 ps at sf_hot (commit b917eaa).
   * - DR21 a disturbance that moves the lock point drops lock
     - tt, 150 MHz, locked. A supply step of tens of mV or a 1 to 2 % reference step moves the
       lock point by 100 to 140 ps, tracking slews 0.5 ps a cycle, and lock returns after 180
       to 195 cycles.
     - medium
     - In track, a one-sided run of about 16 samples steps up one gear without dropping lock,
       and each reversal steps down again. The line's supply sensitivity is printed.
     - model bench, disturbance rows (supply step and reference step, every corner) and the
       supply sensitivity. logic bench, +1.5 % reference step in track. loop bench,
       disturbance at tt on transistors.
     - answered. In track the logic steps up one gear after a one-sided run and down at each
       reversal, keeping lock. After a supply or reference step that moves the lock point by
       100 ps, the model is back within 20 ps after at most 50 cycles with no lock drop at
       every corner (model bench). The transistor loop at tt took 28 and 37 cycles with lock
       held (loop bench, disturbance part, commit 5d122fc).

Review of the built loop (DR22 to DR25, DR29)
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 22 8 22 25 15

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR22 detector offset under mismatch set by the slow tap edge
     - tt, 30 samples. The drawn detector's decision offset reaches 32.7 ps at 75 MHz (sigma
       11.9 ps) behind tap edges of 0.41 mV/ps at VDD/2.
     - high
     - The stage's inner nodes carry the starved ramps and the band, and unstarved sharpeners
       and a tap driver give every tap a sharp edge.
     - bands bench, tap_slope_75_mv_ps (row tap_edge_slope, at least 1.1 mV/ps, every corner
       and both temperatures). make taps-pd, decision offset over 30 samples at 75 and 150 MHz
       (outside CI).
     - partly answered. The tap edge rises at 5.5 to 7.4 mV/ps at VDD/2 at 75 MHz at every
       corner and both temperatures (bands bench, commits 0a30cdc and 24db7d6). The detector's
       offset over 30 samples is 10.35 ps worst at 75 MHz and
       9.64 ps at 150 MHz (sigma 4.38 and 4.26 ps; make taps-pd, commit 60022d9), against
       32.7 and 19.2 ps before.
   * - DR23 the line shrinks each tap's high time, and the combiner turns it into jitter
     - ss_hot, locked at 150 MHz. Tap duty falls from 47.5 % at tap0 to 33.5 % at tap7, and the
       combiner's odd-tap falling edges give about 30 ps of branch-to-branch delay.
     - high
     - Each stage passes one NMOS-starved and one PMOS-starved ramp on either edge, so rise and
       fall delays match. The combiner times every output edge from a tap's rising edge (window
       gates with the starting device at the gate output). The cells bench drives the output
       path with the locked line's own taps.
     - loop bench, tap_duty_min_pct and tap_duty_max_pct (rows tap_duty_low and tap_duty_high,
       every tap, every corner), dj_pp_ps (rows dj and dj_own). cells bench,
       comb_fall_sensitivity_ps (row comb_fall_sensitivity), comb_skew_ps and the duty rows.
     - answered. In the locked loop each tap's duty lies within 48.34 to 50.32 % at every corner
       (loop bench, settling part, whole sign-off run of commit 21ab4c9), against 33.5 % before,
       and DJ is 6.9 to 12.7 ps (ff_cold worst) against 19.7 to 52.0 ps. The cells bench locks
       its own line at every corner, and the new combiner's falling-edge sensitivity is 0.11 to
       0.19 ps against the own row's 3 ps, once both duties of the ideal-tap combiner share
       every time step (cells bench, same run; doc/failures/cells-comb-sensitivity-time-step.md
       and doc/failures/cells-line-lock-ss-hot.md).
   * - DR24 output figures from a loop that is not locked
     - tt and ss_hot. The output part starts the whole core from a lock point found on a core
       with other tap loads, and reads DJ, duty and power 5.5 and 12.5 ps off lock.
     - high
     - The settling and step parts keep the combiner itself and drop only what its output
       drives. The output figures are printed only from a window in which the same run holds
       lock, and the bench fails otherwise.
     - loop bench, output_locked and output_lock_flag, and its unit tests (an unlocked window
       refuses the output figures).
     - answered. The output part's window is locked at every corner, with \|D - T\| at most
       13.3 ps (loop bench, settling and output parts at the five corners, commits b09b5fe to
       308c8dc, and the whole sign-off run of commit e247b0f), and the bench exits non-zero on an unlocked window in every mode.
   * - DR25 stage 0 short
     - Locked, every corner. The stage from tap0 to tap1 is 8.5 ps (tt) short of T/8.
     - medium
     - The tap driver is unstarved, so tap0's heavier load and the bias-line kicks of the
       replica and stage 8 move tap0's edge by little.
     - loop bench, tap_sys_pct (row dr3_tap_spacing_systematic at tt, printed at every corner).
       bands bench, tap_sys_150_pct and tap_sys_75_pct.
     - answered. The locked loop's largest systematic stage error is 0.26 to 0.53 % of T/8 at
       every corner (tt 0.30 %, loop bench, whole sign-off run of commit e247b0f), and stage 0 is 0.3 %
       short at tt, against 1.014 % before.
   * - DR29 the detector fails inside the range at ss_cold
     - 1.14 V, -40 C, ss. The schematic's reset assertion margin is -47 ps (150 MHz) and -83 ps
       (75 MHz), and the shortest pulse 48.98 % of T.
     - medium
     - An assertion delay that tracks the core's regeneration at cold, shown on the extracted
       cell.
     - signoff/pd.toml, corner ss_cold, rows pd_drawn_reset_assert, pd_drawn_reset_release and
       pd_drawn_width_min on the drawn cell.
     - answered. On the drawn cell at ss_cold the release margin is 86.3 ps, the assertion
       margin 135.9 ps and the shortest reset 338 ps, and no reset is lost, also at 60 % duty
       with 1 and 2 ns offsets (pd bench on signoff/pd.toml, commit 64c8455, which ended
       SIGNOFF PASS). The reset enable NOR(nrf, y) waits for one input's own delay near a tie,
       which tracks the core's regeneration at cold (doc/failures/pd-reset-60-duty-sharp-taps.md).
       A replica of the core's regeneration as the assertion delay was drawn and dropped earlier
       (doc/failures/pd-ss-cold-assert.md).

Review of the built loop, open findings (DR26 to DR28, DR30), and findings from runs
------------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 22 8 22 25 15

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR26 below-range reference with no detector pulse never flagged
     - tt at 39 to 42 MHz, 50 % duty: band 7 starts near D/T 0.45 with no detector pulse, so
       the stall and failure rules, which need one repeated sign, never fire.
     - high
     - Not built: in acquisition, shs held set or no sample for a bounded count ends with
       range_err.
     - logic bench, below_range_half_rate and below_range_edge (37.5 MHz lands where the
       detector fires).
     - open.
   * - DR27 stale model parameters, and the model's band not the logic's
     - The logic and noise benches read committed parameter sets; the model picks its band at
       v_mid, the logic where the preset settles.
     - medium
     - Not built: every bench that runs the model measures its parameters in the same run.
     - model, logic and noise benches.
     - open. The committed sets are the model bench's runs of commit b3472ab at every corner
       (their detector widths had predated the detector's reset enable); the logic and noise
       benches still read committed sets.
   * - DR28 cold start in the model counts short
     - tt: transistors 131 cycles to the lock flag, the model 89; ss_hot over 200 once the
       shortfall is added.
     - high
     - Not built: model the start-up terms, then shorten the acquisition.
     - model bench, cold_start (40, 50 and 60 % duty at every reference and corner); startup
       bench, dr19_startup_model_match.
     - open. megdel:spec:cold_start on the pending list.
   * - DR30 a 50 mV supply step at the hot corners stays out of the 20 ps band too long
     - Model with the RTL, tt and the hot corners: 78 to 97 cycles at or above 20 ps.
     - medium
     - Not built: a boost that reaches a faster gear, or a supply-compensated bias.
     - model bench, dr21 rows (a 1.5 % lock-point shift, not 50 mV).
     - open.
   * - Search at 40 % duty
     - ff_cold, 75 MHz: band 4 at 0.55 T reads too long.
     - high
     - shs also reads tap6 low at tap0's rise; su with sd is a sign.
     - startup_low rows.
     - answered: lock after 120.8 cycles (commit b55d346).
