# Digital-style cells made the loop bench too slow

**Seen:** The loop bench could not run its five corners within the CI time. Of the core's 1130 or so PSP instances the digital-style cells held a large share: tsamp 113, omux 80, comb 76, cklos 22 and each tspc 15.

**Cause:** ngspice pays one PSP evaluation per MOS instance, and the cells were drawn gate by gate with keepers, followers and delay chains that their functions do not need.

**Fix:** Each cell was rebuilt with the same ports, function and bench figures. The comb went from 76 to 44 devices: the even taps drive the stack pair straight from the standard input inverter and the odd taps through one parity inverter, with the N and P transition times still matched separately. The omux went from 80 to 44 with two TSPC flip-flops clocked by the all-low window NOR(d1, d2, d4) and no latches or decoder. tsamp went from 113 to 70 with the edge pulses built into the shl latch, one shared stage-2 foot, and a negative-edge TSPC flip-flop for shs clocked one inverter after tap6. cklos went from 22 to 13 with a two-NMOS discharge stack in place of the delay chain, and its charging PMOS from l=56u to 49u because the stack added about 12 % to the timeout. Three first cuts failed in the cells bench at tt and were mended. The omux clocked by d4 gave runt_count = 1 (a 368 ps high phase at the change from /4 to /1, because d4 rises 450 ps after d1). A tsamp set pulse of 150 ps gave shl_D15 = 0 (lengthened by 0.3/1 um delay-copy PMOS and 0.3/0.5 um latch NMOS). shs clocked by the slow delayed copy of tap6 gave shs_D05 = 0.

**Shown by:** cells bench at every corner. In the runs of that change comb_skew_ps was 1.3 to 13.2 ps, runt_count 0, tsamp_ok 1 and lost_after_ns 669 to 1900 ns.
