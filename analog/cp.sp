* cp: cascoded current-steering charge pump with gears, tracking DAC, clamps and preset.
*
* Ports (docs/blocks.md): up dn gear0 gear1 icp0 icp1 b0 b1 b2 preset0 preset1 ibias v_fast
* v_mid v_slow vctrl vdd vss. `up` sinks current from vctrl, `dn` sources into it.
*
* Currents, all from the ibias unit (sg13_lv_nmos w=2u l=2u at 5 uA):
*   gear 11: 10 uA    = 2 units in parallel    } slice H: mirrors sized for 2.5..10 uA
*   gear 10: 2.5 uA   = 2 units in series      }
*   gear 01: 0.625 uA = 8 units in series      } slice L: mirrors sized for 0.05..1.56 uA
*   gear 00: I_track(band) x icp               }
* I_track: eight one-hot PMOS legs give 4 x I_track(b) (1.56 .. 0.40 uA, widths in
* proportion to 0.39 0.32 0.27 0.22 0.18 0.15 0.12 0.10) into the diode Mtd; four one-hot
* NMOS legs take 1/8, 1/4, 1/2 or all of it (icp 00..11 = 1/2, 1, 2, 4 x; 1 x = 1/4).
*
* Each slice takes its set current as a sink on its PMOS diode node (psh, psl): high-swing
* cascode mirrors, every bottom device at the same Vds (set by vcp, vcn), so the branches
* match whatever vctrl is. The PMOS mirror gives the dn source and a copy into the NMOS
* diode; the NMOS mirror gives the up sink. The sources never turn off: transmission gates
* steer each to vctrl or to `dump`, which a follower holds at vctrl, so the cascode drains
* do not move when a pulse starts or ends. The idle slice is steered to dump, with its
* leakage (long lv NMOS leak uA when hot; none of it reaches vctrl).
*
* Clamps: comparators at v_slow (PMOS pair) and v_fast (NMOS pair) gate `up` off below
* v_slow and `dn` off above v_fast. Preset: a ~0.7 mA single-stage OTA, unity follower of
* v_fast or v_mid, on a T-switch: when off its output is held at dump, so the series switch
* has ~0 V across it and leaks ~nothing into vctrl, and its tail draws ~0 with preset = 00.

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
.subckt cp_nand3 a b c y vdd vss
Xn1 y a m1 vss sg13_lv_nmos w=1.5u l=0.13u ; three in series: 3x wide
Xn2 m1 b m2 vss sg13_lv_nmos w=1.5u l=0.13u
Xn3 m2 c vss vss sg13_lv_nmos w=1.5u l=0.13u
Xp1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u
Xp2 y b vdd vdd sg13_lv_pmos w=1u l=0.13u
Xp3 y c vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends cp_nand3
.subckt cp_nor2 a b y vdd vss
Xn1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u
Xn2 y b vss vss sg13_lv_nmos w=0.5u l=0.13u
Xp1 y a m vdd sg13_lv_pmos w=2u l=0.13u    ; two PMOS in series: 4x wide
Xp2 m b vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends cp_nor2
* transmission gate a-b, on when en = 1 (NMOS wn, PMOS 2 wn; mf fingers of each)
.subckt cp_tg a b en enb vdd vss wn=0.5u mf=1
Xn a en b vss sg13_lv_nmos w={wn} l=0.13u m={mf}
Xp a enb b vdd sg13_lv_pmos w={2*wn} l=0.13u m={mf}
.ends cp_tg

