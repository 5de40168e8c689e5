* obuf: output buffer
.subckt obuf in out vdd vss
XA1n a in vss vss sg13_lv_nmos w=0.8u l=0.13u
XA1p a in vdd vdd sg13_lv_pmos w=1.8u l=0.13u
XA2n out a vss vss sg13_lv_nmos w=4u l=0.13u
XA2p out a vdd vdd sg13_lv_pmos w=11.5u l=0.13u  $ strong P: gives back the 0.5 % of duty the omux pass gates take
Xw_a a vss cparasitic c=3f
.ends obuf
