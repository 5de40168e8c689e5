* tsamp: samplers on clk_ctl
.subckt tsamp clk up dn tap0 tap6 su sd shl shs vdd vss

* clock buffer
XK1n ckb clk vss vss sg13_lv_nmos w=0.5u l=0.13u
XK1p ckb clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XK2n ck ckb vss vss sg13_lv_nmos w=1.5u l=0.13u
XK2p ck ckb vdd vdd sg13_lv_pmos w=3u l=0.13u

* tap inputs and their delayed copies
XI0n t0b tap0 vss vss sg13_lv_nmos w=1u l=0.8u  $ standard tap input
XI0p t0b tap0 vdd vdd sg13_lv_pmos w=4u l=0.5u
XI6n t6b tap6 vss vss sg13_lv_nmos w=1u l=0.8u  $ standard tap input
XI6p t6b tap6 vdd vdd sg13_lv_pmos w=4u l=0.5u
XX0n x0 t0b vss vss sg13_lv_nmos w=0.3u l=0.13u
XX0p x0 t0b vdd vdd sg13_lv_pmos w=0.3u l=1u  $ slow rise sets the clear pulse width
XX6n x6 t6b vss vss sg13_lv_nmos w=0.3u l=0.13u
XX6p x6 t6b vdd vdd sg13_lv_pmos w=0.3u l=1u  $ slow rise sets the set pulse width

* shl latch, set after tap6 rises, cleared after tap0 rises
XP6a sn x6 vdd vdd sg13_lv_pmos w=2u l=0.13u
XP6b lat t6b sn vdd sg13_lv_pmos w=2u l=0.13u
XP0a rn x0 vdd vdd sg13_lv_pmos w=2u l=0.13u
XP0b latb t0b rn vdd sg13_lv_pmos w=2u l=0.13u
XLan lat latb vss vss sg13_lv_nmos w=0.3u l=0.5u  $ weak, so that the stacks win
XLap lat latb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XLbn latb lat vss vss sg13_lv_nmos w=0.3u l=0.5u
XLbp latb lat vdd vdd sg13_lv_pmos w=0.3u l=0.13u
Xw_sn sn vss cparasitic c=0.5f
Xw_rn rn vss cparasitic c=0.5f
Xw_lat lat vss cparasitic c=3f
Xw_latb latb vss cparasitic c=2f

* flip-flop U, su from up
XU1p Un1 up vdd vdd sg13_lv_pmos w=1u l=0.13u
XU2p Ux ck Un1 vdd sg13_lv_pmos w=1u l=0.13u
XU1n Ux up vss vss sg13_lv_nmos w=0.5u l=0.13u
XU3p Uy ck vdd vdd sg13_lv_pmos w=1u l=0.13u
XU2n Uy Ux Un2 vss sg13_lv_nmos w=1.5u l=0.13u
XU3n Un2 ck vss vss sg13_lv_nmos w=1.5u l=0.13u  $ own foot: y falls before z can dip
XU4p zu Uy vdd vdd sg13_lv_pmos w=1u l=0.13u
XU4n zu ck Un3 vss sg13_lv_nmos w=0.5u l=0.13u  $ half stage 2's strength, so z holds while y falls
XU5n Un3 Uy vss vss sg13_lv_nmos w=0.5u l=0.13u
Xw_Ux Ux vss cparasitic c=1.6f
Xw_Uy Uy vss cparasitic c=2.6f
Xw_Un1 Un1 vss cparasitic c=0.3f
Xw_Un2 Un2 vss cparasitic c=0.3f
XUon su zu vss vss sg13_lv_nmos w=0.5u l=0.13u
XUop su zu vdd vdd sg13_lv_pmos w=1u l=0.13u
Xw_Uz zu vss cparasitic c=2f

