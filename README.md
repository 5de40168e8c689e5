# Megdel: a DLL-based x4 clock multiplier on IHP SG13G2

Megdel is clocking IP for a system on chip's clock generator: a delay-locked loop locks an
eight-stage delay line to one period T of a 75-150 MHz reference, a four-phase edge combiner
makes four output periods per reference period (300-600 MHz), and a divide-by-1, 2 or 4 gives
75-600 MHz, on IHP SG13G2 1.2 V CMOS, -40 to 125 C. The loop is built around a hybrid
Hogge-Alexander phase detector (cross-coupled C2MOS, OR-gated reset, negative-edge latches)
whose one pulse per cycle keeps pump mismatch out of the lock point; the line's range comes
from a 3-bit switched-capacitor band chosen by a band search, and a gear ladder on the pump
(32, 8, 2, 1x) acquires and then tracks.

```
 ref_in -> rx -> dstage(replica) -> tap0 -> [dstage x8] -> tap8 -> dstage(dummy)
                                     |  taps 0..7 -> comb (x4) -> tspc /1/2/4 -> omux -> obuf -> clk_out
                                     |  tap2 -> tspc /2 -> clk_ctl -> tsamp, logic, cklos
                                     +> pd(ref=tap0, dly=tap8) -> up/dn -> cp -> vctrl -+- lf (cmim, 20 pF)
                                        ibias -> cp; v_fast/v_mid/v_slow               +- dlbias -> vcn, vcp -> all dstages
 tsamp(up, dn, tap0, tap6) -> control logic -> preset[1:0], gear[1:0], band[2:0], icp[1:0], div[1:0]
 cklos, rst_n -> asynchronous preset and logic reset                     -> lock, lol, range_err
```

## Results
RESULTS_TABLE

## Status
This is the first milestone of the specification: every analog block is a first-cut transistor
circuit (analog/, one leaf a file, hand-written SPICE on sg13_lv devices), and the whole loop
is closed in transistors at every corner with a 150 MHz reference. **The control logic is not
built yet**: until it is, the loop bench runs a **behavioural sequencer** (a Verilog stand-in,
benches/common/seq_beh.v, run inside ngspice by d_cosim) that makes the plan's sequence -
preset to v_fast, the band from the search's rule applied to D(v_mid) measured at the same
corner, release from v_mid with the gear ladder, tracking. Nothing else in the loop is
behavioural. benches/behavioural/loop_beh.sp is an all-ideal view of the loop (a view only;
nothing signed off uses it).

What is not met or not built yet is listed, with reasons and figures, in signoff/pending,
which CI prints. The project's review table is docs/review.md; design failures met on the
way are under docs/failures/; the block interfaces are docs/blocks.md and the rules for the
control logic docs/control.md.

## Tools
- `signoff`, the project's sign-off command (it comes with this machine's image; `signoff
  help`). Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing
  item stands on signoff/pending.
- ngspice (with d_cosim and Icarus Verilog's ivlng), Icarus Verilog, the IHP SG13G2 kit in
  $PDK_ROOT, Python 3 with requirements.txt (numpy, scipy, pytest, cocotb, matplotlib).

## Two commands
On a fresh machine, from the repository's root:

    make loop     # the main job: the whole transistor loop at tt, 150 MHz; prints its figures
                  # and writes docs/plots/lock_transient_tt.png
    make test     # the tests: the whole `signoff run signoff/megdel.toml` and the pytest suite

Both install what they use first (scripts/setup.sh); `.ci/run` calls `make test`.

## Layout
| path | what |
|---|---|
| analog/ | the leaf blocks (one a file) and the parents dline.sp and megdel_core.sp |
| benches/ | the bench decks (pd, bands, cp, cells), the loop bench script, the behavioural view |
| signoff/ | megdel.toml (benches, own rows, faults), the locked megdel.limits.toml, pending |
| tests/ | pytest, and the planted faults under tests/faults/ |
| docs/ | review table, block interfaces, control rules, failure notes, plots |
