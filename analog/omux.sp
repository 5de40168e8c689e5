* omux: 3:1 output select, s1 s0 = 00 -> d1, 01 -> d2, 10 or 11 -> d4.
* d2 = d1/2 and d4 = d2/2 come from tspc cells, so all their edges follow rising edges
* of d1.  With T1 the d1 period and a d4 period starting at a d1 rising edge:
*   d1 is low in [T1/2, T1) of every T1, d2 is low in [T1, 2T1) and [3T1, 4T1),
*   d4 is low in [2T1, 4T1).  All three are low together only in [3.5T1, 4T1):
*   from d1's last falling edge before a d4 rising edge to that rising edge.
* Retiming (lean, 44 devices: doc/failures/cells-simulation-cost.md): the window
* w = NOR(d1, d2, d4) rises at the start of the all-low window; two positive-edge TSPC
* flip-flops clocked by w take s0, s1 (asynchronous, from the clk_ctl domain) there, so
* the select and the mux settle while every input (and out) is low, and the new input's
* next edge is a full rising edge: a ratio change makes no runt, only one low phase
* longer by at most T1/2 plus a divider delay.  Budget: NOR + clk-to-q + mux delay
* inside T1/2 (833 ps at 600 MHz), checked by runt_count in benches/cells.sp.
* (A first cut clocked the flip-flops by d4 and switched in the all-high window: d4
* rises two divider delays after d1, so the first high phase after /4 -> /1 was a runt.)
* Each flip-flop's z (= NOT s, dynamic while w is low: up to 3.5 T1 = 47 ns) is held by
* a weak long-L feedback inverter from its output inverter; z and the output give the
* mux both select polarities.
* Data path: a two-level transmission-gate tree (d1/d2 by s0, then that/d4 by s1) and a
* two-inverter buffer, so both edges pass the same devices; P:N 2:1 throughout.
.subckt omux d1 d2 d4 s0 s1 out vdd vss
* -- all-low window w = NOR(d1, d2, d4): the flip-flops' clock
XW4p w4 d4 vdd vdd sg13_lv_pmos w=2u l=0.13u  $ 3-stack into 8 clock gates: rises within ~150 ps of d1's fall
XW2p w2 d2 w4 vdd sg13_lv_pmos w=2u l=0.13u
XW1p w d1 w2 vdd sg13_lv_pmos w=2u l=0.13u  $ d1 (the edge that opens the window) next to w
XW1n w d1 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ closes the window at d1's rising edge
XW2n w d2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XW4n w d4 vss vss sg13_lv_nmos w=0.5u l=0.13u
* -- TSPC flip-flop for s0, clocked by w (za = NOT s0 after w rises)
XA1p a1 s0 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 1 data
XA2p ax w a1 vdd sg13_lv_pmos w=1u l=0.13u  $ stage 1 clock
XA1n ax s0 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ stage 1 data
XA3p ay w vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 2 precharge
XA2n ay ax a2 vss sg13_lv_nmos w=1u l=0.13u  $ stage 2 data
XA3n a2 w vss vss sg13_lv_nmos w=1u l=0.13u  $ stage 2 foot
XA4p za ay vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 3 pull-up
XA4n za w a3 vss sg13_lv_nmos w=1u l=0.13u  $ stage 3 clock
XA5n a3 ay vss vss sg13_lv_nmos w=1u l=0.13u  $ stage 3 data
XA6n q0 za vss vss sg13_lv_nmos w=0.5u l=0.13u  $ q0 = s0 retimed; drives two TG gates
XA6p q0 za vdd vdd sg13_lv_pmos w=1u l=0.13u
XA7n za q0 vss vss sg13_lv_nmos w=0.15u l=1u  $ weak keeper: holds za while w is low, loses to stage 3
XA7p za q0 vdd vdd sg13_lv_pmos w=0.15u l=1u
* -- TSPC flip-flop for s1 (zb = NOT s1 after w rises)
XB1p b1 s1 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 1 data
XB2p bx w b1 vdd sg13_lv_pmos w=1u l=0.13u  $ stage 1 clock
XB1n bx s1 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ stage 1 data
XB3p by w vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 2 precharge
XB2n by bx b2 vss sg13_lv_nmos w=1u l=0.13u  $ stage 2 data
XB3n b2 w vss vss sg13_lv_nmos w=1u l=0.13u  $ stage 2 foot
XB4p zb by vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 3 pull-up
XB4n zb w b3 vss sg13_lv_nmos w=1u l=0.13u  $ stage 3 clock
XB5n b3 by vss vss sg13_lv_nmos w=1u l=0.13u  $ stage 3 data
XB6n q1 zb vss vss sg13_lv_nmos w=0.5u l=0.13u  $ q1 = s1 retimed
XB6p q1 zb vdd vdd sg13_lv_pmos w=1u l=0.13u
XB7n zb q1 vss vss sg13_lv_nmos w=0.15u l=1u  $ weak keeper, as for s0
XB7p zb q1 vdd vdd sg13_lv_pmos w=0.15u l=1u
* -- transmission-gate tree: m1 = s0 ? d2 : d1, m = s1 ? d4 : m1
XG1n m1 za d1 vss sg13_lv_nmos w=1u l=0.13u  $ d1 when s0 = 0; N and P alike pass both edges
XG1p m1 q0 d1 vdd sg13_lv_pmos w=2u l=0.13u
XG2n m1 q0 d2 vss sg13_lv_nmos w=1u l=0.13u  $ d2 when s0 = 1
XG2p m1 za d2 vdd sg13_lv_pmos w=2u l=0.13u
XG3n m zb m1 vss sg13_lv_nmos w=1u l=0.13u  $ m1 when s1 = 0
XG3p m q1 m1 vdd sg13_lv_pmos w=2u l=0.13u
XG4n m q1 d4 vss sg13_lv_nmos w=1u l=0.13u  $ d4 when s1 = 1
XG4p m zb d4 vdd sg13_lv_pmos w=2u l=0.13u
* -- output buffer
XO1n mb m vss vss sg13_lv_nmos w=0.5u l=0.13u  $ light load on the tree
XO1p mb m vdd vdd sg13_lv_pmos w=1u l=0.13u
XO2n out mb vss vss sg13_lv_nmos w=1u l=0.13u  $ drives obuf's input (2.6 um) and 20 um of route
XO2p out mb vdd vdd sg13_lv_pmos w=2u l=0.13u  $ 2:1 P:N
* -- wire loads (1 fF per fan-out + 0.2 fF/um)
Xw_ax ax vss cparasitic c=1.6f
Xw_ay ay vss cparasitic c=2.6f
Xw_za za vss cparasitic c=4f  $ 4 fan-outs + 5 um
Xw_q0 q0 vss cparasitic c=4f  $ 4 fan-outs + 5 um
Xw_bx bx vss cparasitic c=1.6f
Xw_by by vss cparasitic c=2.6f
Xw_zb zb vss cparasitic c=4f
Xw_q1 q1 vss cparasitic c=4f
Xw_w w vss cparasitic c=10f  $ 8 fan-outs + 10 um
Xw_w2 w2 vss cparasitic c=0.5f
Xw_w4 w4 vss cparasitic c=0.5f
Xw_m1 m1 vss cparasitic c=2f  $ 3 drains + 5 um
Xw_m m vss cparasitic c=2f
Xw_mb mb vss cparasitic c=1.4f
.ends omux
