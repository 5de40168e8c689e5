# Band search misread the line at 40 % duty between d T and (1 - d) T

**Seen:** ff_cold, 75 MHz, 40 % reference duty, cold start. The search's first trial, band 4 at
v_mid, read too long, bit 2 was cleared and the search ended in band 3, which cannot reach T.
The loop model with the RTL (model bench at ff_cold, commit b3472ab) read su and sd set together
in all three samples with shl and shs clear, tied three votes to three, and gave no lock flag
within 400 reference cycles. On transistors (bench startup_low at ff_cold, commit b3472ab, and
again with the capture rule below alone) band 4 sat at 0.55 T and tsamp gave sd alone with shl
and shs clear in every sample; the search ended in band 3 and no lock flag came within 260
reference cycles (33.4 CPU-minutes). Every other reference and duty in the model locked in the
band the search's rule gives.

**Cause:** Below 50 % duty, for D between d·T and (1 − d)·T after a tap0 edge, tap0 falls before
tap8 rises. Both detector inputs are then low, the detector re-arms, and each input wins its own
edge. Where tap8's pulse ends more than the reset's delay before tap0 rises, the clk_ctl edge
(about D/4 after tap0) finds only tap0's own dn pulse; where it ends later, the up pulse is carried
past tap0's rise and the edge finds both. Neither is the line's sign. shs (tap0's level at tap6's
rise) reads too short only below 4/3·d·T, 0.53 T at 40 % duty, which left 0.53 T to 0.6 T
uncovered, and megdel_capture turned su and sd set together into no sign at all (up = su & ~sd,
dn = sd & ~su), so the acquisition's stall and failure rules could not run there either. The
model's detector returned one net sign a cycle, so the logic around the model never saw su and sd
together and every model case passed.

**Fix:** tsamp's shs is also set when tap6 was low at tap0's rise (a mirror of its tap0 flip-flop,
clocked by a buffer of the tap0 input's output, with weak keepers on both flip-flops' held nodes:
without them the cells bench found no operating point at ff_cold after its first run), so it reads
D below 4/3·max(d, 1 − d)·T too short:
0.8 T at 40 and 60 % duty, 0.67 T at 50 %, which covers the whole span from d·T to (1 − d)·T. At
lock (D = T) tap6 is high at tap0's rise for any duty above 25 %. megdel_capture reads su and sd set
together as up (too short) while shl is clear and as dn while shl is set, so a line held in that
span (a reference below range at 40 % duty) still ends with range_err. The model's parameter sets
keep the detector bench's points with both outputs (detector.both), and the model gives the
samplers su and sd set together there and computes the new shs. With both changes the search ends
in band 7 at ff_cold, 75 MHz, 40 %: lock flag after 120.8 reference cycles on transistors
(startup_low) and 116 in the model (whole sign-off run of commit b55d346).

**Shown by:** bench startup_low at ff_cold (rows startup_low_duty_locked and
startup_low_duty_cycles); model bench at every corner (cold start at 40, 50 and 60 % duty, every
reference); logic bench cases search_both_outputs_40 and below_range_both_outputs (the second
fails on the capture before the fix); cells bench samplers (shs at D = T, 0.5 T, 1.5 T and tap6's
turn, unchanged).
