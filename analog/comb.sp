* comb: four-phase edge combiner
.subckt comb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 out vdd vss

* tap inputs, even taps (tb drives a stack pair directly)
XI0n tb0 tap0 vss vss sg13_lv_nmos w=1u l=0.8u  $ standard tap input
XI0p tb0 tap0 vdd vdd sg13_lv_pmos w=4u l=0.5u
XI2n tb2 tap2 vss vss sg13_lv_nmos w=1u l=0.8u
XI2p tb2 tap2 vdd vdd sg13_lv_pmos w=4u l=0.5u
XI4n tb4 tap4 vss vss sg13_lv_nmos w=1u l=0.8u
XI4p tb4 tap4 vdd vdd sg13_lv_pmos w=4u l=0.5u
XI6n tb6 tap6 vss vss sg13_lv_nmos w=1u l=0.8u
XI6p tb6 tap6 vdd vdd sg13_lv_pmos w=4u l=0.5u
Xw_tb0 tb0 vss cparasitic c=4f
Xw_tb2 tb2 vss cparasitic c=4f
Xw_tb4 tb4 vss cparasitic c=4f
Xw_tb6 tb6 vss cparasitic c=4f

* tap inputs, odd taps, and the parity inverter H (h = tap)
XI1n tb1 tap1 vss vss sg13_lv_nmos w=1u l=0.8u
XI1p tb1 tap1 vdd vdd sg13_lv_pmos w=4u l=0.5u
XH1n h1 tb1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XH1p h1 tb1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u  $ weak: its rise stands in for the even path's PMOS stack
XI3n tb3 tap3 vss vss sg13_lv_nmos w=1u l=0.8u
XI3p tb3 tap3 vdd vdd sg13_lv_pmos w=4u l=0.5u
XH3n h3 tb3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XH3p h3 tb3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XI5n tb5 tap5 vss vss sg13_lv_nmos w=1u l=0.8u
XI5p tb5 tap5 vdd vdd sg13_lv_pmos w=4u l=0.5u
XH5n h5 tb5 vss vss sg13_lv_nmos w=0.5u l=0.13u
XH5p h5 tb5 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XI7n tb7 tap7 vss vss sg13_lv_nmos w=1u l=0.8u
XI7p tb7 tap7 vdd vdd sg13_lv_pmos w=4u l=0.5u
XH7n h7 tb7 vss vss sg13_lv_nmos w=0.5u l=0.13u
XH7p h7 tb7 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
Xw_tb1 tb1 vss cparasitic c=1.6f
Xw_tb3 tb3 vss cparasitic c=1.6f
Xw_tb5 tb5 vss cparasitic c=1.6f
Xw_tb7 tb7 vss cparasitic c=1.6f
Xw_h1 h1 vss cparasitic c=4f
Xw_h3 h3 vss cparasitic c=4f
Xw_h5 h5 vss cparasitic c=4f
Xw_h7 h7 vss cparasitic c=4f

* pull-up branches: on at tap k rise, off at tap k+1 rise
XPon0 o tb0 u0 vdd sg13_lv_pmos w=1.8u l=0.13u
XPoff0 u0 h1 vdd vdd sg13_lv_pmos w=1.8u l=0.13u
XPon2 o tb2 u2 vdd sg13_lv_pmos w=1.8u l=0.13u
XPoff2 u2 h3 vdd vdd sg13_lv_pmos w=1.8u l=0.13u
XPon4 o tb4 u4 vdd sg13_lv_pmos w=1.8u l=0.13u
XPoff4 u4 h5 vdd vdd sg13_lv_pmos w=1.8u l=0.13u
XPon6 o tb6 u6 vdd sg13_lv_pmos w=1.8u l=0.13u
XPoff6 u6 h7 vdd vdd sg13_lv_pmos w=1.8u l=0.13u
Xw_u0 u0 vss cparasitic c=0.5f
Xw_u2 u2 vss cparasitic c=0.5f
Xw_u4 u4 vss cparasitic c=0.5f
Xw_u6 u6 vss cparasitic c=0.5f

* pull-down branches: on at tap j rise, off at tap j+1 rise
XNon1 o h1 d1 vss sg13_lv_nmos w=1.5u l=0.13u
XNoff1 d1 tb2 vss vss sg13_lv_nmos w=1.2u l=0.13u  $ its gate loads the even tap input: sets the duty
XNon3 o h3 d3 vss sg13_lv_nmos w=1.5u l=0.13u
XNoff3 d3 tb4 vss vss sg13_lv_nmos w=1.2u l=0.13u
XNon5 o h5 d5 vss sg13_lv_nmos w=1.5u l=0.13u
XNoff5 d5 tb6 vss vss sg13_lv_nmos w=1.2u l=0.13u
XNon7 o h7 d7 vss sg13_lv_nmos w=1.5u l=0.13u
XNoff7 d7 tb0 vss vss sg13_lv_nmos w=1.2u l=0.13u
Xw_d1 d1 vss cparasitic c=0.5f
Xw_d3 d3 vss cparasitic c=0.5f
Xw_d5 d5 vss cparasitic c=0.5f
Xw_d7 d7 vss cparasitic c=0.5f
Xw_o o vss cparasitic c=3f

* output buffer
XB1n ob o vss vss sg13_lv_nmos w=1u l=0.13u
XB1p ob o vdd vdd sg13_lv_pmos w=2u l=0.13u
XB2n out ob vss vss sg13_lv_nmos w=2u l=0.13u
XB2p out ob vdd vdd sg13_lv_pmos w=4u l=0.13u
Xw_ob ob vss cparasitic c=1.4f
.ends comb
