* rx: reference receiver
.subckt rx in out vdd vss
XMN1 n1 in vss vss sg13_lv_nmos w=1u l=0.13u
XMP1 n1 in vdd vdd sg13_lv_pmos w=2u l=0.13u     ; P/N 2: threshold near VDD/2 keeps the duty
XMN2 out n1 vss vss sg13_lv_nmos w=2u l=0.13u
XMP2 out n1 vdd vdd sg13_lv_pmos w=5u l=0.13u
.ends rx
