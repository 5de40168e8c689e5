* dstage: starved delay stage with band
.subckt dstage in out vcn vcp b0 b1 b2 vdd vss

* starved inverter 1
XMPS1 sp1 vcp vdd vdd sg13_lv_pmos w=5.6u l=0.52u  ; L 0.52 um for current matching (DR9)
XMPI1 m1 in sp1 vdd sg13_lv_pmos w=2.4u l=0.13u
XMNI1 m1 in sn1 vss sg13_lv_nmos w=1.2u l=0.13u
XMNS1 sn1 vcn vss vss sg13_lv_nmos w=2.8u l=0.52u

* sharpeners 1 and 2
XMF1N a1 m1 vss vss sg13_lv_nmos w=1.2u l=0.13u  ; Same size as sharpener 3, so that both cut the ramp at one level.
XMF1P a1 m1 vdd vdd sg13_lv_pmos w=3u l=0.13u
XMF2N a2 a1 vss vss sg13_lv_nmos w=3u l=0.13u  ; Same size as the tap driver, so that sharpeners 1 and 3 see one load.
XMF2P a2 a1 vdd vdd sg13_lv_pmos w=8.5u l=0.13u

* starved inverter 2
XMPS2 sp2 vcp vdd vdd sg13_lv_pmos w=5.6u l=0.52u
XMPI2 m2 a2 sp2 vdd sg13_lv_pmos w=2.4u l=0.13u
XMNI2 m2 a2 sn2 vss sg13_lv_nmos w=1.2u l=0.13u
XMNS2 sn2 vcn vss vss sg13_lv_nmos w=2.8u l=0.52u

* sharpener 3 and the tap driver
XMF3N a3 m2 vss vss sg13_lv_nmos w=1.2u l=0.13u
XMF3P a3 m2 vdd vdd sg13_lv_pmos w=3u l=0.13u
XMF4N out a3 vss vss sg13_lv_nmos w=3u l=0.13u  ; Strong enough for three tap inputs, so the fixed part of the delay stays small against the ramps.
XMF4P out a3 vdd vdd sg13_lv_pmos w=8.5u l=0.13u  ; P/N sets the stage's rise and fall delays equal at tt.

* local bit inverters, the band capacitors' return (DR11)
XBN0 nb0 b0 vss vss sg13_lv_nmos w=2u l=0.13u
XBP0 nb0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XBN1 nb1 b1 vss vss sg13_lv_nmos w=2u l=0.13u
XBP1 nb1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XBN2 nb2 b2 vss vss sg13_lv_nmos w=2u l=0.13u
XBP2 nb2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u

* band capacitors on m1: PMOS on while nb is low, so bit = 1 adds delay
XC0a m1 nb0 m1 vdd sg13_lv_pmos w=0.8u l=1.5u m=1
XC1a m1 nb1 m1 vdd sg13_lv_pmos w=0.8u l=1.5u m=2
XC2a m1 nb2 m1 vdd sg13_lv_pmos w=0.8u l=1.5u m=4

* band capacitors on m2
XC0b m2 nb0 m2 vdd sg13_lv_pmos w=0.8u l=1.5u m=1
XC1b m2 nb1 m2 vdd sg13_lv_pmos w=0.8u l=1.5u m=2
XC2b m2 nb2 m2 vdd sg13_lv_pmos w=0.8u l=1.5u m=4
.ends dstage
