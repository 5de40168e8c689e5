* cp: cascoded current-steering charge pump with gears, tracking DAC, clamps and preset.
*
* Ports (doc/blocks.md): up dn gear0 gear1 icp0 icp1 b0 b1 b2 preset0 preset1 ibias v_fast
* v_mid v_slow vctrl vdd vss. `up` sinks current from vctrl, `dn` sources into it.
*
* Currents, all from the ibias unit (sg13_lv_nmos w=2u l=2u at 5 uA). Where the unit's
* current is divided, one long device stands for N units in series, narrowed to carry the
* same (a single lv device of length 2N um carries 1.26x (N = 2) .. 1.6x (N = 8) what N
* units in series do; cp bench, tt):
*   gear 11: 10 uA    = 2.5 uA leg + 7.5 uA leg (gear0)  } slice H: mirrors for 2.5..10 uA
*   gear 10: 2.5 uA                                       }
*   gear 01: 0.625 uA = one l=16u device (as 8 in series)} slice L: mirrors for 0.05..1.56 uA
*   gear 00: I_track(band) x icp                          }
* I_track: a multiplicative DAC of three cascaded mirrors (M0 -> X -> Y), each bit one
* switched part of a diode or an output, so I = I0 s^-b x 2^(icp-1), s = 1.217:
*   M0 (NMOS from ibias) out:  b2   1 or s^-4 (a 1.2x wider part on while b2 = 0)
*   X  (PMOS)           diode: icp0 1 or 1/2  (diode doubled while icp0 = 0)
*   X                   out:   b1   1 or s^-2 (11 of 34 units on while b1 = 0)
*   Y  (NMOS, cascoded) diode: b0   1 or s^-1 (3 units added to 14 while b0 = 1)
*   Y                   out:   icp1 1 or 4    (6 units added to 2 while icp1 = 1)
* Y's output sinks from slice L's diode node psl in gear 00 only.
*
* Each slice takes its set current as a sink on its PMOS diode node (psh, psl): high-swing
* cascode mirrors, every bottom device at the same Vds (set by vcp, vcn/vcnh), so the
* branches match whatever vctrl is. The PMOS mirror gives the dn source and a copy into the
* NMOS diode; the NMOS mirror gives the up sink. Slice L's outputs sit on the common nodes
* sn (sink) and sp (source); slice H joins them through two static switches in gears 1x;
* otherwise its outputs are held at dump (H's wide NMOS leak ~0.26 uA when hot, which must
* not reach the tracking current; H keeps its 2.5 uA into dump, so it is ready when the
* ladder comes to it). Slice L's set
* current is cut in gears 1x (its leakage, a few nA, is < 1 % of 2.5 uA). One pair of
* transmission gates per side steers sn / sp to vctrl or to `dump`, which a follower holds at
* vctrl, so the cascode drains do not move when a pulse starts or ends.
*
* Clamps: comparators at v_slow (NMOS pair in weak inversion: works at 0.30-0.35 V) and v_fast (NMOS pair
* and a PMOS second stage) give lo_ok / hi_ok directly; both output stages are supplied from
* pre_enb (the preset NOR), so while presetting lo_ok = hi_ok = 0 and the pump is stopped
* without a third gate input. Preset: a ~0.7 mA single-stage OTA, unity follower of v_fast
* (preset0 = 1) or v_mid (preset 10), on a T-switch: when off its output is held at dump, so
* the series switch has ~0 V across it and leaks ~nothing into vctrl, and its tail draws ~0.
*
* Simulation cost: a leg of N parallel units is one instance with m=N (same PSP cost as m=1);
* 110 sg13_lv instances flattened (325 before: doc/failures/cp-simulation-cost.md).
* (Widths above 10 um are made of 10 um devices in parallel, m=: the kit's lv models
* lose their fit above ~15 um a finger.)

