# Megdel block interfaces

The contract between the analog leaves, their parents and the control logic. Ports follow the
plan's block table (architecture, section "Blocks"); buses are written out bit by bit, bit 0
first. Every leaf is one file `analog/NAME.sp` holding `.subckt NAME <ports>` in exactly the
order below, sg13_lv devices only (`sg13_lv_nmos d g s b`, `sg13_lv_pmos d g s b`, parameters
`w l ng m`), NMOS bulk on `vss`, PMOS bulk on `vdd`, no behavioural element. Passives are the
kit's `rppd` (`X.. a b vss rppd w= l= b=`), `cap_cmim` (`X.. p m cap_cmim w= l=`) and, for
wire load until a block is drawn, `cparasitic` (`X.. net vss cparasitic c=..`: 1 fF per
fan-out plus 0.2 fF/um of estimated route). A short comment beside each device says why it has
its size.

## Conventions
| what | convention |
|---|---|
| supply | `vdd` 1.14-1.26 V, `vss` 0 V |
| band | `b2 b1 b0` binary, band 0 the fastest (least switched capacitance), band 7 the slowest |
| vctrl | higher is faster; the benched window is v_slow = 0.35 V (slowest) to v_fast = 0.80 V (fastest); v_mid is where D = 1.13 D(v_fast) |
| up / dn | `up` = the line is too fast (D < T): the pump sinks current from vctrl (towards v_slow, more delay); `dn` = too slow: the pump sources current into vctrl (towards v_fast). Never both at once |
| gear[1:0] | 11 = gear 32 (10 uA), 10 = gear 8 (2.6 uA), 01 = gear 2 (0.64 uA), 00 = tracking (I_track(band) x icp). The acquisition currents do not depend on the band (second review, case 3) |
| I_track(b) | 0.39, 0.32, 0.27, 0.22, 0.18, 0.15, 0.12, 0.10 uA for bands 0..7 at icp = 1x (proportional to D_mid(b)^-1.5, within 10 %) |
| icp[1:0] | 00 = 1/2 x, 01 = 1 x (default), 10 = 2 x, 11 = 4 x; scales the tracking gear only |
| preset[1:0] | 00 = pump runs; 01 = vctrl driven to v_fast (minimum delay), pump stopped; 10 = vctrl driven to v_mid, pump stopped; 11 = as 01 |
| div s1 s0 | 00 = divide by 1, 01 = by 2, 10 = by 4, 11 = by 4 |
| ibias | the gate-drain node of the ibias cell's reference NMOS diode (sg13_lv_nmos w=2u l=2u, 5 uA); a consumer mirrors it with the same unit device |
| tap input | every block input that a tap drives is one standard input inverter, NMOS w=0.5u l=0.13u and PMOS w=1u l=0.13u, and nothing else on that pin; each tap carries the next stage plus three such inputs (real or `tload`), so all nine taps see one load |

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
| tload | in vdd vss (a standard tap input inverter and its own output load: the dummy that evens out the tap loads) |

tsamp: on each rising edge of `clk` (clk_ctl) it samples `up` into `su` and `dn` into `sd`; the
harmonic detector's two bits are `shl` (a latch set by tap6's rising edge and cleared by tap0's,
sampled on clk: 1 when D > 4T/3) and `shs` (tap0's level taken at tap6's rising edge, sampled on
clk: 1 with shl = 0 when D < 4dT/3, which covers every D < d T, the detector's blind range, as the
second review's case 2 asks).

## Parents
- `analog/dline.sp`: `.subckt dline in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl b0 b1
  b2 vdd vss`: a replica dstage from `in` to tap0, eight dstages tap0..tap8, a dummy dstage on
  tap8, dlbias; the taps' wire loads.
- `analog/megdel_core.sp`: `.subckt megdel_core ref_in clk_out clk_ctl lost su sd shl shs
  preset0 preset1 gear0 gear1 icp0 icp1 b0 b1 b2 div0 div1 vctrl vdd vss`: rx, dline, pd, cp,
  lf, ibias, comb, two tspc for /2 and /4, one tspc for clk_ctl from tap2, tsamp, cklos, omux,
  obuf, and the tload dummies. `vctrl` is brought out for the benches only.
