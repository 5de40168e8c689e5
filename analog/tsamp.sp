* tsamp: the control logic's samplers, clocked by clk = clk_ctl (tap2 / 2, 37.5-75 MHz).
* On each rising edge of clk: su <= up, sd <= dn (positive-edge TSPC flip-flops U, D).
* Harmonic bits (design review DR4, second review case 2), from rising tap edges only:
*  shl: a NAND set/reset latch, SET by a short pulse at tap6's rising edge and CLEARED
*       by one at tap0's rising edge, sampled on clk (flip-flop L): 1 when D > 4T/3
*       (tap6 then rises after the next tap0, just before clk samples).
*  shs: tap0's level taken at tap6's rising edge (flip-flop C clocked by tap6), then
*       sampled on clk (flip-flop S): 1, with shl = 0, when D < 4dT/3.
* tap0 and tap6 pins: the standard tap input inverter each, and nothing else.
* Each TSPC flip-flop's stage-3 node z = NOT D after the edge; an inverter (or the next
* flip-flop's inversion) restores the polarity.  z carries a weak long-L keeper
* inverter pair so the outputs are static between the 13 ns clk edges at 125 C.
* Outputs are full-swing CMOS inverters.
.subckt tsamp clk up dn tap0 tap6 su sd shl shs vdd vss
* -- clk buffer: drives 12 clock gates of four flip-flops
XK1n ckb clk vss vss sg13_lv_nmos w=0.5u l=0.13u  $ clk_ctl input
XK1p ckb clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XK2n ck ckb vss vss sg13_lv_nmos w=1.5u l=0.13u  $ 12 um of clock gates at FO~3
XK2p ck ckb vdd vdd sg13_lv_pmos w=3u l=0.13u
* -- tap inputs
XI0n t0b tap0 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ standard tap input inverter (contract)
XI0p t0b tap0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XF0n t0 t0b vss vss sg13_lv_nmos w=0.5u l=0.13u  $ follower: sharpens the slow tap edge
XF0p t0 t0b vdd vdd sg13_lv_pmos w=1u l=0.13u
XI6n t6b tap6 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ standard tap input inverter (contract)
XI6p t6b tap6 vdd vdd sg13_lv_pmos w=1u l=0.13u
XF6n t6 t6b vss vss sg13_lv_nmos w=1u l=0.13u  $ follower: clocks flip-flop C (3 gates) and the pulse generator
XF6p t6 t6b vdd vdd sg13_lv_pmos w=2u l=0.13u
* -- rising-edge pulse generators: p = NAND(t, delayed NOT t), active low, ~150 ps wide
X0d1n d0a t0 vss vss sg13_lv_nmos w=0.3u l=0.4u  $ long-L delay inverters set the pulse width
X0d1p d0a t0 vdd vdd sg13_lv_pmos w=0.6u l=0.4u
X0d2n d0b d0a vss vss sg13_lv_nmos w=0.3u l=0.4u
X0d2p d0b d0a vdd vdd sg13_lv_pmos w=0.6u l=0.4u
X0d3n d0c d0b vss vss sg13_lv_nmos w=0.3u l=0.4u
X0d3p d0c d0b vdd vdd sg13_lv_pmos w=0.6u l=0.4u
X0pa p0b t0 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ NAND(t0, d0c): low from t0 rising until the delayed edge
X0pb p0b d0c vdd vdd sg13_lv_pmos w=1u l=0.13u
X0pc p0b t0 p0n vss sg13_lv_nmos w=1u l=0.13u
X0pd p0n d0c vss vss sg13_lv_nmos w=1u l=0.13u
Xw_d0a d0a vss cparasitic c=1.4f
Xw_d0b d0b vss cparasitic c=1.4f
Xw_d0c d0c vss cparasitic c=1.4f
Xw_p0b p0b vss cparasitic c=2f
X6d1n d6a t6 vss vss sg13_lv_nmos w=0.3u l=0.4u  $ long-L delay inverters set the pulse width
X6d1p d6a t6 vdd vdd sg13_lv_pmos w=0.6u l=0.4u
X6d2n d6b d6a vss vss sg13_lv_nmos w=0.3u l=0.4u
X6d2p d6b d6a vdd vdd sg13_lv_pmos w=0.6u l=0.4u
X6d3n d6c d6b vss vss sg13_lv_nmos w=0.3u l=0.4u
X6d3p d6c d6b vdd vdd sg13_lv_pmos w=0.6u l=0.4u
X6pa p6b t6 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ NAND(t6, d6c): low from t6 rising until the delayed edge
X6pb p6b d6c vdd vdd sg13_lv_pmos w=1u l=0.13u
X6pc p6b t6 p6n vss sg13_lv_nmos w=1u l=0.13u
X6pd p6n d6c vss vss sg13_lv_nmos w=1u l=0.13u
Xw_d6a d6a vss cparasitic c=1.4f
Xw_d6b d6b vss cparasitic c=1.4f
Xw_d6c d6c vss cparasitic c=1.4f
Xw_p6b p6b vss cparasitic c=2f
* -- shl latch: lat = NAND(p6b, latb), latb = NAND(p0b, lat)
XRa1p lat p6b vdd vdd sg13_lv_pmos w=1u l=0.13u  $ set: p6b low pulls lat up
XRa2p lat latb vdd vdd sg13_lv_pmos w=1u l=0.13u
XRa1n lat p6b ra vss sg13_lv_nmos w=1u l=0.13u
XRa2n ra latb vss vss sg13_lv_nmos w=1u l=0.13u
XRb1p latb p0b vdd vdd sg13_lv_pmos w=1u l=0.13u  $ clear: p0b low pulls latb up
XRb2p latb lat vdd vdd sg13_lv_pmos w=1u l=0.13u
XRb1n latb p0b rb vss sg13_lv_nmos w=1u l=0.13u
XRb2n rb lat vss vss sg13_lv_nmos w=1u l=0.13u
Xw_lat lat vss cparasitic c=3f
Xw_latb latb vss cparasitic c=2f
* -- TSPC flip-flop U: su <= up
XU1p Un1 up vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 1 data
XU2p Ux ck Un1 vdd sg13_lv_pmos w=1u l=0.13u  $ stage 1 clock
XU1n Ux up vss vss sg13_lv_nmos w=0.5u l=0.13u  $ stage 1 data
XU3p Uy ck vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 2 precharge
XU2n Uy Ux Un2 vss sg13_lv_nmos w=1u l=0.13u  $ stage 2 data
XU3n Un2 ck vss vss sg13_lv_nmos w=1u l=0.13u  $ stage 2 foot
XU4p zu Uy vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 3 pull-up
XU4n zu ck Un3 vss sg13_lv_nmos w=1u l=0.13u  $ stage 3 clock
XU5n Un3 Uy vss vss sg13_lv_nmos w=1u l=0.13u  $ stage 3 data
XUhp zu zui vdd vdd sg13_lv_pmos w=0.15u l=1u  $ weak static keeper on z (the clk_ctl-rate outputs hold 13 ns)
XUhn zu zui vss vss sg13_lv_nmos w=0.15u l=1u  $ weak static keeper on z
Xw_Ux Ux vss cparasitic c=1.6f
Xw_Uy Uy vss cparasitic c=2.6f
Xw_Un Un1 vss cparasitic c=0.3f
XUon su zu vss vss sg13_lv_nmos w=0.5u l=0.13u  $ output
XUop su zu vdd vdd sg13_lv_pmos w=1u l=0.13u
XUkn zui zu vss vss sg13_lv_nmos w=0.15u l=0.13u  $ keeper forward inverter
XUkp zui zu vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* -- TSPC flip-flop D: sd <= dn
XD1p Dn1 dn vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 1 data
XD2p Dx ck Dn1 vdd sg13_lv_pmos w=1u l=0.13u  $ stage 1 clock
XD1n Dx dn vss vss sg13_lv_nmos w=0.5u l=0.13u  $ stage 1 data
XD3p Dy ck vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 2 precharge
XD2n Dy Dx Dn2 vss sg13_lv_nmos w=1u l=0.13u  $ stage 2 data
XD3n Dn2 ck vss vss sg13_lv_nmos w=1u l=0.13u  $ stage 2 foot
XD4p zd Dy vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 3 pull-up
XD4n zd ck Dn3 vss sg13_lv_nmos w=1u l=0.13u  $ stage 3 clock
XD5n Dn3 Dy vss vss sg13_lv_nmos w=1u l=0.13u  $ stage 3 data
XDhp zd zdi vdd vdd sg13_lv_pmos w=0.15u l=1u  $ weak static keeper on z (the clk_ctl-rate outputs hold 13 ns)
XDhn zd zdi vss vss sg13_lv_nmos w=0.15u l=1u  $ weak static keeper on z
Xw_Dx Dx vss cparasitic c=1.6f
Xw_Dy Dy vss cparasitic c=2.6f
Xw_Dn Dn1 vss cparasitic c=0.3f
XDon sd zd vss vss sg13_lv_nmos w=0.5u l=0.13u  $ output
XDop sd zd vdd vdd sg13_lv_pmos w=1u l=0.13u
XDkn zdi zd vss vss sg13_lv_nmos w=0.15u l=0.13u  $ keeper forward inverter
XDkp zdi zd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* -- TSPC flip-flop L: shl <= lat
XL1p Ln1 lat vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 1 data
XL2p Lx ck Ln1 vdd sg13_lv_pmos w=1u l=0.13u  $ stage 1 clock
XL1n Lx lat vss vss sg13_lv_nmos w=0.5u l=0.13u  $ stage 1 data
XL3p Ly ck vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 2 precharge
XL2n Ly Lx Ln2 vss sg13_lv_nmos w=1u l=0.13u  $ stage 2 data
XL3n Ln2 ck vss vss sg13_lv_nmos w=1u l=0.13u  $ stage 2 foot
XL4p zl Ly vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 3 pull-up
XL4n zl ck Ln3 vss sg13_lv_nmos w=1u l=0.13u  $ stage 3 clock
XL5n Ln3 Ly vss vss sg13_lv_nmos w=1u l=0.13u  $ stage 3 data
XLhp zl zli vdd vdd sg13_lv_pmos w=0.15u l=1u  $ weak static keeper on z (the clk_ctl-rate outputs hold 13 ns)
XLhn zl zli vss vss sg13_lv_nmos w=0.15u l=1u  $ weak static keeper on z
Xw_Lx Lx vss cparasitic c=1.6f
Xw_Ly Ly vss cparasitic c=2.6f
Xw_Ln Ln1 vss cparasitic c=0.3f
XLon shl zl vss vss sg13_lv_nmos w=0.5u l=0.13u  $ output
XLop shl zl vdd vdd sg13_lv_pmos w=1u l=0.13u
XLkn zli zl vss vss sg13_lv_nmos w=0.15u l=0.13u  $ keeper forward inverter
XLkp zli zl vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* -- TSPC flip-flop C: zc = tap0 level at tap6 rising (D = NOT tap0)
XC1p Cn1 t0b vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 1 data
XC2p Cx t6 Cn1 vdd sg13_lv_pmos w=1u l=0.13u  $ stage 1 clock
XC1n Cx t0b vss vss sg13_lv_nmos w=0.5u l=0.13u  $ stage 1 data
XC3p Cy t6 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 2 precharge
XC2n Cy Cx Cn2 vss sg13_lv_nmos w=1u l=0.13u  $ stage 2 data
XC3n Cn2 t6 vss vss sg13_lv_nmos w=1u l=0.13u  $ stage 2 foot
XC4p zc Cy vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 3 pull-up
XC4n zc t6 Cn3 vss sg13_lv_nmos w=1u l=0.13u  $ stage 3 clock
XC5n Cn3 Cy vss vss sg13_lv_nmos w=1u l=0.13u  $ stage 3 data
XChp zc zci vdd vdd sg13_lv_pmos w=0.15u l=1u  $ weak static keeper on z (the clk_ctl-rate outputs hold 13 ns)
XChn zc zci vss vss sg13_lv_nmos w=0.15u l=1u  $ weak static keeper on z
Xw_Cx Cx vss cparasitic c=1.6f
Xw_Cy Cy vss cparasitic c=2.6f
Xw_Cn Cn1 vss cparasitic c=0.3f
XCkn zci zc vss vss sg13_lv_nmos w=0.15u l=0.13u  $ keeper forward inverter
XCkp zci zc vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* -- TSPC flip-flop S: zs = NOT (tap0 level) at clk rising
XS1p Sn1 zc vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 1 data
XS2p Sx ck Sn1 vdd sg13_lv_pmos w=1u l=0.13u  $ stage 1 clock
XS1n Sx zc vss vss sg13_lv_nmos w=0.5u l=0.13u  $ stage 1 data
XS3p Sy ck vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 2 precharge
XS2n Sy Sx Sn2 vss sg13_lv_nmos w=1u l=0.13u  $ stage 2 data
XS3n Sn2 ck vss vss sg13_lv_nmos w=1u l=0.13u  $ stage 2 foot
XS4p zs Sy vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 3 pull-up
XS4n zs ck Sn3 vss sg13_lv_nmos w=1u l=0.13u  $ stage 3 clock
XS5n Sn3 Sy vss vss sg13_lv_nmos w=1u l=0.13u  $ stage 3 data
XShp zs zsi vdd vdd sg13_lv_pmos w=0.15u l=1u  $ weak static keeper on z (the clk_ctl-rate outputs hold 13 ns)
XShn zs zsi vss vss sg13_lv_nmos w=0.15u l=1u  $ weak static keeper on z
Xw_Sx Sx vss cparasitic c=1.6f
Xw_Sy Sy vss cparasitic c=2.6f
Xw_Sn Sn1 vss cparasitic c=0.3f
XSon shs zs vss vss sg13_lv_nmos w=0.5u l=0.13u  $ output
XSop shs zs vdd vdd sg13_lv_pmos w=1u l=0.13u
XSkn zsi zs vss vss sg13_lv_nmos w=0.15u l=0.13u  $ keeper forward inverter
XSkp zsi zs vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* -- wire loads of the remaining nets
Xw_ckb ckb vss cparasitic c=1.6f
Xw_ck ck vss cparasitic c=16f  $ 12 fan-outs + 20 um
Xw_t0b t0b vss cparasitic c=4f  $ 2 fan-outs + 10 um
Xw_t0 t0 vss cparasitic c=2.6f
Xw_t6b t6b vss cparasitic c=1.6f
Xw_t6 t6 vss cparasitic c=6f  $ 4 fan-outs + 10 um
Xw_zu zu vss cparasitic c=2.6f
Xw_zd zd vss cparasitic c=2.6f
Xw_zl zl vss cparasitic c=2.6f
Xw_zc zc vss cparasitic c=4f  $ 3 fan-outs + 5 um
Xw_zs zs vss cparasitic c=2.6f
.ends tsamp
