Megdel behavioural loop view, 150 MHz
* line law D(vctrl) = 8*DST/(1 + vctrl - 0.35): higher vctrl is faster, D(0.35)/D(0.80) = 1.45
.param vdd=1.2 tref=6.6667n dst=1.0n cst=10f
.param v_slow=0.35 v_mid=0.633 v_fast=0.80
.param ig3=10u ig2=2.6u ig1=0.64u ig0=0.25u
.option method=trap

vdd vdd 0 {vdd}
vref ref 0 pulse(0 {vdd} 2n 50p 50p {tref/2-50p} {tref})

.subckt bstage in out vctrl
* behavioural starved stage (view only)
bi 0 x i = {cst*0.6/dst}*(1 + v(vctrl) - 0.35)*( u(v(in)-0.6)*u(1.2-v(x)) - u(0.6-v(in))*u(v(x)) )
cx x 0 {cst}
rx x 0 1e9
bo out 0 v = 0.6 + 0.6*tanh(40*(v(x)-0.6))
.ends

xr  ref  tap0 vctrl bstage
x1  tap0 tap1 vctrl bstage
x2  tap1 tap2 vctrl bstage
x3  tap2 tap3 vctrl bstage
x4  tap3 tap4 vctrl bstage
x5  tap4 tap5 vctrl bstage
x6  tap5 tap6 vctrl bstage
x7  tap6 tap7 vctrl bstage
x8  tap7 tap8 vctrl bstage

* digital side: taps into events
aadc [tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8] [d0 d1 d2 d3 d4 d5 d6 d7 d8] adcb
.model adcb adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p

* ideal hybrid detector: the first rising edge wins, the pulse ends when both inputs are low
* the reset releases 5 ps after an input rises, the latches are clocked 30 ps after it (DR5)
anor [d0 d8] rst d_nor1
.model d_nor1 d_nor rise_delay=5p fall_delay=5p
abr d0 ck0 buf30
ab8 d8 ck8 buf30
.model buf30 d_buffer rise_delay=30p fall_delay=30p
* an ideal arbiter: up is set at dly's edge only if ref's edge has not come, and the reverse
aup  nck0 ck8 zero rst up  upb  dff1
adn  nck8 ck0 zero rst dn  dnb  dff1
ainu ck0 nck0 inv0
aind ck8 nck8 inv0
.model inv0 d_inverter rise_delay=1e-15 fall_delay=1e-15
.model dff1 d_dff clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p
.model inv1 d_inverter rise_delay=1p fall_delay=1p
azero zero d_zero
.model d_zero d_pulldown

* clk_ctl = tap2 / 2 and the up/dn samplers
actl nctl d2 zero zero clk_ctl nctl dff1
asu up clk_ctl zero zero su sub dff1
asd dn clk_ctl zero zero sd sdb dff1

* control RTL through d_cosim; the ideal line has no band and no harmonic bits
aseq [zero zero zero sd su clk_ctl] [p1 p0 g1 g0 b2 b1 b0 i1 i0 dv1 dv0 lk lol rerr dn_] seq
.model seq d_cosim simulation="ivlng" sim_args=["ctrl_beh"] delay=1p
adac [up dn p1 p0 g1 g0 lk] [upa dna p1a p0a g1a g0a locka] dacb
.model dacb dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p

* ideal pump with the clamps (up stops at v_slow, dn at v_fast) and presets (stop the pump)
bcp vctrl 0 i = (1-u(v(p0a)-0.6))*(1-u(v(p1a)-0.6)) * (
+  (u(v(g1a)-0.6)*u(v(g0a)-0.6)*{ig3} + u(v(g1a)-0.6)*(1-u(v(g0a)-0.6))*{ig2}
+ + (1-u(v(g1a)-0.6))*u(v(g0a)-0.6)*{ig1} + (1-u(v(g1a)-0.6))*(1-u(v(g0a)-0.6))*{ig0})
+  * ( u(v(upa)-0.6)*u(v(vctrl)-{v_slow}) - u(v(dna)-0.6)*u({v_fast}-v(vctrl)) ) )
bpre vctrl 0 i = u(v(p0a)-0.6)*(v(vctrl)-{v_fast})/200 + u(v(p1a)-0.6)*(1-u(v(p0a)-0.6))*(v(vctrl)-{v_mid})/200
clf vctrl 0 20p
.ic v(vctrl)=0.2

* ideal four-phase combiner: rises on even taps, falls on odd
ac0 [d0 ~d1] c0 and2
ac1 [d2 ~d3] c1 and2
ac2 [d4 ~d5] c2 and2
ac3 [d6 ~d7] c3 and2
.model and2 d_and rise_delay=1p fall_delay=1p
aor [c0 c1 c2 c3] cko or4
.model or4 d_or rise_delay=1p fall_delay=1p
adaco [cko] [clk600] dacb

.control
set norefvalue
set num_threads=1
tran 10p 1.6u 0 10p uic
wrdata loop_beh.txt v(vctrl) v(tap0) v(tap8) v(locka) v(clk600) v(upa) v(dna) v(g1a) v(g0a)
meas tran t_lock when v(locka)=0.6 rise=1
let tl = t_lock*1e9
echo "t_lock_ns = $&tl"
.endc
.end
