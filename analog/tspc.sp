* tspc: true-single-phase divide-by-2
.subckt tspc clk q vdd vss

* clock input and driver
XIn cb clk vss vss sg13_lv_nmos w=1u l=0.8u  $ standard tap input
XIp cb clk vdd vdd sg13_lv_pmos w=4u l=0.5u
XFn ck cb vss vss sg13_lv_nmos w=0.8u l=0.13u
XFp ck cb vdd vdd sg13_lv_pmos w=1.6u l=0.13u

* stage 1: p latch, transparent while ck is low
XP1 n1 z vdd vdd sg13_lv_pmos w=1u l=0.13u
XP2 x ck n1 vdd sg13_lv_pmos w=1u l=0.13u
XN1 x z vss vss sg13_lv_nmos w=0.5u l=0.13u

* stage 2: precharge while ck is low, evaluate while high
XP3 y ck vdd vdd sg13_lv_pmos w=1u l=0.13u
XN2 y x n2 vss sg13_lv_nmos w=1u l=0.13u
XN3 n2 ck vss vss sg13_lv_nmos w=1u l=0.13u

* stage 3: n latch; z is its own data, so it toggles on every ck rise
XP4 z y vdd vdd sg13_lv_pmos w=1.5u l=0.13u  $ one PMOS against the two-NMOS fall: equal halves
XN4 z ck n3 vss sg13_lv_nmos w=1u l=0.13u
XN5 n3 y vss vss sg13_lv_nmos w=1u l=0.13u

* output buffer
XQn q z vss vss sg13_lv_nmos w=0.8u l=0.13u
XQp q z vdd vdd sg13_lv_pmos w=1.6u l=0.13u

* wire loads
Xw_cb cb vss cparasitic c=1.6f
Xw_ck ck vss cparasitic c=5.6f
Xw_x x vss cparasitic c=1.6f
Xw_y y vss cparasitic c=2.6f
Xw_z z vss cparasitic c=4f
Xw_n1 n1 vss cparasitic c=0.3f
Xw_n2 n2 vss cparasitic c=0.3f
Xw_n3 n3 vss cparasitic c=0.3f
.ends tspc
