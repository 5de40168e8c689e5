* lf: loop capacitor
.subckt lf vctrl vss
Xc1 vctrl vss cap_cmim w=57.74u l=57.74u ; 5.0 pF
Xc2 vctrl vss cap_cmim w=57.74u l=57.74u
Xc3 vctrl vss cap_cmim w=57.74u l=57.74u
Xc4 vctrl vss cap_cmim w=57.74u l=57.74u
.ends lf
