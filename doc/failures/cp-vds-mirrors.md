# Long NMOS mirrors gained current with Vds

**Seen:** An operating-point deck of the pump at tt, band 7: the tracking NMOS mirror (diode w=1u l=4u at Vds = 0.20 V, leg at 0.69 V) gave 0.140 uA where 0.108 uA was due (+30 %), and a high-swing cascode on a fixed vcn still gave +6 %. In the cp bench's DC part with vcn = 0.50 V the up/dn balance over 0.35 to 0.80 V was 7.5 % at ss_hot and 11.9 % at fs_hot (gear 8).

**Cause:** Long lv NMOS devices gain current with Vds. With the fixed cascode bias the diode-side cascode ran in triode, so the bottom devices still saw unequal Vds. In slice H the diode-side cascode was in triode and the output's was not, so up ran high.

**Fix:** The tracking mirror is a plain cascode mirror with a diode-connected cascode on the diode side (0.1083 uA for 0.1076 uA). vcn comes from a w=1u l=3u diode (0.31 to 0.36 V over the corners) in place of w=0.5u l=6u, which brought the gear-8 balance to 2.3 to 5.2 % over the five corners.

**Shown by:** cp bench, balance_max_pct (row dr2_cp_balance) and i_track_b0_na to i_track_b7_na at every corner.
