* comb: four-phase edge combiner, out = OR over k=0,2,4,6 of (tap_k AND NOT tap_k+1).
* Rises on the even taps, falls on the odd taps, for any tap duty 1/8..7/8.
*
* Structure (lean, 44 devices: simulation cost, doc/failures/cells-simulation-cost.md).
* Each tap: the standard tap input inverter (I) and nothing else on the pin.  Even taps:
* tb_k = NOT tap_k drives the stack gates directly.  Odd taps: one more inverter H gives
* h_j = tap_j.  Every tap edge acts as an inverter on the single node o:
* even tap k rising -> tb_k falls -> PMOS of pull-up branch k turns on (its partner,
* gated by h_k+1 = tap_k+1, is already on) and the NMOS of pull-down branch k-1 turns
* off.  Odd tap j rising -> h_j rises -> NMOS of pull-down branch j turns on (partner
* gated by tb_j+1 = NOT tap_j+1, already on), PMOS of pull-up branch j-1 turns off.
* Even and odd pulses tile the period, so o is never floating and never fought.
* Matching: a rising out edge passes I (N-fall, loaded by the stack pair), the PMOS
* stack (P) and the two-inverter buffer; a falling edge passes I (N-fall, light load),
* H (P-rise), the NMOS stack (N) and the buffer.  The N-time and the P-time are matched
* separately (the corner-skew lesson, doc/failures/comb-skew-corners.md): the even
* tap's heavily loaded input-inverter fall stands in for the odd path's light
* input-inverter fall plus its NMOS stack; H's PMOS rise (into the stack pair) stands
* in for the even path's PMOS stack rise.  Sizes from comb_skew_ps (benches/cells.sp)
* over the five corners, with tap-like input edges (rise 1.25 ns, fall 0.8 ns: the line's own
* edges at lock).  The even path's heavy input-inverter fall grows with the tap's rise time, so
* the balance holds for that slew only: with 0.625 ns ramps the same comb reads ~2 % high duty
* (doc/failures/comb-duty-tap-slew.md); XNoff sets it (1.5 -> 1.2 um: +0.5 % duty).
* In every branch the device that turns the branch on sits next to o and the one
* that ends the pulse sits at the rail, so the inner node is precharged to the rail
* when the pulse starts and all four branches switch alike.
.subckt comb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 out vdd vss
* -- tap0
XI0n tb0 tap0 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ standard tap input inverter (contract)
XI0p tb0 tap0 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ standard tap input inverter (contract)
Xw_tb0 tb0 vss cparasitic c=4f  $ 2 fan-outs (the stack pair) + 10 um to the stack
* -- tap1
XI1n tb1 tap1 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ standard tap input inverter (contract)
XI1p tb1 tap1 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ standard tap input inverter (contract)
XH1n h1 tb1 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ odd taps: the parity stage
XH1p h1 tb1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u  $ weak P: its rise into the stack pair stands in for the even path's PMOS stack (P time equal on both paths)
Xw_tb1 tb1 vss cparasitic c=1.6f  $ 1 fan-out + 3 um
Xw_h1 h1 vss cparasitic c=4f  $ 2 fan-outs + 10 um to the stack
* -- tap2
XI2n tb2 tap2 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ standard tap input inverter (contract)
XI2p tb2 tap2 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ standard tap input inverter (contract)
Xw_tb2 tb2 vss cparasitic c=4f  $ 2 fan-outs (the stack pair) + 10 um to the stack
* -- tap3
XI3n tb3 tap3 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ standard tap input inverter (contract)
XI3p tb3 tap3 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ standard tap input inverter (contract)
XH3n h3 tb3 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ odd taps: the parity stage
XH3p h3 tb3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u  $ weak P: its rise into the stack pair stands in for the even path's PMOS stack (P time equal on both paths)
Xw_tb3 tb3 vss cparasitic c=1.6f  $ 1 fan-out + 3 um
Xw_h3 h3 vss cparasitic c=4f  $ 2 fan-outs + 10 um to the stack
* -- tap4
XI4n tb4 tap4 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ standard tap input inverter (contract)
XI4p tb4 tap4 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ standard tap input inverter (contract)
Xw_tb4 tb4 vss cparasitic c=4f  $ 2 fan-outs (the stack pair) + 10 um to the stack
* -- tap5
XI5n tb5 tap5 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ standard tap input inverter (contract)
XI5p tb5 tap5 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ standard tap input inverter (contract)
XH5n h5 tb5 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ odd taps: the parity stage
XH5p h5 tb5 vdd vdd sg13_lv_pmos w=0.4u l=0.13u  $ weak P: its rise into the stack pair stands in for the even path's PMOS stack (P time equal on both paths)
Xw_tb5 tb5 vss cparasitic c=1.6f  $ 1 fan-out + 3 um
Xw_h5 h5 vss cparasitic c=4f  $ 2 fan-outs + 10 um to the stack
* -- tap6
XI6n tb6 tap6 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ standard tap input inverter (contract)
XI6p tb6 tap6 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ standard tap input inverter (contract)
Xw_tb6 tb6 vss cparasitic c=4f  $ 2 fan-outs (the stack pair) + 10 um to the stack
* -- tap7
XI7n tb7 tap7 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ standard tap input inverter (contract)
XI7p tb7 tap7 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ standard tap input inverter (contract)
XH7n h7 tb7 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ odd taps: the parity stage
XH7p h7 tb7 vdd vdd sg13_lv_pmos w=0.4u l=0.13u  $ weak P: its rise into the stack pair stands in for the even path's PMOS stack (P time equal on both paths)
Xw_tb7 tb7 vss cparasitic c=1.6f  $ 1 fan-out + 3 um
Xw_h7 h7 vss cparasitic c=4f  $ 2 fan-outs + 10 um to the stack
* -- output node: pull-up branches (even pulses), pull-down branches (odd pulses)
XPon0 o tb0 u0 vdd sg13_lv_pmos w=1.8u l=0.13u  $ turns on at tap0 rise; next to o; width sets rise = fall
XPoff0 u0 h1 vdd vdd sg13_lv_pmos w=1.8u l=0.13u  $ ends the pulse at tap1 rise; at the rail
Xw_u0 u0 vss cparasitic c=0.5f  $ stack node, diffusion only
XPon2 o tb2 u2 vdd sg13_lv_pmos w=1.8u l=0.13u  $ turns on at tap2 rise; next to o; width sets rise = fall
XPoff2 u2 h3 vdd vdd sg13_lv_pmos w=1.8u l=0.13u  $ ends the pulse at tap3 rise; at the rail
Xw_u2 u2 vss cparasitic c=0.5f  $ stack node, diffusion only
XPon4 o tb4 u4 vdd sg13_lv_pmos w=1.8u l=0.13u  $ turns on at tap4 rise; next to o; width sets rise = fall
XPoff4 u4 h5 vdd vdd sg13_lv_pmos w=1.8u l=0.13u  $ ends the pulse at tap5 rise; at the rail
Xw_u4 u4 vss cparasitic c=0.5f  $ stack node, diffusion only
XPon6 o tb6 u6 vdd sg13_lv_pmos w=1.8u l=0.13u  $ turns on at tap6 rise; next to o; width sets rise = fall
XPoff6 u6 h7 vdd vdd sg13_lv_pmos w=1.8u l=0.13u  $ ends the pulse at tap7 rise; at the rail
Xw_u6 u6 vss cparasitic c=0.5f  $ stack node, diffusion only
XNon1 o h1 d1 vss sg13_lv_nmos w=1.5u l=0.13u  $ turns on at tap1 rise; next to o; its gate load also slows the even taps' input-inverter fall (N time matching)
XNoff1 d1 tb2 vss vss sg13_lv_nmos w=1.2u l=0.13u  $ ends the pulse at tap2 rise; at the rail; 1.2 um: lighter on the even tap's input inverter and a slower odd stack (duty with tap-like edges)
Xw_d1 d1 vss cparasitic c=0.5f  $ stack node, diffusion only
XNon3 o h3 d3 vss sg13_lv_nmos w=1.5u l=0.13u  $ turns on at tap3 rise; next to o; its gate load also slows the even taps' input-inverter fall (N time matching)
XNoff3 d3 tb4 vss vss sg13_lv_nmos w=1.2u l=0.13u  $ ends the pulse at tap4 rise; at the rail; as XNoff1
Xw_d3 d3 vss cparasitic c=0.5f  $ stack node, diffusion only
XNon5 o h5 d5 vss sg13_lv_nmos w=1.5u l=0.13u  $ turns on at tap5 rise; next to o; its gate load also slows the even taps' input-inverter fall (N time matching)
XNoff5 d5 tb6 vss vss sg13_lv_nmos w=1.2u l=0.13u  $ ends the pulse at tap6 rise; at the rail; as XNoff1
Xw_d5 d5 vss cparasitic c=0.5f  $ stack node, diffusion only
XNon7 o h7 d7 vss sg13_lv_nmos w=1.5u l=0.13u  $ turns on at tap7 rise; next to o; its gate load also slows the even taps' input-inverter fall (N time matching)
XNoff7 d7 tb0 vss vss sg13_lv_nmos w=1.2u l=0.13u  $ ends the pulse at tap0 rise; at the rail; as XNoff1
Xw_d7 d7 vss cparasitic c=0.5f  $ stack node, diffusion only
Xw_o o vss cparasitic c=3f  $ eight drains joined: 15 um of local route
XB1n ob o vss vss sg13_lv_nmos w=1u l=0.13u  $ output buffer: isolates o from the load
XB1p ob o vdd vdd sg13_lv_pmos w=2u l=0.13u
XB2n out ob vss vss sg13_lv_nmos w=2u l=0.13u  $ output buffer
XB2p out ob vdd vdd sg13_lv_pmos w=4u l=0.13u
Xw_ob ob vss cparasitic c=1.4f
.ends comb
