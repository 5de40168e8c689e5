# The drawn detector's reset comes too late at 150 MHz

**Seen:** pd bench on the extracted view of commit 6e56c2e (`signoff sim signoff/pd.toml pd`).
At tt, 1 wrong decision, 12 lost resets and a longest pulse of 282.7 % of T: pulses ran on into
the next cycle after the 2000 ps steps at 150 MHz and at 60 % duty. The assertion margin grew
from the schematic's 117 ps to 850 ps. At ss_hot the bench found 44 wrong decisions and 13
carried pulses at 150 MHz, the decision offset search found no flip within 128 ps, and no
figure was printed.

**Cause:** The drawn wires load the reset path far more than the schematic's estimates did.
The extraction gives nr 17.8 fF (estimate 3.4), s 8.0 fF (1.4), nrf 9.7 fF and s1, s2 several
fF each (none). Most of it is coupling between the metal2 stubs and the metal3 tracks they
cross in a channel about 8 um high. The chain's small long-channel inverters and the NAND3's
0.5 um stack were sized for the estimates, so the reset is asserted long after both inputs fall
and the latches are not cleared before the next rising edge.

**Fix:** Open. The channel was made lower (commit ce1aa05, 0.42 um track pitch), which takes
nr to 16.7 fF and s to 7.8 fF and is not enough by itself. The chain and the NAND3 must be
resized for the drawn loads, or the reset's nets drawn short beside the axis, and the bench
rerun at every corner.

**Shown by:** pd bench on signoff/pd.toml (pd_extracted_sign) at tt and ss_hot.
