# Pump charge per tracking cycle above a quarter of the relay charge

**Seen:** cp bench, 20 up and 20 dn pulses of T/2 = 3.33 ns at band 7 and icp 01 (about 0.10 uA, relay charge about 0.34 fC): vctrl moved by 117 aC a cycle at tt (34 %) and 217 aC at fs_hot (54 %), against the 25 % that the row allows.

**Cause:** The DC up/dn mismatch at that current (1 to 3 %) and the idle leakage (below 2 nA over 6.7 ns, 13 aC) are a small part. Switching charge dominates: the transmission gates on vctrl (NMOS 0.3u, PMOS 0.6u, L 0.13u) and the steering nodes' voltage against dump at each pulse start. How it splits between the up and dn sides is not measured yet.

**Fix:** None yet. The row pump_charge_per_cycle stands on the pending list (28 to 48 % of the relay charge in the sign-off run of commit bccb1dd).

**Shown by:** cp bench, qcyc_pct (row pump_charge_per_cycle) at every corner.