* ---- helper gates (logic sizes: NMOS 0.5u/0.13u, PMOS 1u/0.13u, stacks widened)
.subckt cp_inv a y vdd vss
Xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic NMOS
Xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u   ; 2x for balanced edges
.ends cp_inv
.subckt cp_nand2 a b y vdd vss
Xn1 y a m vss sg13_lv_nmos w=1u l=0.13u    ; two in series: 2x wide
Xn2 m b vss vss sg13_lv_nmos w=1u l=0.13u
Xp1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u
Xp2 y b vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends cp_nand2
.subckt cp_nor2 a b y vdd vss
Xn1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u
Xn2 y b vss vss sg13_lv_nmos w=0.5u l=0.13u
Xp1 y a m vdd sg13_lv_pmos w=2u l=0.13u    ; two PMOS in series: 4x wide (also the
Xp2 m b vdd vdd sg13_lv_pmos w=2u l=0.13u  ; clamp output stages' supply, a few uA)
.ends cp_nor2
* transmission gate a-b, on when en = 1 (NMOS wn, PMOS 2 wn; mf fingers of each)
.subckt cp_tg a b en enb vdd vss wn=0.5u mf=1
Xn a en b vss sg13_lv_nmos w={wn} l=0.13u m={mf}
Xp a enb b vdd sg13_lv_pmos w={2*wn} l=0.13u m={mf}
.ends cp_tg

.subckt cp up dn gear0 gear1 icp0 icp1 b0 b1 b2 preset0 preset1 ibias v_fast v_mid v_slow vctrl vdd vss
* ======================= control logic =======================
Xpn  preset0 preset1 pre_enb vdd vss cp_nor2   ; pre_enb = 1 when preset = 00 (pump runs)
Xp0i preset0 p0b vdd vss cp_inv                ; preset target: v_fast when preset0 = 1
Xg1i gear1 g1b vdd vss cp_inv                  ; slice H's source switch
Xue  up lo_ok upeb vdd vss cp_nand2            ; up, above v_slow (lo_ok is 0 in preset)
Xuei upeb upe vdd vss cp_inv
Xde  dn hi_ok dneb vdd vss cp_nand2            ; dn, below v_fast (hi_ok is 0 in preset)
Xdei dneb dne vdd vss cp_inv

* ======================= bias =======================
* vcp: 1 uA (5 units in series, as one l=10u device) out of a narrow long PMOS diode
Xmvp2 vcp vcp vdd vdd sg13_lv_pmos w=0.5u l=4u    ; W/L 1/8: Vsg ~ Vsg(cascode) + 0.2 V
Xmvp1 vcp ibias vss vss sg13_lv_nmos w=1.3u l=10u ; ~1 uA
* vcn: 1 uA (a copy of vcp's diode) into an NMOS diode; vcnh = vcn + 1 uA x 90 kOhm
Xmvn1 vcnh vcp vdd vdd sg13_lv_pmos w=0.5u l=4u   ; same device as the vcp diode: 1 uA
Xrcn vcnh vcn vss rppd w=0.5u l=173u b=0          ; ~90 kOhm: slice H's cascodes ~0.09 V higher
*                                                   (its bottoms carry up to 10 uA)
Xmvn2 vcn vcn vss vss sg13_lv_nmos w=1u l=3u      ; W/L 1/3: vcn ~ 0.31-0.36 V, low enough that the
*                                                   diode-side cascodes stay saturated (the bottoms
*                                                   have Vgs of only 0.2-0.3 V); 0.50 V gave 12 % imbalance

* ======================= set currents =======================
* slice H: 2.5 uA always, + 7.5 uA with gear0 (gear 11: 10 uA)
Xsa  psh ibias vss vss sg13_lv_nmos w=1.58u l=4u  ; 2.5 uA (2 units in series: one l=4u device
*                                                   carries 1.26x as much at w=2u, hence 1.58u)
Xsbs psh gear0 hb vss sg13_lv_nmos w=2u l=0.13u   ; select; Vgs >= 0.5 V at 7.5 uA
Xsb  hb ibias vss vss sg13_lv_nmos w=1.79u l=4u m=3 ; 8.3 uA: gear 11 = 10.9 uA as before
* slice L: nothing in gears 1x; 0.625 uA in gear 01; the tracking DAC in gear 00
Xls  psl gear1 ls vdd sg13_lv_pmos w=1u l=0.13u   ; on when gear1 = 0 (psl ~0.75 V: PMOS passes)
Xl6s ls gear0 l6 vss sg13_lv_nmos w=0.5u l=2u     ; gear 01; long: its off leakage adds to psl
Xl6  l6 ibias vss vss sg13_lv_nmos w=1.24u l=16u  ; 0.625 uA (as 8 units in series; one l=16u
*                                                   device carries 1.6x that at w=2u)
Xts  ls gear0 ty vdd sg13_lv_pmos w=1u l=0.13u    ; gear 00 (gear0 = 0)
* tracking DAC. M0: ~2.2 uA, + ~2.7 uA while b2 = 0 (width ratio 1.2 = s^4 - 1)
Xm0  tx ibias vss vss sg13_lv_nmos w=1.46u l=4u  ; ~2.2 uA (width set for I_track(0) = 0.39 uA)
Xm0e m0e ibias vss vss sg13_lv_nmos w=1.75u l=4u  ; ~2.7 uA
Xm0s tx b2 m0e vdd sg13_lv_pmos w=1u l=0.13u      ; on when b2 = 0 (~0.75 V: PMOS passes)
* X: PMOS units w=0.5u l=2u (~80 nA each at band 0-3); out/diode = 34/68
Xxd  tx tx vdd vdd sg13_lv_pmos w=0.5u l=2u m=68  ; diode
Xxde xde tx vdd vdd sg13_lv_pmos w=0.5u l=2u m=68 ; second diode half, while icp0 = 0
Xxds xde icp0 tx vdd sg13_lv_pmos w=1u l=0.13u
Xxo  yc tx vdd vdd sg13_lv_pmos w=0.5u l=2u m=23  ; out: 23 units = s^-2 of 34
Xxoe xoe tx vdd vdd sg13_lv_pmos w=0.5u l=2u m=11 ; + 11 while b1 = 0
Xxos xoe b1 yc vdd sg13_lv_pmos w=1u l=0.13u
* Y: a plain cascode mirror (both diode devices diode-connected: the long lv NMOS gain ~30 %
* of current from 0.5 V more Vds, and their Vgs of ~0.2 V is too low for a high-swing bias);
* bottoms w=1u l=4u (long: low hot leakage), out/diode = 2/14 (x4 with icp1)
Xyc  yc yc yd vss sg13_lv_nmos w=1u l=1u m=14     ; cascode diode
Xyd  yd yd vss vss sg13_lv_nmos w=1u l=4u m=14    ; diode, 14 units
Xyde yde yd vss vss sg13_lv_nmos w=1u l=4u m=3    ; + 3 while b0 = 1: 14/17 = s^-1
Xyds yd b0 yde vss sg13_lv_nmos w=0.5u l=0.5u    ; l=0.5u: low off leakage when hot
Xyo  yo yd vss vss sg13_lv_nmos w=1u l=4u m=2     ; out, 2 units
Xyoe yoe yd vss vss sg13_lv_nmos w=1u l=4u m=6    ; + 6 while icp1 = 1: x4
Xyos yo icp1 yoe vss sg13_lv_nmos w=0.5u l=0.5u
Xyoc ty yc yo vss sg13_lv_nmos w=1u l=1u m=4      ; out cascode

* ======================= slice H (2.5 .. 10 uA) =======================
Xhpb1 hpd psh vdd vdd sg13_lv_pmos w=10u l=1u m=4     ; PMOS bottoms: wide, moderate inversion at
Xhpc1 psh vcp hpd vdd sg13_lv_pmos w=10u l=0.5u m=4   ; 10 uA, so source + cascode fit in 0.34 V
Xhpb2 hpc psh vdd vdd sg13_lv_pmos w=10u l=1u m=4     ; copy into the NMOS diode
Xhpc2 nsh vcp hpc vdd sg13_lv_pmos w=10u l=0.5u m=4
Xhpb3 hpo psh vdd vdd sg13_lv_pmos w=10u l=1u m=4     ; dn source
Xhpc3 sph vcp hpo vdd sg13_lv_pmos w=10u l=0.5u m=4
Xhnc1 nsh vcnh hnd vss sg13_lv_nmos w=8u l=0.5u    ; NMOS diode (high-swing: gate on nsh)
Xhnb1 hnd nsh vss vss sg13_lv_nmos w=4u l=1u      ; W/L 4: leaks 0.26 uA at fs_hot, << 2.5 uA
Xhnc2 snh vcnh hno vss sg13_lv_nmos w=8u l=0.5u    ; up sink
Xhnb2 hno nsh vss vss sg13_lv_nmos w=4u l=1u
Xhk1  snh gear1 sn vss sg13_lv_nmos w=4u l=0.3u   ; H onto the common nodes in gears 1x (static)
Xhk2  sph g1b sp vdd sg13_lv_pmos w=10u l=1u      ; l=1u: low leakage when off (sf_hot)
Xhh1  snh g1b dump vss sg13_lv_nmos w=1u l=0.13u  ; otherwise H's outputs are held at dump, so the
Xhh2  sph gear1 dump vdd sg13_lv_pmos w=2u l=0.13u ; open switches have ~0 V across: no leak (90 nA
*                                                   into up at fs_hot without them)

* ======================= slice L (0.05 .. 1.56 uA) =======================
Xlpb1 lpd psl vdd vdd sg13_lv_pmos w=4u l=1u      ; W/L 4: Vsg 0.34-0.43 V at 1.56 uA
Xlpc1 psl vcp lpd vdd sg13_lv_pmos w=4u l=0.5u
Xlpb2 lpc psl vdd vdd sg13_lv_pmos w=4u l=1u
Xlpc2 nsl vcp lpc vdd sg13_lv_pmos w=4u l=0.5u
Xlpb3 lpo psl vdd vdd sg13_lv_pmos w=4u l=1u      ; dn source, on sp
Xlpc3 sp vcp lpo vdd sg13_lv_pmos w=4u l=0.5u
Xlnc1 nsl vcn lnd vss sg13_lv_nmos w=2u l=1u
Xlnb1 lnd nsl vss vss sg13_lv_nmos w=1u l=4u      ; W/L 1/4: leaks ~8 nA at fs_hot << 50 nA
Xlnc2 sn vcn lno vss sg13_lv_nmos w=2u l=1u       ; up sink, on sn
Xlnb2 lno nsl vss vss sg13_lv_nmos w=1u l=4u

* ======================= steering (both slices) =======================
Xsu1 sn vctrl upe upeb vdd vss cp_tg wn=0.3u      ; sink to vctrl on up
Xsu2 sn dump upeb upe vdd vss cp_tg wn=0.3u       ;         dump otherwise
Xsd1 sp vctrl dne dneb vdd vss cp_tg wn=0.3u      ; source to vctrl on dn
Xsd2 sp dump dneb dne vdd vss cp_tg wn=0.3u

* ======================= dump follower =======================
* 5-transistor OTA, unity gain: dump follows vctrl. NMOS pair: long lv NMOS have Vgs ~0.2 V
* at this density, so the pair works down to vctrl = 0.35 V. Tail 10 uA (2 units): it can
* take the whole gear-11 current when one side of the pump is steered to vctrl.
Xfa fd vctrl ft vss sg13_lv_nmos w=10u l=1u
Xfb dump dump ft vss sg13_lv_nmos w=10u l=1u
Xfc fd fd vdd vdd sg13_lv_pmos w=8u l=1u
Xfd dump fd vdd vdd sg13_lv_pmos w=8u l=1u
Xft ft ibias vss vss sg13_lv_nmos w=2u l=2u m=2   ; 2 units: 10 uA

* ======================= clamp comparators =======================
* low: NMOS pair at ~0.35 V (weak inversion: Vgs ~0.2 V, like the follower's pair),
* 5 uA tail, PMOS mirror load on pre_enb: lo_ok swings ~0.1 V .. pre_enb, high when
* vctrl > v_slow
Xla clt ibias vss vss sg13_lv_nmos w=2u l=2u      ; 1 unit, 5 uA: lo_ok swings within a few ns
Xlb cld vctrl clt vss sg13_lv_nmos w=4u l=1u      ; diode side: vctrl
Xlc lo_ok v_slow clt vss sg13_lv_nmos w=4u l=1u   ; output side: v_slow
Xld cld cld pre_enb vdd sg13_lv_pmos w=2u l=2u
Xle lo_ok cld pre_enb vdd sg13_lv_pmos w=2u l=2u
* high: NMOS pair (common mode ~0.8 V), 2.5 uA tail; chi low (~0.4 V) when vctrl < v_fast,
* then a PMOS stage on pre_enb: hi_ok high when vctrl < v_fast
Xha2 cht ibias vss vss sg13_lv_nmos w=1.58u l=4u  ; 2.5 uA
Xhb chd vctrl cht vss sg13_lv_nmos w=2u l=1u      ; small devices: little capacitance on chi,
Xhc chi v_fast cht vss sg13_lv_nmos w=2u l=1u     ; so the clamp acts within ~20 mV (4u pair,
Xhd chd chd vdd vdd sg13_lv_pmos w=1u l=1u        ; 2u/2u load, 4u/0.5u second stage: 27 mV
Xhe chi chd vdd vdd sg13_lv_pmos w=1u l=1u        ; past v_fast at fs_hot)
Xhf hi_ok chi pre_enb vdd sg13_lv_pmos w=2u l=0.3u ; second stage: chi's low level is only
*                                                   cht (~vctrl - 0.3 V), so W/L ~7: 1u/1u lost to the
*                                                   load at vctrl = 0.80 V, v_fast = 0.85 V at ss_hot
Xhg hi_ok ibias vss vss sg13_lv_nmos w=1.58u l=4u ; load: 2.5 uA (0.6 uA let vctrl run 24 mV
*                                                   past v_fast at fs_hot)

* ======================= preset follower =======================
Xst1 v_fast p0b tgt vdd sg13_lv_pmos w=1u l=0.13u     ; target v_fast (preset 01, 11); PMOS
Xst2 v_mid preset0 tgt vdd sg13_lv_pmos w=1u l=0.13u  ; or v_mid (10): both levels >= 0.5 V
Xqb1 qb0 vcp vdd vdd sg13_lv_pmos w=2.5u l=4u     ; 5 uA (5 x vcp's diode), only while presetting:
Xqb2 qb pre_enb qb0 vdd sg13_lv_pmos w=1u l=0.13u ; on when preset != 00
Xqb3 qb qb vss vss sg13_lv_nmos w=0.5u l=0.13u    ; tail diode, 1/40 of the tail
Xqb4 qb pre_enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds the tail off (short L: no leak)
Xqt qt qb vss vss sg13_lv_nmos w=10u l=0.13u m=2      ; tail ~0.7 mA (short L, higher Vds): ~35 mV/ns on 20 pF
Xqa qd tgt qt vss sg13_lv_nmos w=10u l=0.5u m=4   ; input pair: few fingers, so little channel charge
Xqb po vctrl qt vss sg13_lv_nmos w=10u l=0.5u m=4  ; is drawn from the string tap at turn-on
Xqc qd qd vdd vdd sg13_lv_pmos w=10u l=0.5u m=12   ; mirror load, wide: qd ~0.7 V, between the
Xqd po qd vdd vdd sg13_lv_pmos w=10u l=0.5u m=12   ; two targets, which halves the gain error
Xqs po pre_enb vctrl vdd sg13_lv_pmos w=10u l=0.13u m=3 ; series switch of the T (vctrl >= 0.6 V
*                                                         or po high whenever it conducts: PMOS)
Xqh po preset0 dump vdd sg13_lv_pmos w=0.5u l=0.13u ; shunt: holds po at dump when off (on for
*                                                   preset 00 and 10; in 10 po ~ vctrl ~ dump). PMOS:
*                                                   an NMOS lost po at dump ~0.8 V (qs leaked 25 nA
*                                                   into vctrl at sf_hot), and a 4u NMOS tied po's
*                                                   capacitance to dump (qcyc 38 % for 33 % at tt)
.ends cp
