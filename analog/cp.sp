* cp: charge pump with gears, tracking DAC, clamps and preset

* control gates
.subckt cp_inv a y vdd vss
Xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
Xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends cp_inv
.subckt cp_nand2 a b y vdd vss
Xn1 y a m vss sg13_lv_nmos w=1u l=0.13u
Xn2 m b vss vss sg13_lv_nmos w=1u l=0.13u
Xp1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u
Xp2 y b vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends cp_nand2
.subckt cp_nor2 a b y vdd vss
Xn1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u
Xn2 y b vss vss sg13_lv_nmos w=0.5u l=0.13u
Xp1 y a m vdd sg13_lv_pmos w=2u l=0.13u    ; also the clamp output stages' supply
Xp2 m b vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends cp_nor2
* transmission gate a-b, on when en = 1
.subckt cp_tg a b en enb vdd vss wn=0.5u wp=0.5u
Xn a en b vss sg13_lv_nmos w={wn} l=0.13u
Xp a enb b vdd sg13_lv_pmos w={wp} l=0.13u
.ends cp_tg

.subckt cp up dn gear0 gear1 icp0 icp1 b0 b1 b2 preset0 preset1 ibias v_fast v_mid v_slow vctrl vdd vss
* control logic
Xpn  preset0 preset1 pre_enb vdd vss cp_nor2   ; pre_enb = 1 when preset = 00
Xp0i preset0 p0b vdd vss cp_inv
Xg1i gear1 g1b vdd vss cp_inv
Xue  up lo_ok upeb vdd vss cp_nand2            ; lo_ok and hi_ok are 0 in preset
Xuei upeb upe vdd vss cp_inv
Xued upeb upebd vdd vss vdd vss cp_tg wn=0.3u wp=0.6u ; matches upe's inverter delay
Xde  dn hi_ok dneb vdd vss cp_nand2
Xdei dneb dne vdd vss cp_inv
Xded dneb dnebd vdd vss vdd vss cp_tg wn=0.3u wp=0.6u

* cascode bias
Xmvp2 vcp vcp vdd vdd sg13_lv_pmos w=0.5u l=4u    ; W/L 1/8: Vsg ~ Vsg(cascode) + 0.2 V
Xmvp1 vcp ibias vss vss sg13_lv_nmos w=1.3u l=10u ; ~1 uA
Xmvn1 vcnh vcp vdd vdd sg13_lv_pmos w=0.5u l=4u
Xrcn vcnh vcn vss rppd w=0.5u l=173u b=0          ; ~90 kOhm: slice H's cascodes ~0.09 V higher
Xmvn2 vcn vcn vss vss sg13_lv_nmos w=1u l=3u      ; vcn 0.31-0.36 V: 0.50 V left the diode-side cascodes in triode

* slice H set current: 2.5 uA, 10 uA with gear0
Xsa  psh ibias vss vss sg13_lv_nmos w=1.58u l=4u  ; one l=4u device carries 1.26x two l=2u units in series
Xsbs psh gear0 hb vss sg13_lv_nmos w=2u l=0.13u
Xsb  hb ibias vss vss sg13_lv_nmos w=1.79u l=4u m=3

* slice L set current: off in gears 1x, 0.625 uA in gear 01, the DAC in gear 00
Xls  psl gear1 ls vdd sg13_lv_pmos w=1u l=0.13u
Xl6s ls gear0 l6 vss sg13_lv_nmos w=0.5u l=0.13u  ; minimum L: the lv NMOS leaks least there when hot
Xl6  l6 ibias vss vss sg13_lv_nmos w=1.24u l=16u  ; one l=16u device carries 1.6x eight units in series
Xts  ls gear0 ty vdd sg13_lv_pmos w=1u l=0.13u

* tracking DAC, M0: b2
Xm0  tx ibias vss vss sg13_lv_nmos w=1.51u l=4u   ; sets I_track(0) inside the ibias spread
Xm0e m0e ibias vss vss sg13_lv_nmos w=1.77u l=4u
Xm0s tx b2 m0e vdd sg13_lv_pmos w=1u l=0.13u

