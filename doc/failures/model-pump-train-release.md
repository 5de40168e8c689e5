# Model bench: the pump trains read the preset's release as pump charge

**Seen:** model bench at tt, pump trains run right after the v_mid preset was released. The
tracking charge a pulse came out 0.938 fC beyond I W (I W = 1.047 fC) and the charge a cycle
-0.909 fC, so the model's tracking step was nearly twice the relay step, its +1 % period step
settled in 44 cycles, and the largest bandwidth rose to 10.64 % of f_ref. The same deck with no
pulses at all moved vctrl by -128, -396, -316, -128 and -28 uV in the first five cycles after the
release.

**Cause:** the preset follower lets go of vctrl over about six reference cycles. The up train
started one cycle after the release and the dn train after it, so the release's drift was read
as a larger charge a pulse and a negative charge a cycle. The trains also ran at v_mid, not at the
lock point.

**Fix:** the trains run on a second pump, bias and loop capacitor whose vctrl starts at the
150 MHz lock point with no preset (vctrl then stays within 1 uV a cycle with no pulses). At tt
the charge a pulse is now 0.012 fC beyond I W and the charge a cycle +0.094 fC. The model then
walks a +1 % step at 51.0 uV of vctrl a cycle, the transistor loop at 51.0 uV a cycle, and
its error at 0.517 ps a cycle against the transistors' 0.541 ps.

**Shown by:** model bench, pump line of its log (charge a pulse and a cycle); loop bench, step
part at tt (vctrl and D - T a cycle in its step run).
