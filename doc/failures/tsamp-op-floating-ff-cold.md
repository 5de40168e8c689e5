# cells bench: no operating point at ff_cold after the second shs flip-flop

**Seen:** cells bench at ff_cold on the tsamp with flip-flop E and the NAND that feeds shs (tree
of commit b55d346 before the keepers): source stepping failed in every run after the first
("Transient op failed, timestep too small"), so cklos_recover, cells_power, tsamp_clk_q and the
other rows of those runs gave no value. The same bench on the earlier tsamp converged, and tt
and ss_hot converged with the new one.

**Cause:** At t = 0 every tap is low, so the held nodes of both tap-clocked flip-flops (zc and ze)
have no DC path; the bench sets gminsteps=0 and shunts nodes by only 1 TOhm. Before, zc fed one
flip-flop's input stage; now zc and ze feed an inverter and a NAND in series, and at -40 C, with
little leakage, Newton found no solution from the floating pair.

**Fix:** Weak keepers on zc and ze (0.3 um devices, the feedback ones 0.5 um long, as in the shl
latch), so both nodes are always driven. A `.nodeset` of the eight nodes in the bench deck also
converged, but would leave every other deck that holds tsamp exposed, so the cell was changed
instead. With the keepers every cells row is met at the five corners (tsamp_clk_q 199.4 ps at
ff_cold against 193.5 ps on the earlier tsamp; cells bench runs of this tree, and the whole
sign-off run of commit b55d346).

**Shown by:** cells bench at ff_cold (rows tsamp_samples, tsamp_clk_q, cklos_recover, cells_power).
