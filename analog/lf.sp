* lf: the loop capacitor, 20 pF of cap_cmim (1.5 fF/um^2, +-10 % at the passive corners).
* Four equal plates in parallel, 57.74 um square each (3333 um^2 -> 5.0 pF): a square plate
* has the least edge per area, and four of them tile the ~0.014 mm^2 budget as a square.
.subckt lf vctrl vss
Xc1 vctrl vss cap_cmim w=57.74u l=57.74u ; 5.0 pF, top plate (Metal3) on vctrl
Xc2 vctrl vss cap_cmim w=57.74u l=57.74u ; 5.0 pF
Xc3 vctrl vss cap_cmim w=57.74u l=57.74u ; 5.0 pF
Xc4 vctrl vss cap_cmim w=57.74u l=57.74u ; 5.0 pF
.ends lf