* tracking DAC, X: icp0 on the diode, b1 on the output
Xxd  tx tx vdd vdd sg13_lv_pmos w=0.5u l=2u m=68
Xxde xde tx vdd vdd sg13_lv_pmos w=0.5u l=2u m=68
Xxds xde icp0 tx vdd sg13_lv_pmos w=1u l=0.13u
Xxo  yc tx vdd vdd sg13_lv_pmos w=0.5u l=2u m=23
Xxoe xoe tx vdd vdd sg13_lv_pmos w=0.5u l=2u m=11
Xxos xoe b1 yc vdd sg13_lv_pmos w=1u l=0.13u

* tracking DAC, Y: b0 on the diode, icp1 on the output
* Keep the bottoms narrow and long so their Vgs stays above 4 kT/q at 125 C. At w=1u l=4u it
* fell to 0.1 V and band 7 came out 10 % high at fs_hot.
Xyc  yc yc yd vss sg13_lv_nmos w=1u l=1u m=14
Xyd  yd yd vss vss sg13_lv_nmos w=0.5u l=8u m=14
Xyde yde yd vss vss sg13_lv_nmos w=0.5u l=8u m=3
Xyds yd b0 yde vss sg13_lv_nmos w=0.5u l=0.13u
Xyo  yo yd vss vss sg13_lv_nmos w=0.86u l=8u m=2  ; 1.69x the plan's I_track: the jitter at the detector is up to 5 ps, not 1.5
Xyoe yoe yd vss vss sg13_lv_nmos w=0.86u l=8u m=6
Xyos yo icp1 yoe vss sg13_lv_nmos w=0.5u l=0.13u
Xyoc ty yc yo vss sg13_lv_nmos w=1u l=1u m=4

* slice H mirrors
Xhpb1 hpd psh vdd vdd sg13_lv_pmos w=10u l=1u m=4     ; moderate inversion at 10 uA: fits 0.34 V
Xhpc1 psh vcp hpd vdd sg13_lv_pmos w=10u l=0.5u m=4
Xhpb2 hpc psh vdd vdd sg13_lv_pmos w=10u l=1u m=4
Xhpc2 nsh vcp hpc vdd sg13_lv_pmos w=10u l=0.5u m=4
Xhpb3 hpo psh vdd vdd sg13_lv_pmos w=10u l=1u m=4
Xhpc3 sph vcp hpo vdd sg13_lv_pmos w=10u l=0.5u m=4
Xhnc1 nsh vcnh hnd vss sg13_lv_nmos w=8u l=0.5u
Xhnb1 hnd nsh vss vss sg13_lv_nmos w=4u l=1u
Xhnc2 snh vcnh hno vss sg13_lv_nmos w=8u l=0.5u
Xhnb2 hno nsh vss vss sg13_lv_nmos w=4u l=1u

* slice H onto the common nodes in gears 1x, otherwise held at dump
Xhk1  snh gear1 sn vss sg13_lv_nmos w=4u l=0.3u
Xhk2  sph g1b sp vdd sg13_lv_pmos w=10u l=1u      ; l=1u: low PMOS leakage when off (sf_hot)
Xhh1  snh g1b dump vss sg13_lv_nmos w=1u l=0.13u
Xhh2  sph gear1 dump vdd sg13_lv_pmos w=2u l=0.13u

* slice L mirrors
Xlpb1 lpd psl vdd vdd sg13_lv_pmos w=4u l=1u
Xlpc1 psl vcp lpd vdd sg13_lv_pmos w=4u l=0.5u
Xlpb2 lpc psl vdd vdd sg13_lv_pmos w=4u l=1u
Xlpc2 nsl vcp lpc vdd sg13_lv_pmos w=4u l=0.5u
Xlpb3 lpo psl vdd vdd sg13_lv_pmos w=4u l=1u
Xlpc3 sp vcp lpo vdd sg13_lv_pmos w=4u l=0.5u
Xlnc1 nsl vcn lnd vss sg13_lv_nmos w=2u l=1u
Xlnb1 lnd nsl vss vss sg13_lv_nmos w=1u l=4u
Xlnc2 sn vcn lno vss sg13_lv_nmos w=2u l=1u
Xlnb2 lno nsl vss vss sg13_lv_nmos w=1u l=4u

* steering
* Equal NMOS and PMOS widths and gate edges aligned through the delay gates above, so the
* feedthrough into sn and sp cancels at each edge.
Xsu1 sn vctrl upe upebd vdd vss cp_tg wn=0.3u wp=0.3u
Xsu2 sn dump upebd upe vdd vss cp_tg wn=0.3u wp=0.3u
Xsd1 sp vctrl dne dnebd vdd vss cp_tg wn=0.3u wp=0.3u
Xsd2 sp dump dnebd dne vdd vss cp_tg wn=0.3u wp=0.3u

