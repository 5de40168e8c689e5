* comb: four-phase edge combiner, out = OR over k=0,2,4,6 of (tap_k AND NOT tap_k+1).
* Rises on the even taps, falls on the odd taps, for any tap duty 1/8..7/8.
*
* Structure. Each tap: the standard tap input inverter (I), then two sharpening
* inverters (F, G); odd taps one more (H). The last signal of every tap drives one
* PMOS and one NMOS of a single output node, so every tap edge acts as an inverter
* on `out`: even tap k rising -> g_k falls -> PMOS of pull-up branch k turns on
* (its partner, gated by h_k+1 = tap_k+1, is already on) and the NMOS of pull-down
* branch k-1 turns off.  Odd tap j rising -> h_j rises -> NMOS of pull-down branch j
* turns on (partner gated by g_j+1 = NOT tap_j+1, already on), PMOS of pull-up
* branch j-1 turns off.  Even and odd pulses tile the period, so out is never
* floating and never fought.
* Matching: a rising out edge passes I,F,G, the PMOS stack and the two-inverter
* buffer; a falling edge passes I,F,G,H, the NMOS stack and the buffer (parity forces
* one stage more on one side).  Matching only the sum would leave the skew moving
* with the N/P skew of the corner (sf, fs), so the N-transition time and the
* P-transition time are matched separately: the even taps' G has a weak NMOS (its
* fall takes about what the odd path's NMOS stack takes) and H has a weak PMOS (its
* rise takes about what the even path's PMOS stack takes).  Sizes from the comb
* skew runs over the five corners (benches/cells.sp, comb_skew_ps).
* In every branch the device that turns the branch on sits next to out and the
* one that ends the pulse sits at the rail, so the inner node is precharged to the
* rail when the pulse starts and all four branches switch alike.
.subckt comb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 out vdd vss
* -- tap0
XI0n tb0 tap0 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ standard tap input inverter (contract)
XI0p tb0 tap0 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ standard tap input inverter (contract)
XF0n f0 tb0 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ follower: small, keeps tb fast, restores the slow tap edge
XF0p f0 tb0 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ 2:1 P:N, switching point near vdd/2
XG0n g0 f0 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ even tap: weak N, its slow fall stands in for the NMOS stack time of the odd path (N time equal on both paths)
XG0p g0 f0 vdd vdd sg13_lv_pmos w=2u l=0.13u  $ drives the stack pair or H
Xw_tb0 tb0 vss cparasitic c=1.6f  $ 1 fan-out + 3 um
Xw_f0 f0 vss cparasitic c=1.6f  $ 1 fan-out + 3 um
Xw_g0 g0 vss cparasitic c=4f  $ 2 fan-outs + 10 um to the stack
* -- tap1
XI1n tb1 tap1 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ standard tap input inverter (contract)
XI1p tb1 tap1 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ standard tap input inverter (contract)
XF1n f1 tb1 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ follower: small, keeps tb fast, restores the slow tap edge
XF1p f1 tb1 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ 2:1 P:N, switching point near vdd/2
XG1n g1 f1 vss vss sg13_lv_nmos w=1u l=0.13u  $ odd tap: drives H
XG1p g1 f1 vdd vdd sg13_lv_pmos w=2u l=0.13u  $ drives the stack pair or H
XH1n h1 g1 vss vss sg13_lv_nmos w=1u l=0.13u  $ odd taps: the parity stage (rise path of out has one stage less)
XH1p h1 g1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ weak P: its slow rise stands in for the PMOS stack time of the even path (P time equal on both paths)
Xw_tb1 tb1 vss cparasitic c=1.6f  $ 1 fan-out + 3 um
Xw_f1 f1 vss cparasitic c=1.6f  $ 1 fan-out + 3 um
Xw_g1 g1 vss cparasitic c=1.6f  $ 1 fan-out + 3 um
Xw_h1 h1 vss cparasitic c=4f  $ 2 fan-outs + 10 um to the stack
* -- tap2
XI2n tb2 tap2 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ standard tap input inverter (contract)
XI2p tb2 tap2 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ standard tap input inverter (contract)
XF2n f2 tb2 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ follower: small, keeps tb fast, restores the slow tap edge
XF2p f2 tb2 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ 2:1 P:N, switching point near vdd/2
XG2n g2 f2 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ even tap: weak N, its slow fall stands in for the NMOS stack time of the odd path (N time equal on both paths)
XG2p g2 f2 vdd vdd sg13_lv_pmos w=2u l=0.13u  $ drives the stack pair or H
Xw_tb2 tb2 vss cparasitic c=1.6f  $ 1 fan-out + 3 um
Xw_f2 f2 vss cparasitic c=1.6f  $ 1 fan-out + 3 um
Xw_g2 g2 vss cparasitic c=4f  $ 2 fan-outs + 10 um to the stack
* -- tap3
XI3n tb3 tap3 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ standard tap input inverter (contract)
XI3p tb3 tap3 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ standard tap input inverter (contract)
XF3n f3 tb3 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ follower: small, keeps tb fast, restores the slow tap edge
XF3p f3 tb3 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ 2:1 P:N, switching point near vdd/2
XG3n g3 f3 vss vss sg13_lv_nmos w=1u l=0.13u  $ odd tap: drives H
XG3p g3 f3 vdd vdd sg13_lv_pmos w=2u l=0.13u  $ drives the stack pair or H
XH3n h3 g3 vss vss sg13_lv_nmos w=1u l=0.13u  $ odd taps: the parity stage (rise path of out has one stage less)
XH3p h3 g3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ weak P: its slow rise stands in for the PMOS stack time of the even path (P time equal on both paths)
Xw_tb3 tb3 vss cparasitic c=1.6f  $ 1 fan-out + 3 um
Xw_f3 f3 vss cparasitic c=1.6f  $ 1 fan-out + 3 um
Xw_g3 g3 vss cparasitic c=1.6f  $ 1 fan-out + 3 um
Xw_h3 h3 vss cparasitic c=4f  $ 2 fan-outs + 10 um to the stack
* -- tap4
XI4n tb4 tap4 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ standard tap input inverter (contract)
XI4p tb4 tap4 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ standard tap input inverter (contract)
XF4n f4 tb4 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ follower: small, keeps tb fast, restores the slow tap edge
XF4p f4 tb4 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ 2:1 P:N, switching point near vdd/2
XG4n g4 f4 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ even tap: weak N, its slow fall stands in for the NMOS stack time of the odd path (N time equal on both paths)
XG4p g4 f4 vdd vdd sg13_lv_pmos w=2u l=0.13u  $ drives the stack pair or H
Xw_tb4 tb4 vss cparasitic c=1.6f  $ 1 fan-out + 3 um
Xw_f4 f4 vss cparasitic c=1.6f  $ 1 fan-out + 3 um
Xw_g4 g4 vss cparasitic c=4f  $ 2 fan-outs + 10 um to the stack
* -- tap5
XI5n tb5 tap5 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ standard tap input inverter (contract)
XI5p tb5 tap5 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ standard tap input inverter (contract)
XF5n f5 tb5 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ follower: small, keeps tb fast, restores the slow tap edge
XF5p f5 tb5 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ 2:1 P:N, switching point near vdd/2
XG5n g5 f5 vss vss sg13_lv_nmos w=1u l=0.13u  $ odd tap: drives H
XG5p g5 f5 vdd vdd sg13_lv_pmos w=2u l=0.13u  $ drives the stack pair or H
XH5n h5 g5 vss vss sg13_lv_nmos w=1u l=0.13u  $ odd taps: the parity stage (rise path of out has one stage less)
XH5p h5 g5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ weak P: its slow rise stands in for the PMOS stack time of the even path (P time equal on both paths)
Xw_tb5 tb5 vss cparasitic c=1.6f  $ 1 fan-out + 3 um
Xw_f5 f5 vss cparasitic c=1.6f  $ 1 fan-out + 3 um
Xw_g5 g5 vss cparasitic c=1.6f  $ 1 fan-out + 3 um
Xw_h5 h5 vss cparasitic c=4f  $ 2 fan-outs + 10 um to the stack
* -- tap6
XI6n tb6 tap6 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ standard tap input inverter (contract)
XI6p tb6 tap6 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ standard tap input inverter (contract)
XF6n f6 tb6 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ follower: small, keeps tb fast, restores the slow tap edge
XF6p f6 tb6 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ 2:1 P:N, switching point near vdd/2
XG6n g6 f6 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ even tap: weak N, its slow fall stands in for the NMOS stack time of the odd path (N time equal on both paths)
XG6p g6 f6 vdd vdd sg13_lv_pmos w=2u l=0.13u  $ drives the stack pair or H
Xw_tb6 tb6 vss cparasitic c=1.6f  $ 1 fan-out + 3 um
Xw_f6 f6 vss cparasitic c=1.6f  $ 1 fan-out + 3 um
Xw_g6 g6 vss cparasitic c=4f  $ 2 fan-outs + 10 um to the stack
* -- tap7
XI7n tb7 tap7 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ standard tap input inverter (contract)
XI7p tb7 tap7 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ standard tap input inverter (contract)
XF7n f7 tb7 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ follower: small, keeps tb fast, restores the slow tap edge
XF7p f7 tb7 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ 2:1 P:N, switching point near vdd/2
XG7n g7 f7 vss vss sg13_lv_nmos w=1u l=0.13u  $ odd tap: drives H
XG7p g7 f7 vdd vdd sg13_lv_pmos w=2u l=0.13u  $ drives the stack pair or H
XH7n h7 g7 vss vss sg13_lv_nmos w=1u l=0.13u  $ odd taps: the parity stage (rise path of out has one stage less)
XH7p h7 g7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ weak P: its slow rise stands in for the PMOS stack time of the even path (P time equal on both paths)
Xw_tb7 tb7 vss cparasitic c=1.6f  $ 1 fan-out + 3 um
Xw_f7 f7 vss cparasitic c=1.6f  $ 1 fan-out + 3 um
Xw_g7 g7 vss cparasitic c=1.6f  $ 1 fan-out + 3 um
Xw_h7 h7 vss cparasitic c=4f  $ 2 fan-outs + 10 um to the stack
* -- output node: pull-up branches (even pulses), pull-down branches (odd pulses)
XPon0 o g0 u0 vdd sg13_lv_pmos w=1.8u l=0.13u  $ turns on at tap0 rise; next to out; width sets rise = fall
XPoff0 u0 h1 vdd vdd sg13_lv_pmos w=1.8u l=0.13u  $ ends the pulse at tap1 rise; at the rail
Xw_u0 u0 vss cparasitic c=0.5f  $ stack node, diffusion only
XPon2 o g2 u2 vdd sg13_lv_pmos w=1.8u l=0.13u  $ turns on at tap2 rise; next to out; width sets rise = fall
XPoff2 u2 h3 vdd vdd sg13_lv_pmos w=1.8u l=0.13u  $ ends the pulse at tap3 rise; at the rail
Xw_u2 u2 vss cparasitic c=0.5f  $ stack node, diffusion only
XPon4 o g4 u4 vdd sg13_lv_pmos w=1.8u l=0.13u  $ turns on at tap4 rise; next to out; width sets rise = fall
XPoff4 u4 h5 vdd vdd sg13_lv_pmos w=1.8u l=0.13u  $ ends the pulse at tap5 rise; at the rail
Xw_u4 u4 vss cparasitic c=0.5f  $ stack node, diffusion only
XPon6 o g6 u6 vdd sg13_lv_pmos w=1.8u l=0.13u  $ turns on at tap6 rise; next to out; width sets rise = fall
XPoff6 u6 h7 vdd vdd sg13_lv_pmos w=1.8u l=0.13u  $ ends the pulse at tap7 rise; at the rail
Xw_u6 u6 vss cparasitic c=0.5f  $ stack node, diffusion only
XNon1 o h1 d1 vss sg13_lv_nmos w=1u l=0.13u  $ turns on at tap1 rise; next to out
XNoff1 d1 g2 vss vss sg13_lv_nmos w=1u l=0.13u  $ ends the pulse at tap2 rise; at the rail
Xw_d1 d1 vss cparasitic c=0.5f  $ stack node, diffusion only
XNon3 o h3 d3 vss sg13_lv_nmos w=1u l=0.13u  $ turns on at tap3 rise; next to out
XNoff3 d3 g4 vss vss sg13_lv_nmos w=1u l=0.13u  $ ends the pulse at tap4 rise; at the rail
Xw_d3 d3 vss cparasitic c=0.5f  $ stack node, diffusion only
XNon5 o h5 d5 vss sg13_lv_nmos w=1u l=0.13u  $ turns on at tap5 rise; next to out
XNoff5 d5 g6 vss vss sg13_lv_nmos w=1u l=0.13u  $ ends the pulse at tap6 rise; at the rail
Xw_d5 d5 vss cparasitic c=0.5f  $ stack node, diffusion only
XNon7 o h7 d7 vss sg13_lv_nmos w=1u l=0.13u  $ turns on at tap7 rise; next to out
XNoff7 d7 g0 vss vss sg13_lv_nmos w=1u l=0.13u  $ ends the pulse at tap0 rise; at the rail
Xw_d7 d7 vss cparasitic c=0.5f  $ stack node, diffusion only
Xw_o o vss cparasitic c=3f  $ eight drains joined: 15 um of local route
XB1n ob o vss vss sg13_lv_nmos w=1u l=0.13u  $ output buffer: isolates the stack node from the load
XB1p ob o vdd vdd sg13_lv_pmos w=2u l=0.13u
XB2n out ob vss vss sg13_lv_nmos w=2u l=0.13u  $ output buffer
XB2p out ob vdd vdd sg13_lv_pmos w=4u l=0.13u
Xw_ob ob vss cparasitic c=1.4f
.ends comb
