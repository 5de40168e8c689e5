* omux: 3:1 output select
.subckt omux d1 d2 d4 s0 s1 out vdd vss

* all-low window w = NOR(d1, d2, d4), the flip-flops' clock
XW4p w4 d4 vdd vdd sg13_lv_pmos w=2u l=0.13u
XW2p w2 d2 w4 vdd sg13_lv_pmos w=2u l=0.13u
XW1p w d1 w2 vdd sg13_lv_pmos w=2u l=0.13u  $ d1 opens the window: next to w
XW1n w d1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XW2n w d2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XW4n w d4 vss vss sg13_lv_nmos w=0.5u l=0.13u

* flip-flop A, s0 retimed (za = NOT s0)
XA1p a1 s0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XA2p ax w a1 vdd sg13_lv_pmos w=1u l=0.13u
XA1n ax s0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XA3p ay w vdd vdd sg13_lv_pmos w=1u l=0.13u
XA2n ay ax a2 vss sg13_lv_nmos w=1u l=0.13u
XA3n a2 w vss vss sg13_lv_nmos w=1u l=0.13u
XA4p za ay vdd vdd sg13_lv_pmos w=1u l=0.13u
XA4n za w a3 vss sg13_lv_nmos w=1u l=0.13u
XA5n a3 ay vss vss sg13_lv_nmos w=1u l=0.13u
XA6n q0 za vss vss sg13_lv_nmos w=0.5u l=0.13u
XA6p q0 za vdd vdd sg13_lv_pmos w=1u l=0.13u
XA7n za q0 vss vss sg13_lv_nmos w=0.15u l=1u  $ weak keeper: za is held up to 3.5 d1 periods while w is low
XA7p za q0 vdd vdd sg13_lv_pmos w=0.15u l=1u

* flip-flop B, s1 retimed (zb = NOT s1)
XB1p b1 s1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XB2p bx w b1 vdd sg13_lv_pmos w=1u l=0.13u
XB1n bx s1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XB3p by w vdd vdd sg13_lv_pmos w=1u l=0.13u
XB2n by bx b2 vss sg13_lv_nmos w=1u l=0.13u
XB3n b2 w vss vss sg13_lv_nmos w=1u l=0.13u
XB4p zb by vdd vdd sg13_lv_pmos w=1u l=0.13u
XB4n zb w b3 vss sg13_lv_nmos w=1u l=0.13u
XB5n b3 by vss vss sg13_lv_nmos w=1u l=0.13u
XB6n q1 zb vss vss sg13_lv_nmos w=0.5u l=0.13u
XB6p q1 zb vdd vdd sg13_lv_pmos w=1u l=0.13u
XB7n zb q1 vss vss sg13_lv_nmos w=0.15u l=1u  $ weak keeper
XB7p zb q1 vdd vdd sg13_lv_pmos w=0.15u l=1u

* transmission-gate tree, m1 = s0 ? d2 : d1, m = s1 ? d4 : m1
XG1n m1 za d1 vss sg13_lv_nmos w=1u l=0.13u
XG1p m1 q0 d1 vdd sg13_lv_pmos w=2u l=0.13u
XG2n m1 q0 d2 vss sg13_lv_nmos w=1u l=0.13u
XG2p m1 za d2 vdd sg13_lv_pmos w=2u l=0.13u
XG3n m zb m1 vss sg13_lv_nmos w=1u l=0.13u
XG3p m q1 m1 vdd sg13_lv_pmos w=2u l=0.13u
XG4n m q1 d4 vss sg13_lv_nmos w=1u l=0.13u
XG4p m zb d4 vdd sg13_lv_pmos w=2u l=0.13u

* output buffer
XO1n mb m vss vss sg13_lv_nmos w=0.5u l=0.13u
XO1p mb m vdd vdd sg13_lv_pmos w=1u l=0.13u
XO2n out mb vss vss sg13_lv_nmos w=1u l=0.13u
XO2p out mb vdd vdd sg13_lv_pmos w=2u l=0.13u

* wire loads
Xw_ax ax vss cparasitic c=1.6f
Xw_ay ay vss cparasitic c=2.6f
Xw_za za vss cparasitic c=4f
Xw_q0 q0 vss cparasitic c=4f
Xw_bx bx vss cparasitic c=1.6f
Xw_by by vss cparasitic c=2.6f
Xw_zb zb vss cparasitic c=4f
Xw_q1 q1 vss cparasitic c=4f
Xw_w w vss cparasitic c=10f
Xw_w2 w2 vss cparasitic c=0.5f
Xw_w4 w4 vss cparasitic c=0.5f
Xw_m1 m1 vss cparasitic c=2f
Xw_m m vss cparasitic c=2f
Xw_mb mb vss cparasitic c=1.4f
.ends omux