.subckt cp up dn gear0 gear1 icp0 icp1 b0 b1 b2 preset0 preset1 ibias v_fast v_mid v_slow vctrl vdd vss
* ======================= control logic =======================
Xpn  preset0 preset1 pre_enb vdd vss cp_nor2   ; pre_enb = 1 when preset = 00
Xpi  pre_enb pre_en vdd vss cp_inv
Xp0i preset0 p0b vdd vss cp_inv
Xsm  preset1 p0b smidb vdd vss cp_nand2        ; preset 10 selects v_mid
Xsmi smidb smid vdd vss cp_inv
Xue  up lo_ok pre_enb upeb vdd vss cp_nand3    ; up, above v_slow, no preset
Xuei upeb upe vdd vss cp_inv
Xde  dn hi_ok pre_enb dneb vdd vss cp_nand3    ; dn, below v_fast, no preset
Xdei dneb dne vdd vss cp_inv
Xg1i gear1 g1b vdd vss cp_inv
Xg0i gear0 g0b vdd vss cp_inv
Xuh  upe gear1 uphb vdd vss cp_nand2           ; slice H runs gears 11, 10
Xuhi uphb uph vdd vss cp_inv
Xul  upe g1b uplb vdd vss cp_nand2             ; slice L runs gears 01, 00
Xuli uplb upl vdd vss cp_inv
Xdh  dne gear1 dnhb vdd vss cp_nand2
Xdhi dnhb dnh vdd vss cp_inv
Xdl  dne g1b dnlb vdd vss cp_nand2
Xdli dnlb dnl vdd vss cp_inv
X11  gear1 gear0 g11b vdd vss cp_nand2
X11i g11b g11 vdd vss cp_inv
X10  gear1 g0b g10b vdd vss cp_nand2
X10i g10b g10 vdd vss cp_inv
X01  g1b gear0 g01b vdd vss cp_nand2
X01i g01b g01 vdd vss cp_inv
X00  g1b g0b g00b vdd vss cp_nand2
X00i g00b g00 vdd vss cp_inv
* band one-hot, active low (drives PMOS leg switches)
Xb0i b0 b0n vdd vss cp_inv
Xb1i b1 b1n vdd vss cp_inv
Xb2i b2 b2n vdd vss cp_inv
Xbd0 b2n b1n b0n bs0b vdd vss cp_nand3
Xbd1 b2n b1n b0  bs1b vdd vss cp_nand3
Xbd2 b2n b1  b0n bs2b vdd vss cp_nand3
Xbd3 b2n b1  b0  bs3b vdd vss cp_nand3
Xbd4 b2  b1n b0n bs4b vdd vss cp_nand3
Xbd5 b2  b1n b0  bs5b vdd vss cp_nand3
Xbd6 b2  b1  b0n bs6b vdd vss cp_nand3
Xbd7 b2  b1  b0  bs7b vdd vss cp_nand3
* icp one-hot with gear 00, active high (drives NMOS leg switches)
Xc0i icp0 c0n vdd vss cp_inv
Xc1i icp1 c1n vdd vss cp_inv
Xcd0 c1n c0n g00 cs0b vdd vss cp_nand3
Xcd1 c1n icp0 g00 cs1b vdd vss cp_nand3
Xcd2 icp1 c0n g00 cs2b vdd vss cp_nand3
Xcd3 icp1 icp0 g00 cs3b vdd vss cp_nand3
Xcs0 cs0b cs0 vdd vss cp_inv
Xcs1 cs1b cs1 vdd vss cp_inv
Xcs2 cs2b cs2 vdd vss cp_inv
Xcs3 cs3b cs3 vdd vss cp_inv

