# Sampler outputs glitched after clk_ctl's rise at fs_hot

**Seen:** The cells bench at fs_hot (commit fc20763) gave no figure at all, because its clock-to-output loop ran a measure past the crossings that ngspice found ("meas tran m_t when v(sua)=0.57 cross=12 td=12n failed"). su of sampler a crossed vdd/2 at 50.890 ns and back at 50.942 ns, 260 ps after a clk_ctl rise that should have left it low, and did the same near 64.2 and 104.2 ns. The samplers' part of the same deck, with tsamp's inner nodes written out, showed the cause at the rise of 50.63 ns: the inner ck crossed vdd/2 near 50.80 ns, zu fell from 1.14 V to 0.46 V by 50.90 ns while Uy was still at 0.78 V, and su rose to 0.87 V before zu recovered. Dy, Ly and Sy fell together with Uy, and shl and shs of the same sampler glitched at the same rise. The bench of commit 66f24bc, run at fs_hot with the tsamp of commit fc20763, gives tsamp_glitches = 25 over the four samplers and meets every other row of the cells bench.

**Cause:** The classic race of a TSPC third stage. When ck rises with y precharged high, z is pulled down through the ck device and the y device until stage 2 has discharged y. All four flip-flops shared one stage-2 foot (3 um), whose source node sat near 1 V after the precharge, so each y node waited for the shared node and the other three y nodes to discharge first. The third-stage stack (1 um and 1 um) was as strong as stage 2, so at fast NMOS and slow PMOS the dip on z passed the output inverter's threshold.

**Fix:** Each flip-flop has its own stage-2 foot (1.5 um) and a 1.5 um data device, and the third-stage pull-down is halved to 0.5 um and 0.5 um, so y falls well before z can dip. In the samplers' part of the deck the deepest dip of a z node that should stay high is then 0.86 V at fs_hot, 0.93 V at tt and 0.99 V at ff_cold, with no glitch. tspc does not carry the hazard, because its z toggles on every edge and is therefore already low whenever its y discharges. The bench no longer measures each output edge by its index. It finds the crossings from the stored points, counts every pair of extra crossings after a clk_ctl rise as a glitch (tsamp_glitches, row tsamp_glitches at most 0) and times the first and last crossing, so a glitch gives its own figure and voids no other.

**Shown by:** cells bench, tsamp_glitches (row tsamp_glitches) and tsamp_clk_q_max_ps (row tsamp_clk_q) at every corner.
