* dline: the delay line (parent). rx drives `in` from outside.
* A replica dstage from `in` to tap0 gives tap0 the same driver and slew as
* every other tap (DR3); eight dstages tap0 -> tap8; a dummy dstage loads tap8
* as the next stage loads every other tap. Each tap carries its wire load here
* (12 fF cparasitic until drawn); the three standard tap inputs on every tap
* (real blocks or tload) are outside, in the parent.
.subckt dline in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl b0 b1 b2 vdd vss
Xrep in tap0 vcn vcp b0 b1 b2 vdd vss dstage
Xs1 tap0 tap1 vcn vcp b0 b1 b2 vdd vss dstage
Xs2 tap1 tap2 vcn vcp b0 b1 b2 vdd vss dstage
Xs3 tap2 tap3 vcn vcp b0 b1 b2 vdd vss dstage
Xs4 tap3 tap4 vcn vcp b0 b1 b2 vdd vss dstage
Xs5 tap4 tap5 vcn vcp b0 b1 b2 vdd vss dstage
Xs6 tap5 tap6 vcn vcp b0 b1 b2 vdd vss dstage
Xs7 tap6 tap7 vcn vcp b0 b1 b2 vdd vss dstage
Xs8 tap7 tap8 vcn vcp b0 b1 b2 vdd vss dstage
Xdum tap8 dumo vcn vcp b0 b1 b2 vdd vss dstage
Xwdum dumo vss cparasitic c=12f
Xbias vctrl vcn vcp vdd vss dlbias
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