* flip-flop D, sd from dn
XD1p Dn1 dn vdd vdd sg13_lv_pmos w=1u l=0.13u
XD2p Dx ck Dn1 vdd sg13_lv_pmos w=1u l=0.13u
XD1n Dx dn vss vss sg13_lv_nmos w=0.5u l=0.13u
XD3p Dy ck vdd vdd sg13_lv_pmos w=1u l=0.13u
XD2n Dy Dx Dn2 vss sg13_lv_nmos w=1.5u l=0.13u
XD3n Dn2 ck vss vss sg13_lv_nmos w=1.5u l=0.13u
XD4p zd Dy vdd vdd sg13_lv_pmos w=1u l=0.13u
XD4n zd ck Dn3 vss sg13_lv_nmos w=0.5u l=0.13u
XD5n Dn3 Dy vss vss sg13_lv_nmos w=0.5u l=0.13u
Xw_Dx Dx vss cparasitic c=1.6f
Xw_Dy Dy vss cparasitic c=2.6f
Xw_Dn1 Dn1 vss cparasitic c=0.3f
Xw_Dn2 Dn2 vss cparasitic c=0.3f
XDon sd zd vss vss sg13_lv_nmos w=0.5u l=0.13u
XDop sd zd vdd vdd sg13_lv_pmos w=1u l=0.13u
Xw_Dz zd vss cparasitic c=2f

* flip-flop L, shl from the latch
XL1p Ln1 lat vdd vdd sg13_lv_pmos w=1u l=0.13u
XL2p Lx ck Ln1 vdd sg13_lv_pmos w=1u l=0.13u
XL1n Lx lat vss vss sg13_lv_nmos w=0.5u l=0.13u
XL3p Ly ck vdd vdd sg13_lv_pmos w=1u l=0.13u
XL2n Ly Lx Ln2 vss sg13_lv_nmos w=1.5u l=0.13u
XL3n Ln2 ck vss vss sg13_lv_nmos w=1.5u l=0.13u
XL4p zl Ly vdd vdd sg13_lv_pmos w=1u l=0.13u
XL4n zl ck Ln3 vss sg13_lv_nmos w=0.5u l=0.13u
XL5n Ln3 Ly vss vss sg13_lv_nmos w=0.5u l=0.13u
Xw_Lx Lx vss cparasitic c=1.6f
Xw_Ly Ly vss cparasitic c=2.6f
Xw_Ln1 Ln1 vss cparasitic c=0.3f
Xw_Ln2 Ln2 vss cparasitic c=0.3f
XLon shl zl vss vss sg13_lv_nmos w=0.5u l=0.13u
XLop shl zl vdd vdd sg13_lv_pmos w=1u l=0.13u
Xw_Lz zl vss cparasitic c=2f

* flip-flop C, tap0's level at tap6's rise (clocked by t6b falling)
XC1n Cn1 t0b vss vss sg13_lv_nmos w=1u l=0.13u
XC2n Cx t6b Cn1 vss sg13_lv_nmos w=1u l=0.13u
XC1p Cx t0b vdd vdd sg13_lv_pmos w=1u l=0.13u
XC3n Cy t6b vss vss sg13_lv_nmos w=0.5u l=0.13u
XC2p Cy Cx Cn2 vdd sg13_lv_pmos w=2u l=0.13u
XC3p Cn2 t6b vdd vdd sg13_lv_pmos w=2u l=0.13u
XC4n zc Cy vss vss sg13_lv_nmos w=1u l=0.13u
XC4p zc t6b Cn3 vdd sg13_lv_pmos w=2u l=0.13u
XC5p Cn3 Cy vdd vdd sg13_lv_pmos w=2u l=0.13u
Xw_Cx Cx vss cparasitic c=1.6f
Xw_Cy Cy vss cparasitic c=2.6f
Xw_Cn1 Cn1 vss cparasitic c=0.3f

