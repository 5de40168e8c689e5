# cp: band 7's tracking current above its bound when hot

**Seen:** cp bench at fs_hot, commit 9925283: i_track_b7_na = 121.3 against 90-110, with band 0
at 402.8 nA. The ratio of band 7 to band 0 was 0.301 at fs_hot and 0.267 at sf_hot, against the
design's s^-7 = 0.253, which tt gave exactly.

**Cause:** Two effects of 125 C at the DAC's smallest currents. The Y mirror's bottoms
(w=1u l=4u) ran at Vgs = 96 mV in band 7, under 3 kT/q, so the diode-side bottoms were not
saturated while the output bottom, 53 mV higher, was. Y's output came out 9.5 % high. The off
switches on the DAC output (icp1, 5.4 nA) and on the gear-01 leg (7.6 nA) leaked into the
tracking current, because an lv NMOS leaks most at long L when hot, the opposite of what their
lengths assumed. An operating point of single devices at fs_hot (w=0.5u, Vgs = 0, Vds = 0.2 V)
gave 0.57 nA at L = 0.13 um, 6.3 nA at 0.5 um and 6.8 nA at 1 um. The lv PMOS leaks least at
long L, as expected.

**Fix:** The Y bottoms are w=0.5u l=8u, which raises their Vgs by about 60 mV. The icp1, b0 and
gear-01 switches are minimum length. M0 and M0e are widened to 1.51u and 1.77u, so both band 0 and
band 7 sit inside their bounds at ss_hot and ff_cold. The ibias unit current itself spans
5.43 uA (ss_hot) to 6.52 uA (ff_cold), 20 % of the rows' 22 % window, so less than 1 % margin
is left at those two corners.

**Shown by:** cp bench at every corner, commit 46f6d0f (i_track_b0_na and i_track_b7_na in
doc/pump.md, section "Figures").