* ======================= bias =======================
Xmrn pref ibias vss vss sg13_lv_nmos w=2u l=2u    ; unit copy of ibias: 5 uA
Xmrp pref pref vdd vdd sg13_lv_pmos w=8u l=2u     ; PMOS reference diode, 5 uA (unit P)
* vcn: 1 uA into an NMOS diode
Xmvn1 vcn pref vdd vdd sg13_lv_pmos w=1.6u l=2u   ; 1/5 of pref: 1 uA
Xmvn2 vcn vcn vss vss sg13_lv_nmos w=1u l=3u      ; W/L 1/3: vcn ~ 0.31-0.36 V, low enough that the
*                                                   diode-side cascodes stay saturated (the bottoms
*                                                   have Vgs of only 0.2-0.3 V); 0.50 V gave 12 % imbalance
* vcnh: slice H's own cascode bias, higher (0.40-0.45 V): its bottoms carry up to 10 uA
Xmvh1 vcnh pref vdd vdd sg13_lv_pmos w=1.6u l=2u  ; 1 uA
Xmvh2 vcnh vcnh vss vss sg13_lv_nmos w=1u l=6u    ; W/L 1/6
* vcp: 1 uA (5 units in series) out of a narrow long PMOS diode
Xmvp2 vcp vcp vdd vdd sg13_lv_pmos w=0.5u l=4u    ; W/L 1/8: Vsg ~ Vsg(cascode) + 0.2 V
Xmvp1 vcp ibias s1 vss sg13_lv_nmos w=2u l=2u     ; 5 unit devices in series: 1 uA
Xmvp3 s1 ibias s2 vss sg13_lv_nmos w=2u l=2u
Xmvp4 s2 ibias s3 vss sg13_lv_nmos w=2u l=2u
Xmvp5 s3 ibias s4 vss sg13_lv_nmos w=2u l=2u
Xmvp6 s4 ibias vss vss sg13_lv_nmos w=2u l=2u