* dump follower
* Devices are l=3u to cut the offset that each pulse shares onto vctrl (7 mV at l=1u).
Xfa fd vctrl ft vss sg13_lv_nmos w=10u l=3u m=3
Xfb dump dump ft vss sg13_lv_nmos w=10u l=3u m=3
Xfc fd fd vdd vdd sg13_lv_pmos w=8u l=3u m=3
Xfd dump fd vdd vdd sg13_lv_pmos w=8u l=3u m=3
Xft ft ibias vss vss sg13_lv_nmos w=2u l=2u m=2   ; 10 uA: takes the whole gear-11 current

* low clamp: up stops at v_slow
Xla clt ibias vss vss sg13_lv_nmos w=2u l=2u
Xlb cld vctrl clt vss sg13_lv_nmos w=4u l=1u
Xlc lo_ok v_slow clt vss sg13_lv_nmos w=4u l=1u
Xld cld cld pre_enb vdd sg13_lv_pmos w=2u l=2u
Xle lo_ok cld pre_enb vdd sg13_lv_pmos w=2u l=2u

* high clamp: dn stops at v_fast
Xha2 cht ibias vss vss sg13_lv_nmos w=1.58u l=4u
Xhb chd vctrl cht vss sg13_lv_nmos w=2u l=1u      ; small pair: the clamp acts within ~20 mV
Xhc chi v_fast cht vss sg13_lv_nmos w=2u l=1u
Xhd chd chd vdd vdd sg13_lv_pmos w=1u l=1u
Xhe chi chd vdd vdd sg13_lv_pmos w=1u l=1u
Xhf hi_ok chi pre_enb vdd sg13_lv_pmos w=2u l=0.3u ; chi's low level is only ~vctrl - 0.3 V
Xhg hi_ok ibias vss vss sg13_lv_nmos w=1.58u l=4u

* preset follower
Xst1 v_fast p0b tgt vdd sg13_lv_pmos w=1u l=0.13u
Xst2 v_mid preset0 tgt vdd sg13_lv_pmos w=1u l=0.13u
* Take the tail's bias from ibias through its own switched mirror, not from vcp, which settles
* on about 1 pF of cascode gates with 1 uA and held the tail off for 200 ns after power-up.
Xqr qr ibias vss vss sg13_lv_nmos w=2u l=2u
Xqrs qp pre_enb qr vdd sg13_lv_pmos w=1u l=0.13u
Xqp qp qp vdd vdd sg13_lv_pmos w=0.6u l=1u
Xqb1 qb0 qp vdd vdd sg13_lv_pmos w=0.95u l=1u  ; the tail current it had from vcp, about 0.24 mA
Xqb2 qb pre_enb qb0 vdd sg13_lv_pmos w=1u l=0.13u
Xqb3 qb qb vss vss sg13_lv_nmos w=0.5u l=0.13u
Xqb4 qb pre_enb vss vss sg13_lv_nmos w=0.5u l=0.13u
* Hold the tail node at dump while off. Left floating it drifted for microseconds after a
* release and fed several nA into vctrl through the input pair's gate capacitance.
Xqz qt pre_enb dump vss sg13_lv_nmos w=0.5u l=0.13u
Xqt qt qb vss vss sg13_lv_nmos w=10u l=0.13u m=2  ; ~0.7 mA: ~35 mV/ns on 20 pF
Xqa qd tgt qt vss sg13_lv_nmos w=10u l=0.5u m=4   ; few fingers: little charge drawn from the level string
Xqb po vctrl qt vss sg13_lv_nmos w=10u l=0.5u m=4
Xqc qd qd vdd vdd sg13_lv_pmos w=10u l=0.5u m=12  ; qd ~0.7 V, between the two targets
Xqd po qd vdd vdd sg13_lv_pmos w=10u l=0.5u m=12
Xqs po pre_enb vctrl vdd sg13_lv_pmos w=10u l=0.13u m=3
* Hold po at dump while off with a PMOS, so the series switch has no voltage across it. An NMOS
* lost po near 0.8 V and the switch leaked 25 nA into vctrl at sf_hot.
Xqh po preset0 dump vdd sg13_lv_pmos w=0.5u l=0.13u
.ends cp
