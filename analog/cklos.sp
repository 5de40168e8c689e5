* cklos: clock-loss detector
.subckt cklos clk lost vdd vss

* clock input
XK1n cb clk vss vss sg13_lv_nmos w=0.5u l=0.13u
XK1p cb clk vdd vdd sg13_lv_pmos w=1u l=0.13u

* reset pulse p = clk AND NOT(clk delayed), low whenever clk stands still
XD2n ed cb vss vss sg13_lv_nmos w=0.5u l=0.13u
XD2p ed cb vdd vdd sg13_lv_pmos w=0.15u l=4u  $ slow rise of the delayed clock: a pulse of a few ns, cut short by the clock's fall
XPa pn cb vdd vdd sg13_lv_pmos w=2u l=0.13u
XPb p ed pn vdd sg13_lv_pmos w=2u l=0.13u
XPc p cb vss vss sg13_lv_nmos w=0.5u l=0.13u
XPd p ed vss vss sg13_lv_nmos w=0.5u l=0.13u

* timer: rppd charges the cap, each pulse empties it
XR vdd vc vss rppd w=0.5u l=85u b=19  $ about 880 kOhm: RC sets the timeout, so it follows the passives' corners only
XCT vc vss cap_cmim w=36.5u l=36.5u  $ 2 pF
XDa vc p dm vss sg13_lv_nmos w=4u l=0.5u  $ both gates on p: idle, the stack is off top and bottom and its leakage stays far below the resistor current at 125 C
XDb dm p vss vss sg13_lv_nmos w=4u l=0.5u

* threshold near vdd/2 and output
XTn vt vc vss vss sg13_lv_nmos w=0.5u l=2u  $ long devices: little crowbar current while vc crawls through
XTp vt vc vdd vdd sg13_lv_pmos w=1.5u l=2u
XOn lost vt vss vss sg13_lv_nmos w=0.5u l=0.13u
XOp lost vt vdd vdd sg13_lv_pmos w=1u l=0.13u

* wire loads
Xw_cb cb vss cparasitic c=2.6f
Xw_ed ed vss cparasitic c=1.6f
Xw_p p vss cparasitic c=2f
Xw_pn pn vss cparasitic c=0.5f
Xw_dm dm vss cparasitic c=0.5f
Xw_vc vc vss cparasitic c=2f
Xw_vt vt vss cparasitic c=1.6f
.ends cklos
