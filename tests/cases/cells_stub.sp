* cells bench stand-ins with known sampler edges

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

* the line: tap k runs at 150 MHz, k x T/8 after tap0, whatever the input and vctrl
.subckt dline in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl b0 b1 b2 vdd vss
V0 tap0 vss pulse(0 {vdd} {1.7n + 0*0.833333n} 0.1n 0.1n 3.2333n 6.6667n)
V1 tap1 vss pulse(0 {vdd} {1.7n + 1*0.833333n} 0.1n 0.1n 3.2333n 6.6667n)
V2 tap2 vss pulse(0 {vdd} {1.7n + 2*0.833333n} 0.1n 0.1n 3.2333n 6.6667n)
V3 tap3 vss pulse(0 {vdd} {1.7n + 3*0.833333n} 0.1n 0.1n 3.2333n 6.6667n)
V4 tap4 vss pulse(0 {vdd} {1.7n + 4*0.833333n} 0.1n 0.1n 3.2333n 6.6667n)
V5 tap5 vss pulse(0 {vdd} {1.7n + 5*0.833333n} 0.1n 0.1n 3.2333n 6.6667n)
V6 tap6 vss pulse(0 {vdd} {1.7n + 6*0.833333n} 0.1n 0.1n 3.2333n 6.6667n)
V7 tap7 vss pulse(0 {vdd} {1.7n + 7*0.833333n} 0.1n 0.1n 3.2333n 6.6667n)
V8 tap8 vss pulse(0 {vdd} {1.7n + 8*0.833333n} 0.1n 0.1n 3.2333n 6.6667n)
.ends dline

.subckt comb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 out vdd vss
V1 out vss pulse(0 {vdd} 2n 50p 50p 783p 1.66667n)
.ends comb

.subckt omux d1 d2 d4 s0 s1 out vdd vss
E1 out vss d1 vss 1
.ends omux

.subckt obuf in out vdd vss
E1 out vss in vss 1
.ends obuf

.subckt cklos clk lost vdd vss
R1 lost vss 1k
.ends cklos

* every divider gives clk_ctl at 75 MHz, rising through vdd/2 at 12.55 ns + k x 13.3333 ns
* (ckamp = 0 stops it)
.param tc=13.3333n c0=12.5n
.subckt tspc clk q vdd vss
V1 q vss pulse(0 {ckamp*vdd} {c0} 0.1n 0.1n {tc/2 - 0.1n} {tc})
.ends tspc

* sampler outputs with 10 ps edges at set times after clk_ctl rise k (r1 .. r9), in every
* instance: su 1 glitch at r3 and 1 at r6, sd 2 at r2, a late pair 4 ns after r7 that is no
* glitch, and the earliest and latest clean edges at qsu (su, r1) and qshs (shs, r1)
.param r1={c0 + 0.05n} r2={r1 + tc} r3={r1 + 2*tc} r4={r1 + 3*tc} r5={r1 + 4*tc}
+ r6={r1 + 5*tc} r7={r1 + 6*tc} r8={r1 + 7*tc} r9={r1 + 8*tc} e=5p
.subckt tsamp clk up dn tap0 tap6 su sd shl shs vdd vss
Vsu su vss pwl(0 0 {r1+qsu-e} 0 {r1+qsu+e} {vdd}
+ {r2+300p-e} {vdd} {r2+300p+e} 0
+ {r3+250p-e} 0 {r3+250p+e} {vdd} {r3+310p-e} {vdd} {r3+310p+e} 0
+ {r4+280p-e} 0 {r4+280p+e} {vdd}
+ {r6+260p-e} {vdd} {r6+260p+e} 0 {r6+320p-e} 0 {r6+320p+e} {vdd} {r6+380p-e} {vdd} {r6+380p+e} 0)
Vsd sd vss pwl(0 0 {r1+270p-e} 0 {r1+270p+e} {vdd}
+ {r2+240p-e} {vdd} {r2+240p+e} 0 {r2+300p-e} 0 {r2+300p+e} {vdd}
+ {r2+360p-e} {vdd} {r2+360p+e} 0 {r2+420p-e} 0 {r2+420p+e} {vdd}
+ {r5+290p-e} {vdd} {r5+290p+e} 0
+ {r7+4000p-e} 0 {r7+4000p+e} {vdd} {r7+4060p-e} {vdd} {r7+4060p+e} 0)
Vshl shl vss pwl(0 0 {r1+300p-e} 0 {r1+300p+e} {vdd}
+ {r3+310p-e} {vdd} {r3+310p+e} 0)
Vshs shs vss pwl(0 0 {r1+qshs-e} 0 {r1+qshs+e} {vdd}
+ {r4+280p-e} {vdd} {r4+280p+e} 0
+ {r9+300p-e} 0 {r9+300p+e} {vdd})
.ends tsamp
