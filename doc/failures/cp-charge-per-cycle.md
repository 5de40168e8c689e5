# cp: charge per tracking cycle above a quarter of the relay charge (open)

**Seen:** cp bench, 20 up + 20 dn pulses of T/2 = 3.33 ns at band 7, icp 01 (I ~0.10 uA,
relay charge ~0.34 fC): vctrl moved by 117 aC per cycle at tt (34 % of the relay charge,
scratch run of benches/cp.sp), 217 aC (54 %) at fs_hot (signoff sim, cp_b). The aim is < 25 %.
The DC up/dn mismatch at that current (1-3 %) and the idle leakage (< 2 nA x 6.7 ns = 13 aC)
account for a small part, so switching charge dominates: the transmission gates on vctrl
(NMOS 0.3u, PMOS 0.6u, L 0.13u) and the steering nodes' voltage against dump (follower
offset) at each pulse start.
**Not yet fixed.** Next steps: measure up-only and dn-only trains to split the two sides;
half-size dummy switches on the vctrl side; trim the dump follower's systematic offset
(its mirror diode sits ~0.1 V from vctrl).
