# Megdel control logic: the rules the RTL is to keep

The control logic (rtl/, SystemVerilog, clocked by clk_ctl = tap2 / 2) is not built yet; it is
the next issue's work and stands on signoff/pending. Until then the loop benches run a
behavioural sequencer (benches/common/seq_beh.v), a bench stand-in that makes only the sequence
the loop bench needs. This page holds the rules the RTL is to keep: the plan's (architecture,
section "Control logic") and those the second review of the plan added. Each rule added by a
review case names the case; each such case is also a row of signoff/pending until a test of
the RTL shows it.

## Inputs and outputs
- From the analog core (doc/blocks.md): clk_ctl; su, sd (up and dn sampled on clk_ctl's
  rising edge); shl, shs (the harmonic detector's bits, sampled on the same edge); lost
  (cklos, asynchronous).
- To the core: preset[1:0], gear[1:0], band[2:0], icp[1:0], div[1:0]. Out: lock, lol,
  range_err.

## Sequence
reset -> preset v_fast -> band search (vctrl held at v_mid) -> release from v_mid with gear 32
-> one gear down (32, 8, 2, 1) at each sign reversal seen -> track -> lock.

- The v_fast preset lasts until vctrl has settled from any start, power-up with vctrl at 0 V
  included (the pump's preset slews about 12 mV/ns: 8 clk_ctl cycles at 150 MHz), and the
  v_mid preset until it has settled again; a release with the line outside the detector's
  capture range (d T < D < (2 - d) T) gives signs that step the ladder down on nothing
  (doc/failures/loop-released-outside-capture.md).
- Acquisition gears are fixed currents, 10, 2.6 and 0.64 uA, independent of the band; only
  the tracking current follows the band, I_track(b) proportional to D_mid(b)^-1.5, scaled by
  icp (second review, case 3). The pump implements this (analog/cp.sp).
- Sign latency: the logic acts on a sample no more than 4 reference cycles old (second review,
  case 3); the ladder budget is recomputed from that in the model.

## Band search
Three successive-approximation steps with vctrl at v_mid; each settles one clk_ctl cycle and
counts up against dn samples over three. The slowest band with D(v_mid) < T is kept.
- Harmonic override: shl = 1 (D > 4T/3) reads too long; shs = 1 with shl = 0 (tap0 still high
  at tap6's rising edge: D < 4dT/3, covering every D below the detector's d T blind edge)
  reads too short (second review, case 2: rising-edge latches alone read the same for every
  D < T).
- Band 0 still too long at v_mid: the loop is released in band 0 all the same. Above range is
  reported only if dn stays one-sided beyond the longest legal acquisition with vctrl at the
  v_fast clamp (second review, case 4: on slow silicon D_mid(0) may exceed T while D_min(0)
  does not).
- Band 7 and the detector one-sided beyond the longest legal acquisition with vctrl at the
  v_slow clamp: below range. Either sets range_err and keeps lock low.

## Lock and loss of lock
- Lock: both signs in each of two successive windows of 4 clk_ctl cycles, in track.
  Open for the RTL: in the transistor loop (loop bench, sign-off run of commit bccb1dd, the
  detector's pulses read cycle by cycle around the lock flag) the noise-free dither in track runs
  5-9 reference cycles one way (period about 15 cycles, 7-8 clk_ctl samples) at tt, ff_cold,
  sf_hot and fs_hot, so a window of 4 samples often holds one sign and the flag's time depends on
  where the windows fall (fs_hot: 748 ns in that run; 1468 ns in the run of commit 8d74e93, whose
  line was within 3 ps of T from ~750 ns on). The RTL should size each window to at least one dither period from
  the model, and the cold-start budget must count those windows.
- Loss of lock in track needs a one-sided run of 64 clk_ctl samples, separate from and far
  above the ladder's walk-back limit, so that the near-random signs of a healthy tracking loop
  (delta/sigma 0.13 to 0.58) do not trip it (second review, case 1). It restarts the ladder at
  gear 8. A harmonic mismatch, or one sign at gear 8 beyond the worst acquisition, restarts
  from preset.

## Resets
- rst_n and cklos's lost act asynchronously: preset to v_fast, lock cleared, lol set.
- lost resets only the sequencer, the search and the lock flags. div, icp and a forced band are
  reset by rst_n alone, so a written divide ratio survives a reference gap (second review,
  case 5).

## Registers
band (read back, with force), icp (default 01), div (/1, /2, /4), status; written through a
port synchronised into the clk_ctl domain.