* ======================= set currents (DAC) =======================
* slice H: 10 uA (gear 11), 2.5 uA (gear 10), sunk from psh through NMOS switches
Xh10a h10 ibias vss vss sg13_lv_nmos w=2u l=2u    ; 2 units in parallel: 10 uA
Xh10b h10 ibias vss vss sg13_lv_nmos w=2u l=2u
Xh10s psh g11 h10 vss sg13_lv_nmos w=2u l=0.13u   ; select; Vgs >= 0.5 V at 10 uA
Xh25a h25 ibias h25m vss sg13_lv_nmos w=2u l=2u   ; 2 units in series: 2.5 uA
Xh25b h25m ibias vss vss sg13_lv_nmos w=2u l=2u
Xh25s psh g10 h25 vss sg13_lv_nmos w=1u l=0.13u   ; select
* slice L: 0.625 uA (gear 01) = 8 units in series
Xl6a l6 ibias l6m1 vss sg13_lv_nmos w=2u l=2u
Xl6b l6m1 ibias l6m2 vss sg13_lv_nmos w=2u l=2u
Xl6c l6m2 ibias l6m3 vss sg13_lv_nmos w=2u l=2u
Xl6d l6m3 ibias l6m4 vss sg13_lv_nmos w=2u l=2u
Xl6e l6m4 ibias l6m5 vss sg13_lv_nmos w=2u l=2u
Xl6f l6m5 ibias l6m6 vss sg13_lv_nmos w=2u l=2u
Xl6g l6m6 ibias l6m7 vss sg13_lv_nmos w=2u l=2u
Xl6h l6m7 ibias vss vss sg13_lv_nmos w=2u l=2u
Xl6s psl g01 l6s vss sg13_lv_nmos w=0.5u l=0.13u  ; select, two in series: the off
Xl6t l6s g01 l6 vss sg13_lv_nmos w=0.5u l=0.13u   ; stack leaks << 1 nA when hot
* tracking: 2.5 uA (2 ibias units in series) into a diode of 62 PMOS units (w=0.5u l=2u),
* so one unit is ~38 nA (2.5 uA/66); band leg b has 100 x I_track(b) units (39 32 27 22 18 15 12 10):
* 4 x I_track(b). Unit devices, not scaled widths: narrow lv devices carry less per um.
Xtra ptr ibias tra vss sg13_lv_nmos w=2u l=2u     ; 2 units in series: 2.5 uA
Xtrb tra ibias vss vss sg13_lv_nmos w=2u l=2u
Xtrd ptr ptr vdd vdd sg13_lv_pmos w=0.5u l=2u m=66 ; 66 units (62 nominal, +4 for the copies' Vds gain)
Xt0 t0 ptr vdd vdd sg13_lv_pmos w=0.5u l=2u m=39  ; 1.57 uA (band 0)
Xt1 t1 ptr vdd vdd sg13_lv_pmos w=0.5u l=2u m=32  ; 1.29 uA
Xt2 t2 ptr vdd vdd sg13_lv_pmos w=0.5u l=2u m=27  ; 1.09 uA
Xt3 t3 ptr vdd vdd sg13_lv_pmos w=0.5u l=2u m=22  ; 0.89 uA
Xt4 t4 ptr vdd vdd sg13_lv_pmos w=0.5u l=2u m=18  ; 0.73 uA
Xt5 t5 ptr vdd vdd sg13_lv_pmos w=0.5u l=2u m=15  ; 0.60 uA
Xt6 t6 ptr vdd vdd sg13_lv_pmos w=0.5u l=2u m=12  ; 0.48 uA
Xt7 t7 ptr vdd vdd sg13_lv_pmos w=0.5u l=2u m=10  ; 0.40 uA (band 7)
Xt0s ntr bs0b t0 vdd sg13_lv_pmos w=0.5u l=0.5u   ; one-hot selects (PMOS: low leakage)
Xt1s ntr bs1b t1 vdd sg13_lv_pmos w=0.5u l=0.5u
Xt2s ntr bs2b t2 vdd sg13_lv_pmos w=0.5u l=0.5u
Xt3s ntr bs3b t3 vdd sg13_lv_pmos w=0.5u l=0.5u
Xt4s ntr bs4b t4 vdd sg13_lv_pmos w=0.5u l=0.5u
Xt5s ntr bs5b t5 vdd sg13_lv_pmos w=0.5u l=0.5u
Xt6s ntr bs6b t6 vdd sg13_lv_pmos w=0.5u l=0.5u
Xt7s ntr bs7b t7 vdd sg13_lv_pmos w=0.5u l=0.5u
* tracking NMOS mirror: a plain cascode mirror (both diode devices diode-connected), so every
* bottom device sits at Vds = its Vgs (the long lv NMOS here gain ~30 % of current from 0.5 V
* more Vds; their Vgs is only ~0.2 V, too low for a high-swing bias)
Xtdc ntr ntr ntd vss sg13_lv_nmos w=1u l=1u m=8   ; cascode diode
Xtd ntd ntd vss vss sg13_lv_nmos w=1u l=4u m=8    ; tracking diode, 8 units (w=1u l=4u): long,
*                                                   so the hot-corner leakage floor is low
* icp legs of 8, 4, 2, 1 units (x1, 1/2, 1/4, 1/8 of 4 I_track), cascoded, two-device selects
Xc3m c3b ntd vss vss sg13_lv_nmos w=1u l=4u m=8   ; icp 11: 4 x
Xc3c c3 ntr c3b vss sg13_lv_nmos w=1u l=1u m=8
Xc2m c2b ntd vss vss sg13_lv_nmos w=1u l=4u m=4   ; icp 10: 2 x
Xc2c c2 ntr c2b vss sg13_lv_nmos w=1u l=1u m=4
Xc1m c1b ntd vss vss sg13_lv_nmos w=1u l=4u m=2   ; icp 01: 1 x (default)
Xc1c c1 ntr c1b vss sg13_lv_nmos w=1u l=1u m=2
Xc0m c0b ntd vss vss sg13_lv_nmos w=1u l=4u m=1   ; icp 00: 1/2 x
Xc0c c0 ntr c0b vss sg13_lv_nmos w=1u l=1u m=1
Xc3s psl cs3 c3s vss sg13_lv_nmos w=0.5u l=0.13u
Xc3t c3s cs3 c3 vss sg13_lv_nmos w=0.5u l=0.13u
Xc2s psl cs2 c2s vss sg13_lv_nmos w=0.5u l=0.13u
Xc2t c2s cs2 c2 vss sg13_lv_nmos w=0.5u l=0.13u
Xc1s psl cs1 c1s vss sg13_lv_nmos w=0.5u l=0.13u
Xc1t c1s cs1 c1 vss sg13_lv_nmos w=0.5u l=0.13u
Xc0s psl cs0 c0s vss sg13_lv_nmos w=0.5u l=0.13u
Xc0t c0s cs0 c0 vss sg13_lv_nmos w=0.5u l=0.13u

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
Xhsu1 snh vctrl uph uphb vdd vss cp_tg wn=1u      ; steer the sink: vctrl on up
Xhsu2 snh dump uphb uph vdd vss cp_tg wn=1u       ;                 dump otherwise
Xhsd1 sph vctrl dnh dnhb vdd vss cp_tg wn=1u      ; steer the source: vctrl on dn
Xhsd2 sph dump dnhb dnh vdd vss cp_tg wn=1u

* ======================= slice L (0.05 .. 1.56 uA) =======================
Xlpb1 lpd psl vdd vdd sg13_lv_pmos w=4u l=1u      ; W/L 4: Vsg 0.34-0.43 V at 1.56 uA
Xlpc1 psl vcp lpd vdd sg13_lv_pmos w=4u l=0.5u
Xlpb2 lpc psl vdd vdd sg13_lv_pmos w=4u l=1u
Xlpc2 nsl vcp lpc vdd sg13_lv_pmos w=4u l=0.5u
Xlpb3 lpo psl vdd vdd sg13_lv_pmos w=4u l=1u
Xlpc3 spl vcp lpo vdd sg13_lv_pmos w=4u l=0.5u
Xlnc1 nsl vcn lnd vss sg13_lv_nmos w=2u l=1u
Xlnb1 lnd nsl vss vss sg13_lv_nmos w=1u l=4u      ; W/L 1/4: leaks ~8 nA at fs_hot << 50 nA
Xlnc2 snl vcn lno vss sg13_lv_nmos w=2u l=1u
Xlnb2 lno nsl vss vss sg13_lv_nmos w=1u l=4u
Xlsu1 snl vctrl upl uplb vdd vss cp_tg wn=0.3u
Xlsu2 snl dump uplb upl vdd vss cp_tg wn=0.3u
Xlsd1 spl vctrl dnl dnlb vdd vss cp_tg wn=0.3u
Xlsd2 spl dump dnlb dnl vdd vss cp_tg wn=0.3u

* ======================= dump follower =======================
* 5-transistor OTA, unity gain: dump follows vctrl. NMOS pair: long lv NMOS have Vgs ~0.2 V
* at this density, so the pair works down to vctrl = 0.35 V. Tail 10 uA (2 units): it can
* take the whole gear-11 current when one side of the pump is steered to vctrl.
Xfa fd vctrl ft vss sg13_lv_nmos w=10u l=1u
Xfb dump dump ft vss sg13_lv_nmos w=10u l=1u
Xfc fd fd vdd vdd sg13_lv_pmos w=8u l=1u
Xfd dump fd vdd vdd sg13_lv_pmos w=8u l=1u
Xft1 ft ibias vss vss sg13_lv_nmos w=2u l=2u      ; 2 unit devices: 10 uA
Xft2 ft ibias vss vss sg13_lv_nmos w=2u l=2u

* ======================= clamp comparators =======================
* low: PMOS pair (input common mode ~0.35 V), 2.5 uA tail (1 uA let vctrl run 14-19 mV past); clo high when vctrl < v_slow
Xla clt pref vdd vdd sg13_lv_pmos w=4u l=2u       ; 2.5 uA from pref: decides within a few ns
Xlb cld v_slow clt vdd sg13_lv_pmos w=4u l=1u
Xlc clo vctrl clt vdd sg13_lv_pmos w=4u l=1u
Xld cld cld vss vss sg13_lv_nmos w=1u l=2u
Xle clo cld vss vss sg13_lv_nmos w=1u l=2u
Xlf lo2 clo vss vss sg13_lv_nmos w=0.5u l=1u      ; second stage: lo2 high = vctrl > v_slow
Xlg lo2 pref vdd vdd sg13_lv_pmos w=1.6u l=2u     ; 1 uA load
Xlh lo2 lo3 vdd vss cp_inv
Xli lo3 lo_ok vdd vss cp_inv
* high: NMOS pair (common mode ~0.8 V), 2.5 uA tail; chi low when vctrl > v_fast
Xha cht ibias ch1 vss sg13_lv_nmos w=2u l=2u      ; 2 units in series: 2.5 uA
Xha2 ch1 ibias vss vss sg13_lv_nmos w=2u l=2u
Xhb chd v_fast cht vss sg13_lv_nmos w=4u l=1u
Xhc chi vctrl cht vss sg13_lv_nmos w=4u l=1u
Xhd chd chd vdd vdd sg13_lv_pmos w=2u l=2u
Xhe chi chd vdd vdd sg13_lv_pmos w=2u l=2u
Xhf hi2 chi vdd vdd sg13_lv_pmos w=1u l=1u        ; second stage: hi2 high = vctrl > v_fast
Xhg hi2 ibias hg1 vss sg13_lv_nmos w=2u l=2u      ; load: 5 units in series, 1 uA
Xhg2 hg1 ibias hg2 vss sg13_lv_nmos w=2u l=2u
Xhg3 hg2 ibias hg3 vss sg13_lv_nmos w=2u l=2u
Xhg4 hg3 ibias hg4 vss sg13_lv_nmos w=2u l=2u
Xhg5 hg4 ibias vss vss sg13_lv_nmos w=2u l=2u
Xhh hi2 hi3 vdd vss cp_inv
Xhi hi3 hi4 vdd vss cp_inv
Xhj hi4 hi_ok vdd vss cp_inv                      ; hi_ok high = vctrl < v_fast

* ======================= preset follower =======================
Xst1 v_fast tgt smidb smid vdd vss cp_tg wn=0.5u  ; target v_fast (preset 01, 11)
Xst2 v_mid tgt smid smidb vdd vss cp_tg wn=0.5u   ; or v_mid (preset 10)
Xqb1 qb0 pref vdd vdd sg13_lv_pmos w=8u l=2u      ; 5 uA bias, only while presetting:
Xqb2 qb pre_enb qb0 vdd sg13_lv_pmos w=1u l=0.13u ; on when preset != 00
Xqb3 qb qb vss vss sg13_lv_nmos w=0.5u l=0.13u    ; tail diode, 1/40 of the tail
Xqb4 qb pre_enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds the tail off (short L: no leak)
Xqt qt qb vss vss sg13_lv_nmos w=10u l=0.13u m=2      ; tail ~0.7 mA (short L, higher Vds): ~35 mV/ns on 20 pF
Xqa qd tgt qt vss sg13_lv_nmos w=10u l=0.5u m=4   ; input pair: few fingers, so little channel charge
Xqb po vctrl qt vss sg13_lv_nmos w=10u l=0.5u m=4  ; is drawn from the string tap at turn-on
Xqc qd qd vdd vdd sg13_lv_pmos w=10u l=0.5u m=12   ; mirror load, wide: qd ~0.7 V, between the
Xqd po qd vdd vdd sg13_lv_pmos w=10u l=0.5u m=12   ; two targets, which halves the gain error
Xqs po vctrl pre_en pre_enb vdd vss cp_tg wn=5u mf=2  ; series switch of the T
Xqh po dump pre_enb pre_en vdd vss cp_tg wn=0.5u  ; shunt: holds po at dump when off
.ends cp
