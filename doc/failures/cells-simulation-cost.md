# cells: the digital-style cells made the loop bench too slow

**Cause.** ngspice pays one PSP evaluation per MOS instance. The digital-style cells
were drawn gate by gate with keepers, followers and delay chains, which added up to
the larger part of the core's ~1130 instances: tsamp 113, omux 80, comb 76,
cklos 22 (tspc 15 x3, obuf 4). The loop bench then could not run at five corners
inside the CI time.

**Fix (same ports, functions and bench figures).**
- comb 76 -> 44: the even taps drive the stack pair straight from the standard
  input inverter, the odd taps through one inverter H (the parity stage); the F/G
  followers are gone. N- and P-times are still matched separately (see
  comb-skew-corners.md): the even input inverter's fall, loaded by the stack
  pair, stands in for the odd input fall plus the NMOS stack; H's weak PMOS
  (0.4 um) rise stands in for the PMOS stack. NMOS stack 1.5 um.
- omux 80 -> 44: two TSPC flip-flops clocked by w = NOR(d1, d2, d4) (the all-low
  window), each with its output inverter and a weak keeper; no latches, no
  decoder; a two-level transmission-gate tree and a two-inverter buffer.
- tsamp 113 -> 70: the edge pulses are built into the shl latch (two-PMOS stacks
  gated by the tap's inverted level and its delayed copy); the four clk flip-flops
  share one stage-2 foot; C is a negative-edge TSPC flip-flop clocked by t6b; no
  followers, no keepers (hold checked, below).
- cklos 22 -> 13: a two-NMOS discharge stack gated by clk and by a slow inverted
  copy of it stands in for the delay chain, the NAND and the pulse inverter.
  The charging PMOS went from l=56u to 49u: the new stack added about 12 % to the
  timeout at every corner.

**First cuts that failed (scratch runs under /tmp/dig2, ngspice on the kit).**
- omux with the flip-flops clocked by d4, switching in the all-high window:
  `cells` at tt gave runt_count = 1. The chain deck (/tmp/dig2/tb_chain.sp) showed a
  368 ps high phase at /4 -> /1: d4 rises 450 ps after d1, so the first high phase
  after the switch is T1/2 minus two divider delays. Fix: clock by the all-low
  window, as before; the chain deck then showed no short phase at tt or ss_hot.
- tsamp latch set pulse too short: `cells` at tt gave shl_D15 = 0. The set stack
  pulled lat to 0.6 V in a 150 ps pulse and the latch fell back. With the latch
  NMOS at 0.2/1 um the set worked at tt but the clear was incomplete at ss_hot
  (lat only down to 0.42 V). Fix: longer pulses (delay-copy PMOS 0.3/1 um),
  latch NMOS 0.3/0.5 um.
- tsamp with C clocked by the slow delayed copy x6: `cells` at tt gave
  shs_D05 = 0. At D = 0.5T tap0 falls T/8 after tap6 rises, and x6's slow rise
  (the set pulse's length) came after it. Fix: C became a negative-edge TSPC
  flip-flop clocked by t6b, one inverter after tap6 as in the old cell; x6 only
  ends the set pulse. Scratch deck /tmp/dig2/tb_ts3.sp (D = 0.5T, T, 1.5T) then gave
  shl/shs = 01, 00, 11 at all five corners.
- tsamp without keepers, hold check (/tmp/dig2/tb_leak.sp, clk_ctl 37.5 MHz, 13.3 ns
  low): a z node held high drooped by at most 14 mV at fs_hot and sf_hot. The
  0.2-0.25 V blip on sd at the clk edge is the TSPC stage-3 glitch; the old cell
  had it too.

**Runs that checked it.** `signoff sim signoff/megdel.toml cells --corner C --out
build/signoff/dig_cells_C`, final cells, all five corners:

| corner | comb_skew_ps | out_duty min/max % | runt | div2/div4/fmax/slow | tsamp_ok | power_uw | lost_after / _high / recover ns |
|---|---|---|---|---|---|---|---|
| tt | 3.73 | 48.71 / 49.25 | 0 | 1/1/1/1 | 1 | 289.0 | 1131 / 1064 / 32 |
| ss_hot | 13.20 | 48.58 / 49.42 | 0 | 1/1/1/1 | 1 | 260.7 | 1900 / 1806 / 33 |
| ff_cold | 8.94 | 49.01 / 49.34 | 0 | 1/1/1/1 | 1 | 321.7 | 669 / 621 / 44 |
| fs_hot | 1.34 | 48.54 / 49.10 | 0 | 1/1/1/1 | 1 | 263.0 | 1770 / 1685 / 32 |
| sf_hot | 10.36 | 49.05 / 49.55 | 0 | 1/1/1/1 | 1 | 264.6 | 1322 / 1252 / 33 |

lost_false = 0 everywhere. The cklos margins are about as thin as before
(ss_hot 1900 ns of 2000, ff_cold 621 ns of 600).
