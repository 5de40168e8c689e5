# Block interfaces

Megdel's analog core is built from leaf blocks, one file `analog/NAME.sp` each, holding
`.subckt NAME` with its ports in exactly the order given below. Two parents, `analog/dline.sp`
and `analog/megdel_core.sp`, put the leaves together, and the control logic megdel_ctrl (rtl/)
drives the core's codes. Buses are written out bit by bit, bit 0 first.

A leaf uses sg13_lv devices only (`sg13_lv_nmos d g s b`, `sg13_lv_pmos d g s b`, parameters
`w l ng m`), with NMOS bulk on `vss` and PMOS bulk on `vdd`, and no behavioural element. Its
passives are the kit's `rppd` (`X.. a b vss rppd w= l= b=`) and `cap_cmim`
(`X.. p m cap_cmim w= l=`). Until a block is drawn its wire loads are the kit's `cparasitic`
(`X.. net vss cparasitic c=..`), 1 fF per fan-out plus 0.2 fF/um of estimated route. A device
whose size is unusual carries a short comment with the reason. Never put `m=` on a subcircuit of
your own, because ngspice can drop it. Repeat the instance instead.

## Conventions
| signal | convention |
|---|---|
| supply | `vdd` 1.14 to 1.26 V, `vss` 0 V |
| band | `b2 b1 b0` binary, band 0 the fastest (least switched capacitance), band 7 the slowest |
| vctrl | higher is faster. The benched window runs from v_slow = 0.35 V (slowest) to v_fast = 0.80 V (fastest), and v_mid is where D = 1.13 D(v_fast) |
| up, dn | `up` means the line is too fast (D < T) and the pump sinks current from vctrl towards v_slow (more delay). `dn` means too slow and the pump sources current towards v_fast. Never both at once |
| gear[1:0] | 11 gear 32 (10 uA), 10 gear 8 (2.6 uA), 01 gear 2 (0.64 uA), 00 tracking (I_track(band) x icp). The acquisition currents do not depend on the band |
| I_track(b) | 0.39, 0.32, 0.27, 0.22, 0.18, 0.15, 0.12 and 0.10 uA for bands 0 to 7 at icp = 1x, proportional to D_mid(b)^-1.5 within 10 % |
| icp[1:0] | 00 x1/2, 01 x1 (default), 10 x2, 11 x4. It scales the tracking gear only |
| preset[1:0] | 00 the pump runs, 01 vctrl driven to v_fast (minimum delay) with the pump stopped, 10 vctrl driven to v_mid with the pump stopped, 11 as 01 |
| div (s1 s0) | 00 divide by 1, 01 by 2, 10 by 4, 11 by 4 |
| ibias | the gate-drain node of the ibias cell's reference NMOS diode (sg13_lv_nmos w=2u l=2u, 5 uA). A consumer mirrors it with the same unit device |
| tap input | every block input that a tap drives is one standard tap input inverter (its size is that of analog/tload.sp) and nothing else on the pin. Each tap carries the next stage plus three such inputs, real or `tload`, so all nine taps see one load |
| logic outputs | band, gear, icp, preset and div reach the core through the logic's own output cells (a kit standard cell such as sg13g2_buf_2) with about 21 fF of wire. Benches drive the band bits and the div selects the same way |

## Leaves
| leaf | ports |
|---|---|
| rx | in out vdd vss |
| dstage | in out vcn vcp b0 b1 b2 vdd vss |
| dlbias | vctrl vcn vcp vdd vss |
| pd | ref dly up dn vdd vss |
| cp | up dn gear0 gear1 icp0 icp1 b0 b1 b2 preset0 preset1 ibias v_fast v_mid v_slow vctrl vdd vss |
| lf | vctrl vss |
| ibias | ibias v_fast v_mid v_slow vdd vss |
| comb | tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 out vdd vss |
| tspc | clk q vdd vss |
| tsamp | clk up dn tap0 tap6 su sd shl shs vdd vss |
| cklos | clk lost vdd vss |
| omux | d1 d2 d4 s0 s1 out vdd vss |
| obuf | in out vdd vss |
| tload | in vdd vss |

tload is a standard tap input inverter with its own output load, the dummy that evens out the
tap loads.

tsamp samples `up` into `su` and `dn` into `sd` on each rising edge of `clk` (clk_ctl). Its two
harmonic bits are `shl`, a latch set by tap6's rising edge and cleared by tap0's, which reads 1
when D > 4T/3, and `shs`, set when tap0 was high at tap6's rising edge or tap6 was low at
tap0's rising edge, which reads 1 with shl = 0 when D < 4/3·max(d, 1 − d)·T (0.8 T at 40 and
60 % duty, 0.67 T at 50 %). It so covers every D below the detector's blind edge d T and, below
50 % duty, the span from d T to (1 − d) T where tap0 falls before tap8 rises and the detector's
sampled output is not the line's sign. Both are sampled on
the same rising edge. Because the outputs change a few hundred picoseconds after that edge, the
logic captures all four on clk_ctl's falling edge.

## Parents
- `analog/dline.sp`: `.subckt dline in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl b0 b1
  b2 vdd vss`. It holds a replica dstage from `in` to tap0, eight dstages from tap0 to tap8, a
  dummy dstage on tap8, dlbias and the taps' wire loads.
- `analog/megdel_core.sp`: `.subckt megdel_core ref_in clk_out clk_ctl lost su sd shl shs
  preset0 preset1 gear0 gear1 icp0 icp1 b0 b1 b2 div0 div1 vctrl vdd vss`. It holds rx, dline,
  pd, cp, lf, ibias, comb, two tspc for /2 and /4, one tspc making clk_ctl from tap2, tsamp,
  cklos, omux, obuf and the tload dummies. `vctrl` is brought out for the benches only.

The control logic's own ports and registers are given in [Control logic](control.md).
