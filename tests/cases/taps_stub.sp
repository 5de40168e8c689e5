* taps bench stand-ins: a line of stages with known delays

.subckt cparasitic plus minus c=1f
C1 plus minus {c}
.ends cparasitic

.subckt sg13g2_buf_2 X A VDD VSS
E1 X VSS A VSS 1
.ends sg13g2_buf_2

.subckt rx in out vdd vss
E1 out vss in vss 1
.ends rx

.subckt tload in vdd vss
C1 in vss 1f
.ends tload

* one stage: three sections, each an RC whose conductance vctrl sets and a sharp buffer at VDD/2,
* so the stage's delay is 3 ln 2 x 1 pF / (k g vctrl), with less than 0.1 % left of the previous
* half period (k = 0 stops the stage)
.subckt sstage in out vc vdd vss k=1
Cn1 n1 vss 1p
Bn1 vss n1 I = (v(in) - v(n1))*{k*g}*v(vc)
Bo1 o1 vss V = 0.6*(1 + tanh((v(n1) - 0.6)/0.1))
Cn2 n2 vss 1p
Bn2 vss n2 I = (v(o1) - v(n2))*{k*g}*v(vc)
Bo2 o2 vss V = 0.6*(1 + tanh((v(n2) - 0.6)/0.1))
Cn3 n3 vss 1p
Bn3 vss n3 I = (v(o2) - v(n3))*{k*g}*v(vc)
Bout out vss V = 0.6*(1 + tanh((v(n3) - 0.6)/0.1))
.ends sstage

* the line: a replica stage, eight stages with the test's factors, a dummy stage
.param k1=1 k2=1 k3=1 k4=1 k5=1 k6=1 k7=1 k8=1
.subckt dline in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl b0 b1 b2 vdd vss
Xrep in tap0 vctrl vdd vss sstage
Xs1 tap0 tap1 vctrl vdd vss sstage k={k1}
Xs2 tap1 tap2 vctrl vdd vss sstage k={k2}
Xs3 tap2 tap3 vctrl vdd vss sstage k={k3}
Xs4 tap3 tap4 vctrl vdd vss sstage k={k4}
Xs5 tap4 tap5 vctrl vdd vss sstage k={k5}
Xs6 tap5 tap6 vctrl vdd vss sstage k={k6}
Xs7 tap6 tap7 vctrl vdd vss sstage k={k7}
Xs8 tap7 tap8 vctrl vdd vss sstage k={k8}
Xdum tap8 dumo vctrl vdd vss sstage
.ends dline
