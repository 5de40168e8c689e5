# cp: switching charge per tracking cycle above a quarter of the relay charge

**Seen:** cp bench, commit 9925283: qcyc_pct 28 to 48 % of the relay charge against 25 %
(38.3 % at tt). With the up-only and dn-only trains (cp bench at commit e864aa8, tt) both
directions added charge of the same sign, +76 aC (qcyc_up_fc) and +77 aC (qcyc_dn_fc) a cycle,
so the charge comes from switching and not from up/dn mismatch. That bench's train windows let
in part of a 21st pulse, which moves each figure by about 8 aC in opposite directions.

**Cause:** Three terms, separated in a copy of the pump with an ammeter on every terminal at
vctrl, driven by the cp bench's trains at tt.
1. The steering gates' PMOS was twice the NMOS width, and upe and upeb were one inverter delay
   apart, so each edge fed more gate charge into sn and sp than the NMOS took back.
2. The dump follower sat 7 mV above vctrl at v_mid, and each pulse start shares that onto
   vctrl from sn or sp.
3. The preset follower's tail node floated while off and drifted for microseconds after a
   release, feeding 5 to 9 nA into vctrl through the input pair's gate capacitance.

**Fix:** Each step was measured on the alternating train in the same copy at tt (net charge
a cycle, relay charge 330 aC): 119 aC as found, 87 aC with equal gate widths (0.3u and 0.3u),
77 aC with the dump follower at l=3u (offset 5.3 mV at v_mid), 69 aC with the tail node held at
dump, 49 aC with upe and the PMOS gate signal aligned by a delay gate. Two attempts changed
nothing or made it worse and were dropped. Smaller slice-H switches (2u/0.13u and 4u/0.5u) gave
116 aC against 110 aC at ff_cold. Cascodes gated by the follower's own output raised its offset
to 30 mV and collapsed its output above 0.7 V. With the follower replaced by an ideal one (a
diagnosis only) and equal gates, +66 aC and +45 aC a cycle remained from the up-only and
dn-only trains, which is the gates' own charge.

**Shown by:** cp bench at every corner, commit 46f6d0f: qcyc_pct 15.0 (tt), 16.9 (ss_hot),
22.3 (ff_cold), 24.7 (sf_hot) and 16.9 % (fs_hot); qcyc_up_fc and qcyc_dn_fc in doc/pump.md,
section "Figures".
