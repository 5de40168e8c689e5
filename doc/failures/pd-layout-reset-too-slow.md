# The drawn detector's reset comes too late at 150 MHz

**Seen:** pd bench on the extracted view of commit 6e56c2e (`signoff sim signoff/pd.toml pd`).
At tt, 1 wrong decision, 12 lost resets and a longest pulse of 282.7 % of T: pulses ran on into
the next cycle after the 2000 ps steps at 150 MHz and at 60 % duty. The assertion margin grew
from the schematic's 117 ps to 850 ps. At ss_hot the bench found 44 wrong decisions and 13
carried pulses at 150 MHz, the decision offset search found no flip within 128 ps, and no
figure was printed. Commit ce1aa05, with a lower channel, still gave 1 and 36 wrong decisions
and 11 and 55 lost resets at tt and ss_hot.

**Cause:** The drawn wires load the reset path far more than the schematic's estimates did.
The extraction gives nr 16.7 fF (estimate 3.4), s 7.8 fF (1.4), nrf 9.2 fF and s1, s2 about
7 fF each (none). Most of it is coupling between the long metal2 stubs of neighbouring columns
and between the stubs and the metal3 tracks they cross. The chain's long-channel inverters
(0.15/0.3 to 0.15/0.45 um) and the NAND3's 0.5 um stack were sized for the estimates. In a
transient of the extracted cell alone, driven by ramps like the bench's, nrf to nr took 1.36 ns
at tt against 0.40 ns for the schematic, and the reset was not asserted within the 0.67 ns both
inputs are low at 60 % duty and 2 ns offset. The set path slowed as well (a 11.4 fF, a1 3.6 fF,
da 6.6 fF), by about 250 ps at tt in the same transient.

**Fix:** The reset path and the set path were resized together for the drawn loads (commits
35ee1e9 and 3b0ed04). The chain is three 0.6/0.3 um inverters at L = 0.13 um, the nrf NAND
0.6 um, the NAND3 stack 1 um with a 2 um foot and 1.5 um release devices, and each latch has
1 um reset and arming devices. The core pull-ups are 4 um and the cross-coupled NMOS 2 um, the
set buffers 0.45/1.8, 0.9/1.8 and 1.5/3 um. At tt, ff_cold and fs_hot every pd row is met, with
assertion margins of 109, 126 and 131 ps. At sf_hot the assertion margin is -21.7 ps near a
tie. At ss_hot the fix is still open: at 60 % duty the set comes 939 ps after the earlier pin
with a 2 ns offset and 1234 ps with a 1.87 ps offset, so the assertion margin is 18 ps at the
tie while the reset is low for only 243 ps at 2 ns, and two pulses are carried. A chain long
enough for the tie leaves no time for the reset at 60 % duty, and only lighter core nodes (a,
b, a1, da) can close both. Moving the crossing tracks to metal4 left nr at 17.2 fF, because the
stubs carry most of it.

The two-row-pair floorplan (commit 2cf27f8) cut nr to 10.7 fF, a to 7.3 fF and s to 5.3 fF.
With the chain at L = 0.13 um the reset then came too early (assertion margin 18.0 ps at ss_hot
and -60.2 ps at sf_hot, no pulse carried, reset low at least 408 ps at ss_hot). At L = 0.2 um
(commit a7022d2) the margins are 170.1 and 82.4 ps, but at ss_hot the reset is low for only
224 ps and two pulses are carried again. At L = 0.17 um the sf_hot margin is 25.0 ps. The chain
is now at L = 0.18 um (commit b917eaa): the assertion margin is 126.2 ps at ss_hot and 45.3 ps at
sf_hot, the reset is low at least 282 ps at ss_hot, and no pulse is carried at any corner.

**Shown by:** pd bench on signoff/pd.toml (pd_extracted_sign, dr5_reset_assert, pd_reset_kept)
at every corner.
