# cp: long lv NMOS mirrors gain current with Vds; a fixed cascode bias broke the match

**Seen (scratch op /tmp/cp/t4.sp, tt, band 7):** the tracking NMOS mirror (diode w=1u l=4u
at Vds = 0.20 V, leg at Vds = 0.69 V) gave 0.140 uA where 0.108 uA was due (+30 %).
With a high-swing cascode on a fixed vcn the diode-side cascode ran in triode (its
bottom's Vgs is only ~0.2 V), so the bottoms still saw 0.20 V against 0.28 V: +6 %.
**Fix:** the tracking mirror is a plain cascode mirror (diode-connected cascode on the
diode side, bottoms at Vds = Vgs everywhere): 0.1083 uA for 0.1076 uA.

**Seen (cp bench DC part, slices):** with vcn = 0.50 V the up/dn balance over
0.35..0.80 V was 7.5 % at ss_hot and 11.9 % at fs_hot (gear 10): the diode-side cascode of
slice H's NMOS mirror was in triode, the output's was not, so up ran high.
**Fix:** vcn from a w=1u l=3u diode (0.31-0.36 V over the corners) instead of w=0.5u l=6u
(0.50 V): gear-10 balance 2.3-5.2 % over the five corners (scan /tmp/cp/scan.sh).
