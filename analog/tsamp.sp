* tsamp: the control logic's samplers, clocked by clk = clk_ctl (tap2 / 2, 37.5-75 MHz).
* On each rising edge of clk: su <= up, sd <= dn (positive-edge TSPC flip-flops U, D).
* Harmonic bits (design review DR4, second review case 2), from rising tap edges only:
*  shl: a set/reset latch (lat, latb), SET at tap6's rising edge and CLEARED at tap0's,
*       sampled on clk (flip-flop L): 1 when D > 4T/3 (tap6 then rises after the next
*       tap0, just before clk samples).
*  shs: tap0's level taken at tap6's rising edge (flip-flop C clocked by tap6), then
*       sampled on clk (flip-flop S): 1, with shl = 0, when D < 4dT/3.
* Lean form (70 devices, was 113: doc/failures/cells-simulation-cost.md):
*  - the edge pulses are built into the latch: a two-PMOS stack pulls lat up while tap6
*    is high (t6b low) and its delayed copy x6 is still low, i.e. for the delay of the
*    weak inverter X6 after tap6 rises; the same on latb from tap0.  The latch's own inverters are weak
*    (long-L NMOS) so the stacks overpower them.
*  - C is a negative-edge TSPC flip-flop clocked by t6b (the tap6 input inverter's
*    output), so tap0's level is taken one inverter delay after tap6 rises, as before.
*  - the four clk flip-flops share one clocked stage-2 foot (their y nodes all evaluate
*    while ck is high; while ck is low the foot is off and every y is precharged).
*  - no keepers: each flip-flop's stage-3 node z is driven while ck is high and held
*    dynamically while ck is low (half a clk_ctl period, 13.3 ns at the slowest); the
*    output inverter keeps the pins full-swing and static-driven.
* tap0 and tap6 pins: the standard tap input inverter each, and nothing else.
.subckt tsamp clk up dn tap0 tap6 su sd shl shs vdd vss
* -- clk buffer: drives 12 clock gates and the shared foot
XK1n ckb clk vss vss sg13_lv_nmos w=0.5u l=0.13u  $ clk_ctl input
XK1p ckb clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XK2n ck ckb vss vss sg13_lv_nmos w=1.5u l=0.13u  $ 15 um of clock gates at FO~3
XK2p ck ckb vdd vdd sg13_lv_pmos w=3u l=0.13u
XFn n2s ck vss vss sg13_lv_nmos w=3u l=0.13u  $ shared stage-2 foot of U, D, L, S: 3 um for up to four y nodes at once
* -- tap inputs and their delayed copies
XI0n t0b tap0 vss vss sg13_lv_nmos w=1u l=0.8u  $ standard tap input
XI0p t0b tap0 vdd vdd sg13_lv_pmos w=4u l=0.5u
XI6n t6b tap6 vss vss sg13_lv_nmos w=1u l=0.8u  $ standard tap input
XI6p t6b tap6 vdd vdd sg13_lv_pmos w=4u l=0.5u
XX0n x0 t0b vss vss sg13_lv_nmos w=0.3u l=0.13u  $ x0 = tap0 delayed: ends the clear pulse
XX0p x0 t0b vdd vdd sg13_lv_pmos w=0.3u l=1u  $ weak long-L PMOS: its slow rise sets the clear pulse width
XX6n x6 t6b vss vss sg13_lv_nmos w=0.3u l=0.13u  $ x6 = tap6 delayed: ends the set pulse
XX6p x6 t6b vdd vdd sg13_lv_pmos w=0.3u l=1u  $ weak long-L PMOS: its slow rise sets the set pulse width
* -- shl latch: set (lat up) just after tap6 rises, clear (latb up) just after tap0 rises
XP6a sn x6 vdd vdd sg13_lv_pmos w=2u l=0.13u  $ set stack: x6 still low ...
XP6b lat t6b sn vdd sg13_lv_pmos w=2u l=0.13u  $ ... and tap6 already high; next to lat
XP0a rn x0 vdd vdd sg13_lv_pmos w=2u l=0.13u  $ clear stack: x0 still low ...
XP0b latb t0b rn vdd sg13_lv_pmos w=2u l=0.13u  $ ... and tap0 already high; next to latb
XLan lat latb vss vss sg13_lv_nmos w=0.3u l=0.5u  $ weak latch inverters: lose to the stacks
XLap lat latb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XLbn latb lat vss vss sg13_lv_nmos w=0.3u l=0.5u
XLbp latb lat vdd vdd sg13_lv_pmos w=0.3u l=0.13u
Xw_sn sn vss cparasitic c=0.5f
Xw_rn rn vss cparasitic c=0.5f
Xw_lat lat vss cparasitic c=3f
Xw_latb latb vss cparasitic c=2f
* -- TSPC flip-flop U: su <= up (zu = NOT up)
XU1p Un1 up vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 1 data
XU2p Ux ck Un1 vdd sg13_lv_pmos w=1u l=0.13u  $ stage 1 clock, next to x so x holds while the clock is high
XU1n Ux up vss vss sg13_lv_nmos w=0.5u l=0.13u  $ stage 1 data
XU3p Uy ck vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 2 precharge
XU2n Uy Ux n2s vss sg13_lv_nmos w=1u l=0.13u  $ stage 2 data, onto the shared clocked foot
XU4p zu Uy vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 3 pull-up
XU4n zu ck Un3 vss sg13_lv_nmos w=1u l=0.13u  $ stage 3 clock
XU5n Un3 Uy vss vss sg13_lv_nmos w=1u l=0.13u  $ stage 3 data
Xw_Ux Ux vss cparasitic c=1.6f
Xw_Uy Uy vss cparasitic c=2.6f
Xw_Un1 Un1 vss cparasitic c=0.3f
XUon su zu vss vss sg13_lv_nmos w=0.5u l=0.13u  $ output, full-swing and static
XUop su zu vdd vdd sg13_lv_pmos w=1u l=0.13u
Xw_Uz zu vss cparasitic c=2f  $ 1 fan-out + 5 um
* -- TSPC flip-flop D: sd <= dn (zd = NOT dn)
XD1p Dn1 dn vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 1 data
XD2p Dx ck Dn1 vdd sg13_lv_pmos w=1u l=0.13u  $ stage 1 clock, next to x so x holds while the clock is high
XD1n Dx dn vss vss sg13_lv_nmos w=0.5u l=0.13u  $ stage 1 data
XD3p Dy ck vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 2 precharge
XD2n Dy Dx n2s vss sg13_lv_nmos w=1u l=0.13u  $ stage 2 data, onto the shared clocked foot
XD4p zd Dy vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 3 pull-up
XD4n zd ck Dn3 vss sg13_lv_nmos w=1u l=0.13u  $ stage 3 clock
XD5n Dn3 Dy vss vss sg13_lv_nmos w=1u l=0.13u  $ stage 3 data
Xw_Dx Dx vss cparasitic c=1.6f
Xw_Dy Dy vss cparasitic c=2.6f
Xw_Dn1 Dn1 vss cparasitic c=0.3f
XDon sd zd vss vss sg13_lv_nmos w=0.5u l=0.13u  $ output, full-swing and static
XDop sd zd vdd vdd sg13_lv_pmos w=1u l=0.13u
Xw_Dz zd vss cparasitic c=2f  $ 1 fan-out + 5 um
* -- TSPC flip-flop L: shl <= lat (zl = NOT lat)
XL1p Ln1 lat vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 1 data
XL2p Lx ck Ln1 vdd sg13_lv_pmos w=1u l=0.13u  $ stage 1 clock, next to x so x holds while the clock is high
XL1n Lx lat vss vss sg13_lv_nmos w=0.5u l=0.13u  $ stage 1 data
XL3p Ly ck vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 2 precharge
XL2n Ly Lx n2s vss sg13_lv_nmos w=1u l=0.13u  $ stage 2 data, onto the shared clocked foot
XL4p zl Ly vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 3 pull-up
XL4n zl ck Ln3 vss sg13_lv_nmos w=1u l=0.13u  $ stage 3 clock
XL5n Ln3 Ly vss vss sg13_lv_nmos w=1u l=0.13u  $ stage 3 data
Xw_Lx Lx vss cparasitic c=1.6f
Xw_Ly Ly vss cparasitic c=2.6f
Xw_Ln1 Ln1 vss cparasitic c=0.3f
XLon shl zl vss vss sg13_lv_nmos w=0.5u l=0.13u  $ output, full-swing and static
XLop shl zl vdd vdd sg13_lv_pmos w=1u l=0.13u
Xw_Lz zl vss cparasitic c=2f  $ 1 fan-out + 5 um
* -- negative-edge TSPC flip-flop C, clocked by t6b (falls when tap6 rises):
*    zc = tap0 level at tap6 rising (D = t0b = NOT tap0)
XC1n Cn1 t0b vss vss sg13_lv_nmos w=1u l=0.13u  $ stage 1 data (n-latch, transparent while t6b is high)
XC2n Cx t6b Cn1 vss sg13_lv_nmos w=1u l=0.13u  $ stage 1 clock, next to x
XC1p Cx t0b vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 1 data
XC3n Cy t6b vss vss sg13_lv_nmos w=0.5u l=0.13u  $ stage 2 pre-discharge while t6b is high
XC2p Cy Cx Cn2 vdd sg13_lv_pmos w=2u l=0.13u  $ stage 2 data
XC3p Cn2 t6b vdd vdd sg13_lv_pmos w=2u l=0.13u  $ stage 2 clocked head
XC4n zc Cy vss vss sg13_lv_nmos w=1u l=0.13u  $ stage 3 pull-down
XC4p zc t6b Cn3 vdd sg13_lv_pmos w=2u l=0.13u  $ stage 3 clock
XC5p Cn3 Cy vdd vdd sg13_lv_pmos w=2u l=0.13u  $ stage 3 data
Xw_Cx Cx vss cparasitic c=1.6f
Xw_Cy Cy vss cparasitic c=2.6f
Xw_Cn1 Cn1 vss cparasitic c=0.3f
* -- TSPC flip-flop S: shs <= zc (zs = NOT zc)
XS1p Sn1 zc vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 1 data
XS2p Sx ck Sn1 vdd sg13_lv_pmos w=1u l=0.13u  $ stage 1 clock, next to x so x holds while the clock is high
XS1n Sx zc vss vss sg13_lv_nmos w=0.5u l=0.13u  $ stage 1 data
XS3p Sy ck vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 2 precharge
XS2n Sy Sx n2s vss sg13_lv_nmos w=1u l=0.13u  $ stage 2 data, onto the shared clocked foot
XS4p zs Sy vdd vdd sg13_lv_pmos w=1u l=0.13u  $ stage 3 pull-up
XS4n zs ck Sn3 vss sg13_lv_nmos w=1u l=0.13u  $ stage 3 clock
XS5n Sn3 Sy vss vss sg13_lv_nmos w=1u l=0.13u  $ stage 3 data
Xw_Sx Sx vss cparasitic c=1.6f
Xw_Sy Sy vss cparasitic c=2.6f
Xw_Sn1 Sn1 vss cparasitic c=0.3f
XSon shs zs vss vss sg13_lv_nmos w=0.5u l=0.13u  $ output, full-swing and static
XSop shs zs vdd vdd sg13_lv_pmos w=1u l=0.13u
Xw_Sz zs vss cparasitic c=2f  $ 1 fan-out + 5 um
* -- wire loads of the remaining nets
Xw_ckb ckb vss cparasitic c=1.6f
Xw_ck ck vss cparasitic c=17f  $ 13 fan-outs + 20 um
Xw_n2s n2s vss cparasitic c=2f  $ four drains + 5 um
Xw_t0b t0b vss cparasitic c=4f  $ 3 fan-outs + 5 um
Xw_t6b t6b vss cparasitic c=6f  $ 4 fan-outs (C's clock, the set stack, x6) + 10 um
Xw_x0 x0 vss cparasitic c=1.6f
Xw_x6 x6 vss cparasitic c=1.6f  $ 1 fan-out + 3 um
Xw_zc zc vss cparasitic c=2.6f  $ 2 fan-outs + 3 um
.ends tsamp