* flip-flop E, tap6's level at tap0's rise (clocked by t0c falling), C's mirror. Below 50 %
* duty the detector is right only from (1 - d) T, and C reads too short only below 4/3 d T
* (0.53 T at 40 %): tap6 low at tap0's rise adds every D below 4/3 (1 - d) T (0.8 T at 40 %,
* 0.67 T at 50 %, within C's span above), so shs covers D < 4/3 max(d, 1 - d) T
XB0n t0n t0b vss vss sg13_lv_nmos w=0.3u l=0.13u  $ small: t0b is the weak standard tap input's
XB0p t0n t0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XB1n t0c t0n vss vss sg13_lv_nmos w=1u l=0.13u  $ drives E's clock gates
XB1p t0c t0n vdd vdd sg13_lv_pmos w=2u l=0.13u
XE1n En1 t6b vss vss sg13_lv_nmos w=1u l=0.13u
XE2n Ex t0c En1 vss sg13_lv_nmos w=1u l=0.13u
XE1p Ex t6b vdd vdd sg13_lv_pmos w=1u l=0.13u
XE3n Ey t0c vss vss sg13_lv_nmos w=0.5u l=0.13u
XE2p Ey Ex En2 vdd sg13_lv_pmos w=2u l=0.13u
XE3p En2 t0c vdd vdd sg13_lv_pmos w=2u l=0.13u
XE4n ze Ey vss vss sg13_lv_nmos w=1u l=0.13u
XE4p ze t0c En3 vdd sg13_lv_pmos w=2u l=0.13u
XE5p En3 Ey vdd vdd sg13_lv_pmos w=2u l=0.13u
Xw_Ex Ex vss cparasitic c=1.6f
Xw_Ey Ey vss cparasitic c=2.6f
Xw_En1 En1 vss cparasitic c=0.3f
Xw_t0n t0n vss cparasitic c=1f
Xw_t0c t0c vss cparasitic c=2f

* weak keepers hold zc and ze while their clocks are high, so that no gate below floats
XK3n zck zc vss vss sg13_lv_nmos w=0.3u l=0.13u
XK3p zck zc vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XK4n zc zck vss vss sg13_lv_nmos w=0.3u l=0.5u  $ weak, so that stage 3 wins
XK4p zc zck vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XK5n zek ze vss vss sg13_lv_nmos w=0.3u l=0.13u
XK5p zek ze vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XK6n ze zek vss vss sg13_lv_nmos w=0.3u l=0.5u
XK6p ze zek vdd vdd sg13_lv_pmos w=0.3u l=0.5u

* zq = zc OR NOT ze = NAND(NOT zc, ze), S's data
XQ0n zcb zc vss vss sg13_lv_nmos w=0.5u l=0.13u
XQ0p zcb zc vdd vdd sg13_lv_pmos w=1u l=0.13u
XQ1n zq zcb Qn1 vss sg13_lv_nmos w=1u l=0.13u
XQ2n Qn1 ze vss vss sg13_lv_nmos w=1u l=0.13u
XQ1p zq zcb vdd vdd sg13_lv_pmos w=1u l=0.13u
XQ2p zq ze vdd vdd sg13_lv_pmos w=1u l=0.13u
Xw_ze ze vss cparasitic c=1.6f
Xw_zcb zcb vss cparasitic c=1f
Xw_zq zq vss cparasitic c=1.6f

* flip-flop S, shs from zq
XS1p Sn1 zq vdd vdd sg13_lv_pmos w=1u l=0.13u
XS2p Sx ck Sn1 vdd sg13_lv_pmos w=1u l=0.13u
XS1n Sx zq vss vss sg13_lv_nmos w=0.5u l=0.13u
XS3p Sy ck vdd vdd sg13_lv_pmos w=1u l=0.13u
XS2n Sy Sx Sn2 vss sg13_lv_nmos w=1.5u l=0.13u
XS3n Sn2 ck vss vss sg13_lv_nmos w=1.5u l=0.13u
XS4p zs Sy vdd vdd sg13_lv_pmos w=1u l=0.13u
XS4n zs ck Sn3 vss sg13_lv_nmos w=0.5u l=0.13u
XS5n Sn3 Sy vss vss sg13_lv_nmos w=0.5u l=0.13u
Xw_Sx Sx vss cparasitic c=1.6f
Xw_Sy Sy vss cparasitic c=2.6f
Xw_Sn1 Sn1 vss cparasitic c=0.3f
Xw_Sn2 Sn2 vss cparasitic c=0.3f
XSon shs zs vss vss sg13_lv_nmos w=0.5u l=0.13u
XSop shs zs vdd vdd sg13_lv_pmos w=1u l=0.13u
Xw_Sz zs vss cparasitic c=2f

* wire loads
Xw_ckb ckb vss cparasitic c=1.6f
Xw_ck ck vss cparasitic c=17f
Xw_t0b t0b vss cparasitic c=4f
Xw_t6b t6b vss cparasitic c=6f
Xw_x0 x0 vss cparasitic c=1.6f
Xw_x6 x6 vss cparasitic c=1.6f
Xw_zc zc vss cparasitic c=2.6f
.ends tsamp
