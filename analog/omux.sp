* omux: 3:1 output select, s1 s0 = 00 -> d1, 01 -> d2, 10 or 11 -> d4.
* d2 = d1/2 and d4 = d2/2 come from tspc cells, so all their edges follow rising edges
* of d1.  With T1 the d1 period and a d4 period starting at a d1 rising edge:
*   d1 is low in [T1/2, T1) of every T1, d2 is low in [T1, 2T1) and [3T1, 4T1),
*   d4 is low in [2T1, 4T1).  All three are low together only in [3.5T1, 4T1):
*   from d1's last falling edge before a d4 rising edge to that rising edge.
* Retiming: (1) two positive-edge TSPC flip-flops clocked by d4 take s0, s1 (they
* are asynchronous, from the clk_ctl domain); their outputs settle just after d4's
* rising edge, when the all-low window is closed.  (2) Two latches, transparent only
* while w = NOR(d1, d2, d4) is high, i.e. inside the all-low window, pass them on to
* the decoder and the three-state inverters.  So the select can only change while
* every input (and out) is low, and the new input's next edge is a full rising edge:
* a ratio change makes no runt pulse, only one low phase longer by at most T1/2
* plus a divider delay.  The window (T1/2 = 833 ps at 600 MHz) is far longer than
* the latch and decoder delays (under 200 ps at ss_hot).
* Data path: d -> three-state inverter -> m -> inverter -> out; both edges pass one
* two-device stack and one inverter, P:N 2:1 throughout.
.subckt omux d1 d2 d4 s0 s1 out vdd vss
* -- clock for the select flip-flops: d4, buffered
XC1n c4b d4 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ light load on d4
XC1p c4b d4 vdd vdd sg13_lv_pmos w=1u l=0.13u
XC2n c4 c4b vss vss sg13_lv_nmos w=0.8u l=0.13u  $ drives 8 clock gates at FO~3
XC2p c4 c4b vdd vdd sg13_lv_pmos w=1.6u l=0.13u
* -- TSPC flip-flop for s0 (za = NOT s0 after d4 rises)
XA1p a1 s0 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 1 data
XA2p ax c4 a1 vdd sg13_lv_pmos w=1u l=0.13u  $ stage 1 clock
XA1n ax s0 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ stage 1 data
XA3p ay c4 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 2 precharge
XA2n ay ax a2 vss sg13_lv_nmos w=1u l=0.13u  $ stage 2 data
XA3n a2 c4 vss vss sg13_lv_nmos w=1u l=0.13u  $ stage 2 foot
XA4p za ay vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 3 pull-up
XA4n za c4 a3 vss sg13_lv_nmos w=1u l=0.13u  $ stage 3 clock
XA5n a3 ay vss vss sg13_lv_nmos w=1u l=0.13u  $ stage 3 data
XA6n zai za vss vss sg13_lv_nmos w=0.5u l=0.13u  $ two inverters: za is dynamic while d4 is low, the
XA6p zai za vdd vdd sg13_lv_pmos w=1u l=0.13u  $ latch's pass gate must see a driven node (charge sharing otherwise)
XA7n zad zai vss vss sg13_lv_nmos w=0.5u l=0.13u  $ zad = za = NOT s0
XA7p zad zai vdd vdd sg13_lv_pmos w=1u l=0.13u
* -- TSPC flip-flop for s1 (zb = NOT s1 after d4 rises)
XB1p b1 s1 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 1 data
XB2p bx c4 b1 vdd sg13_lv_pmos w=1u l=0.13u  $ stage 1 clock
XB1n bx s1 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ stage 1 data
XB3p by c4 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 2 precharge
XB2n by bx b2 vss sg13_lv_nmos w=1u l=0.13u  $ stage 2 data
XB3n b2 c4 vss vss sg13_lv_nmos w=1u l=0.13u  $ stage 2 foot
XB4p zb by vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 3 pull-up
XB4n zb c4 b3 vss sg13_lv_nmos w=1u l=0.13u  $ stage 3 clock
XB5n b3 by vss vss sg13_lv_nmos w=1u l=0.13u  $ stage 3 data
XB6n zbi zb vss vss sg13_lv_nmos w=0.5u l=0.13u  $ two inverters, as for s0
XB6p zbi zb vdd vdd sg13_lv_pmos w=1u l=0.13u
XB7n zbd zbi vss vss sg13_lv_nmos w=0.5u l=0.13u  $ zbd = zb = NOT s1
XB7p zbd zbi vdd vdd sg13_lv_pmos w=1u l=0.13u
* -- all-low window w = NOR(d1, d2, d4), and its complement
XW1p w1 d1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u  $ 3-stack: only its timing inside T1/2 matters
XW2p w2 d2 w1 vdd sg13_lv_pmos w=1.5u l=0.13u
XW4p w d4 w2 vdd sg13_lv_pmos w=1.5u l=0.13u
XW1n w d1 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ closes the window fast at d1's rising edge
XW2n w d2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XW4n w d4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XWIn wb w vss vss sg13_lv_nmos w=0.5u l=0.13u  $ complement for the latches
XWIp wb w vdd vdd sg13_lv_pmos w=1u l=0.13u
* -- latch for s0: transmission gate open while w is high, keeper while w is low
XL0tn l0 w zad vss sg13_lv_nmos w=0.5u l=0.13u  $ pass gate
XL0tp l0 wb zad vdd sg13_lv_pmos w=0.5u l=0.13u  $ pass gate
XL0in s0l l0 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ s0l = latched s0
XL0ip s0l l0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XL0k1p l0k1 s0l vdd vdd sg13_lv_pmos w=0.3u l=0.3u  $ weak clocked keeper: loses to the pass gate
XL0k2p l0 w l0k1 vdd sg13_lv_pmos w=0.3u l=0.3u  $ keeper off while w is high
XL0k2n l0 wb l0k2 vss sg13_lv_nmos w=0.3u l=0.3u
XL0k1n l0k2 s0l vss vss sg13_lv_nmos w=0.3u l=0.3u
* -- latch for s1
XL1tn l1 w zbd vss sg13_lv_nmos w=0.5u l=0.13u  $ pass gate
XL1tp l1 wb zbd vdd sg13_lv_pmos w=0.5u l=0.13u  $ pass gate
XL1in s1l l1 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ s1l = latched s1
XL1ip s1l l1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XL1k1p l1k1 s1l vdd vdd sg13_lv_pmos w=0.3u l=0.3u  $ weak clocked keeper
XL1k2p l1 w l1k1 vdd sg13_lv_pmos w=0.3u l=0.3u
XL1k2n l1 wb l1k2 vss sg13_lv_nmos w=0.3u l=0.3u
XL1k1n l1k2 s1l vss vss sg13_lv_nmos w=0.3u l=0.3u
* -- decoder: e1 = NOT s1l AND NOT s0l, e2 = NOT s1l AND s0l, e4 = s1l; l0 = NOT s0l, l1 = NOT s1l
XE1pa e1a s1l vdd vdd sg13_lv_pmos w=1u l=0.13u  $ NOR(s1l, s0l)
XE1pb e1 s0l e1a vdd sg13_lv_pmos w=1u l=0.13u
XE1na e1 s1l vss vss sg13_lv_nmos w=0.5u l=0.13u
XE1nb e1 s0l vss vss sg13_lv_nmos w=0.5u l=0.13u
XE2pa e2a s1l vdd vdd sg13_lv_pmos w=1u l=0.13u  $ NOR(s1l, l0)
XE2pb e2 l0 e2a vdd sg13_lv_pmos w=1u l=0.13u
XE2na e2 s1l vss vss sg13_lv_nmos w=0.5u l=0.13u
XE2nb e2 l0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XE1In e1b e1 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ complements for the three-state PMOS
XE1Ip e1b e1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XE2In e2b e2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XE2Ip e2b e2 vdd vdd sg13_lv_pmos w=1u l=0.13u
* e4 = s1l, e4b = l1
* -- three-state inverters onto m, then the output inverter
XT1pd t1p d1 vdd vdd sg13_lv_pmos w=2u l=0.13u  $ data device at the rail (d1 at 600 MHz)
XT1pe m e1b t1p vdd sg13_lv_pmos w=2u l=0.13u  $ enable next to m
XT1ne m e1 t1n vss sg13_lv_nmos w=1u l=0.13u  $ enable next to m
XT1nd t1n d1 vss vss sg13_lv_nmos w=1u l=0.13u  $ data device at the rail
XT2pd t2p d2 vdd vdd sg13_lv_pmos w=2u l=0.13u  $ same for d2
XT2pe m e2b t2p vdd sg13_lv_pmos w=2u l=0.13u
XT2ne m e2 t2n vss sg13_lv_nmos w=1u l=0.13u
XT2nd t2n d2 vss vss sg13_lv_nmos w=1u l=0.13u
XT4pd t4p d4 vdd vdd sg13_lv_pmos w=2u l=0.13u  $ same for d4
XT4pe m l1 t4p vdd sg13_lv_pmos w=2u l=0.13u
XT4ne m s1l t4n vss sg13_lv_nmos w=1u l=0.13u
XT4nd t4n d4 vss vss sg13_lv_nmos w=1u l=0.13u
XOn out m vss vss sg13_lv_nmos w=1u l=0.13u  $ drives obuf's input (2.6 um) and 20 um of route
XOp out m vdd vdd sg13_lv_pmos w=2u l=0.13u  $ 2:1 P:N
* -- wire loads (1 fF per fan-out + 0.2 fF/um)
Xw_c4b c4b vss cparasitic c=1.6f  $ 1 fan-out + 3 um
Xw_c4 c4 vss cparasitic c=10f  $ 8 fan-outs + 10 um
Xw_ax ax vss cparasitic c=1.6f
Xw_ay ay vss cparasitic c=2.6f
Xw_za za vss cparasitic c=1.6f
Xw_bx bx vss cparasitic c=1.6f
Xw_by by vss cparasitic c=2.6f
Xw_zb zb vss cparasitic c=1.6f
Xw_zai zai vss cparasitic c=1.6f
Xw_zad zad vss cparasitic c=1.6f
Xw_zbi zbi vss cparasitic c=1.6f
Xw_zbd zbd vss cparasitic c=1.6f
Xw_w w vss cparasitic c=6f  $ 5 fan-outs + 5 um
Xw_wb wb vss cparasitic c=3.6f  $ 3 fan-outs + 3 um
Xw_l0 l0 vss cparasitic c=3.6f
Xw_l1 l1 vss cparasitic c=3.6f
Xw_s0l s0l vss cparasitic c=4f
Xw_s1l s1l vss cparasitic c=5f
Xw_e1 e1 vss cparasitic c=2.6f
Xw_e2 e2 vss cparasitic c=2.6f
Xw_e1b e1b vss cparasitic c=1.6f
Xw_e2b e2b vss cparasitic c=1.6f
Xw_m m vss cparasitic c=4f  $ 6 drains + 1 fan-out + 10 um
.ends omux
