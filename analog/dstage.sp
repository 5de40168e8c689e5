* dstage: starved delay stage with band
.subckt dstage in out vcn vcp b0 b1 b2 vdd vss

* inverter 1
XMPS1 sp1 vcp vdd vdd sg13_lv_pmos w=15u l=0.52u   ; L 0.52 um for current matching (DR9)
XMPI1 mid in sp1 vdd sg13_lv_pmos w=14u l=0.13u
XMNI1 mid in sn1 vss sg13_lv_nmos w=9u l=0.2u      ; 1.8 um2: its Vt sets the crossing on the slow ramp
XMNS1 sn1 vcn vss vss sg13_lv_nmos w=7.5u l=0.52u

* inverter 2, the tap
XMPS2 sp2 vcp vdd vdd sg13_lv_pmos w=15u l=0.52u
XMPI2 out mid sp2 vdd sg13_lv_pmos w=14u l=0.13u
XMNI2 out mid sn2 vss sg13_lv_nmos w=9u l=0.2u
XMNS2 sn2 vcn vss vss sg13_lv_nmos w=7.5u l=0.52u

* local bit inverters, the band capacitors' return (DR11)
XBN0 nb0 b0 vss vss sg13_lv_nmos w=2u l=0.13u
XBP0 nb0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XBN1 nb1 b1 vss vss sg13_lv_nmos w=2u l=0.13u
XBP1 nb1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XBN2 nb2 b2 vss vss sg13_lv_nmos w=2u l=0.13u
XBP2 nb2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u

* band capacitors on mid: PMOS on while nb is low, so bit = 1 adds delay
XC0m mid nb0 mid vdd sg13_lv_pmos w=1.25u l=3u m=1  ; long and narrow for a high on/off ratio
XC1m mid nb1 mid vdd sg13_lv_pmos w=1.25u l=3u m=2
XC2m mid nb2 mid vdd sg13_lv_pmos w=1.25u l=3u m=4

* band capacitors on out
XC0t out nb0 out vdd sg13_lv_pmos w=1.25u l=3u m=1
XC1t out nb1 out vdd sg13_lv_pmos w=1.25u l=3u m=2
XC2t out nb2 out vdd sg13_lv_pmos w=1.25u l=3u m=4
.ends dstage
