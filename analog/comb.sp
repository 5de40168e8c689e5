* comb: four-phase edge combiner
.subckt comb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 out vdd vss

* tap inputs (tb = not tap)
XI0n tb0 tap0 vss vss sg13_lv_nmos w=1u l=0.8u  $ standard tap input
XI0p tb0 tap0 vdd vdd sg13_lv_pmos w=4u l=0.5u
XI1n tb1 tap1 vss vss sg13_lv_nmos w=1u l=0.8u
XI1p tb1 tap1 vdd vdd sg13_lv_pmos w=4u l=0.5u
XI2n tb2 tap2 vss vss sg13_lv_nmos w=1u l=0.8u
XI2p tb2 tap2 vdd vdd sg13_lv_pmos w=4u l=0.5u
XI3n tb3 tap3 vss vss sg13_lv_nmos w=1u l=0.8u
XI3p tb3 tap3 vdd vdd sg13_lv_pmos w=4u l=0.5u
XI4n tb4 tap4 vss vss sg13_lv_nmos w=1u l=0.8u
XI4p tb4 tap4 vdd vdd sg13_lv_pmos w=4u l=0.5u
XI5n tb5 tap5 vss vss sg13_lv_nmos w=1u l=0.8u
XI5p tb5 tap5 vdd vdd sg13_lv_pmos w=4u l=0.5u
XI6n tb6 tap6 vss vss sg13_lv_nmos w=1u l=0.8u
XI6p tb6 tap6 vdd vdd sg13_lv_pmos w=4u l=0.5u
XI7n tb7 tap7 vss vss sg13_lv_nmos w=1u l=0.8u
XI7p tb7 tap7 vdd vdd sg13_lv_pmos w=4u l=0.5u
Xw_tb0 tb0 vss cparasitic c=1.5f
Xw_tb1 tb1 vss cparasitic c=1.5f
Xw_tb2 tb2 vss cparasitic c=1.5f
Xw_tb3 tb3 vss cparasitic c=1.5f
Xw_tb4 tb4 vss cparasitic c=1.5f
Xw_tb5 tb5 vss cparasitic c=1.5f
Xw_tb6 tb6 vss cparasitic c=1.5f
Xw_tb7 tb7 vss cparasitic c=1.5f

* even taps again in true sense (h = tap)
XH0n h0 tb0 vss vss sg13_lv_nmos w=0.8u l=0.13u  $ gate area of the odd tb's two gate inputs, so every tb carries one load
XH0p h0 tb0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XH2n h2 tb2 vss vss sg13_lv_nmos w=0.8u l=0.13u
XH2p h2 tb2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XH4n h4 tb4 vss vss sg13_lv_nmos w=0.8u l=0.13u
XH4p h4 tb4 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XH6n h6 tb6 vss vss sg13_lv_nmos w=0.8u l=0.13u
XH6p h6 tb6 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
Xw_h0 h0 vss cparasitic c=1.5f
Xw_h2 h2 vss cparasitic c=1.5f
Xw_h4 h4 vss cparasitic c=1.5f
Xw_h6 h6 vss cparasitic c=1.5f

* high windows, qk = NAND(tap k, not tap k+1), low from tap k's rise to tap k+1's
* rise; the starting device (h) sits at q, the enabling one (tb) at the rail
XQ0a q0 h0 nq0 vss sg13_lv_nmos w=0.5u l=0.13u
XQ0b nq0 tb1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XQ0c q0 h0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XQ0d q0 tb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XQ2a q2 h2 nq2 vss sg13_lv_nmos w=0.5u l=0.13u
XQ2b nq2 tb3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XQ2c q2 h2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XQ2d q2 tb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XQ4a q4 h4 nq4 vss sg13_lv_nmos w=0.5u l=0.13u
XQ4b nq4 tb5 vss vss sg13_lv_nmos w=0.5u l=0.13u
XQ4c q4 h4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XQ4d q4 tb5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XQ6a q6 h6 nq6 vss sg13_lv_nmos w=0.5u l=0.13u
XQ6b nq6 tb7 vss vss sg13_lv_nmos w=0.5u l=0.13u
XQ6c q6 h6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XQ6d q6 tb7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* low windows, pj = NOR(not tap j, tap j+1), high from tap j's rise to tap j+1's
* rise; the starting device (tb) sits at p, the enabling one (h) at the rail
XP1a p1 tb1 np1 vdd sg13_lv_pmos w=1.0u l=0.13u
XP1b np1 h2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XP1c p1 tb1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XP1d p1 h2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XP3a p3 tb3 np3 vdd sg13_lv_pmos w=1.0u l=0.13u
XP3b np3 h4 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XP3c p3 tb3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XP3d p3 h4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XP5a p5 tb5 np5 vdd sg13_lv_pmos w=1.0u l=0.13u
XP5b np5 h6 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XP5c p5 tb5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XP5d p5 h6 vss vss sg13_lv_nmos w=0.5u l=0.13u
XP7a p7 tb7 np7 vdd sg13_lv_pmos w=1.0u l=0.13u
XP7b np7 h0 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XP7c p7 tb7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XP7d p7 h0 vss vss sg13_lv_nmos w=0.5u l=0.13u
Xw_q0 q0 vss cparasitic c=1f
Xw_q2 q2 vss cparasitic c=1f
Xw_q4 q4 vss cparasitic c=1f
Xw_q6 q6 vss cparasitic c=1f
Xw_p1 p1 vss cparasitic c=1f
Xw_p3 p3 vss cparasitic c=1f
Xw_p5 p5 vss cparasitic c=1f
Xw_p7 p7 vss cparasitic c=1f

* output node: one pull-up per high window, one pull-down per low window
XO0 o q0 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XO2 o q2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XO4 o q4 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XO6 o q6 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XO1 o p1 vss vss sg13_lv_nmos w=1.2u l=0.13u
XO3 o p3 vss vss sg13_lv_nmos w=1.2u l=0.13u
XO5 o p5 vss vss sg13_lv_nmos w=1.2u l=0.13u
XO7 o p7 vss vss sg13_lv_nmos w=1.2u l=0.13u
Xw_o o vss cparasitic c=2f

* output buffer
XB1n ob o vss vss sg13_lv_nmos w=1u l=0.13u
XB1p ob o vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XB2n out ob vss vss sg13_lv_nmos w=2u l=0.13u
XB2p out ob vdd vdd sg13_lv_pmos w=5u l=0.13u
Xw_ob ob vss cparasitic c=1.4f
.ends comb
