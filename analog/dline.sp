* dline: delay line with replica and dummy
.subckt dline in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl b0 b1 b2 vdd vss

* replica stage gives tap0 a stage's own edge (DR3)
Xrep in tap0 vcn vcp b0 b1 b2 vdd vss dstage

* eight stages
Xs1 tap0 tap1 vcn vcp b0 b1 b2 vdd vss dstage
Xs2 tap1 tap2 vcn vcp b0 b1 b2 vdd vss dstage
Xs3 tap2 tap3 vcn vcp b0 b1 b2 vdd vss dstage
Xs4 tap3 tap4 vcn vcp b0 b1 b2 vdd vss dstage
Xs5 tap4 tap5 vcn vcp b0 b1 b2 vdd vss dstage
Xs6 tap5 tap6 vcn vcp b0 b1 b2 vdd vss dstage
Xs7 tap6 tap7 vcn vcp b0 b1 b2 vdd vss dstage
Xs8 tap7 tap8 vcn vcp b0 b1 b2 vdd vss dstage

* dummy stage loads tap8 like every other tap
Xdum tap8 dumo vcn vcp b0 b1 b2 vdd vss dstage
Xwdum dumo vss cparasitic c=12f

* bias
Xbias vctrl vcn vcp vdd vss dlbias

* tap wire loads until drawn
Xw0 tap0 vss cparasitic c=12f
Xw1 tap1 vss cparasitic c=12f
Xw2 tap2 vss cparasitic c=12f
Xw3 tap3 vss cparasitic c=12f
Xw4 tap4 vss cparasitic c=12f
Xw5 tap5 vss cparasitic c=12f
Xw6 tap6 vss cparasitic c=12f
Xw7 tap7 vss cparasitic c=12f
Xw8 tap8 vss cparasitic c=12f
.ends dline
