# Loop bandwidth at 75 MHz fell with the sharpened stage

**Seen:** The model bench on the stage with sharpeners and an unstarved tap driver gave a least
bandwidth of 1.442 % of f_ref at sf_hot (row bandwidth_low, at least 1.667 %), at 75 MHz in
band 7 (commit 7fd8d29). The former stage gave 1.845 % (fs_hot). The same runs gave a cold start
of 231 reference cycles at ss_hot (row cold_start, at most 200), which was first taken for the
same cause.

**Cause:** The model treats the loop as a bang-bang loop whose gain is the pump's step per cycle
over the jitter at the detector. The model's jitter estimate, taken on the new stage's six nodes
with each ramp held where its sharpener switches, is 5.04 ps at 75 MHz at sf_hot against 3.00 ps
for the former stage, while the tracking current of band 7 (131 nA) and the line's gain (10.97
ns/V) moved little. A larger sigma gives a smaller gain and a lower bandwidth. Whether the
estimate itself is right was not checked against a transistor run.

The cold start is a different matter. Its worst reference is 150 MHz in band 0, not 75 MHz, and
the tracking gear takes only the last 10 of its 231 cycles. The search leaves band 0 with D about
500 ps from T, gear 32 runs for 98 cycles and ends on the 96-cycle stall rule with D 170 ps past
T, and gear 8 takes 54 cycles more. Scaling the tracking current by 1.2 to 1.4 in the model left
the count at 231.

**Fix:** The tracking DAC's output devices (Y's outputs, Xyo and Xyoe in the pump) are 1.3 times
wider again (w=0.86u), so every band's tracking current is 1.69 times the plan's. The rows
cp_track_b0, cp_track_b7 and cp_icp_x4 moved with it and keep their tolerances. The factor was
chosen on the model first: with the parameter sets of commit 0b9e382 and their tracking
currents scaled by 1.3, the least bandwidth
came out at 1.88 % (sf_hot) and the largest at 7.6 % (ff_cold). Note that the swapped-bits fault
(least bandwidth 1.41 % at ss_hot) and the fifth capacitor unit (1.48 % at sf_hot) still fall below
the row in that prediction. A factor of about 1.46 or more would let the fifth unit pass unseen. The
cold start is open (see below).

**Shown by:** model bench at every corner, commit 61ba01c:

| corner | bw_min_pct | bw_max_pct | lock_cycles (worst reference) |
|---|---|---|---|
| tt | 3.40 | 4.69 | 118 (125 and 150 MHz) |
| ss_hot | 2.62 | 4.65 | 231 (150 MHz) |
| ff_cold | 4.52 | 7.09 | 114 (75, 125 and 150 MHz) |
| sf_hot | 1.89 | 3.18 | 173 (150 MHz) |
| fs_hot | 2.39 | 3.90 | 184 (150 MHz) |

The cp bench at every corner of the same commit meets cp_track_b0, cp_track_b7 and cp_icp_x4
(doc/pump.md, section "Figures"). The planted faults still fail bandwidth_low: the model bench
at commit 643d588 with the fifth capacitor unit gave 1.50 % at sf_hot, and with the swapped
tracking bits 1.50 % at ss_hot (one corner each, in scratch copies with the patch applied). The
row cold_start still fails at ss_hot with 231 cycles, and
the logic bench's case cold_start_spread still fails at tt (232 cycles at 150 MHz, 40 % duty,
delays scaled by 1.25), both in gear 32's acquisition of band 0 at 150 MHz, which the tracking
current does not touch.

The transistor loop shows the same acquisition. In the loop bench's settling part at sf_hot
(commit 1efdff7), the search leaves band 1 with the line 600 ps faster than T at v_mid, and gear
32 slews vctrl by about 2.2 mV a reference cycle (15 to 20 ps of D) from v_mid down to the lock
point near 0.495 V. It holds gear 32 for 76 cycles, against 8 at tt, and the lock flag comes
after 134 cycles. A shorter cold start therefore needs a shorter acquisition after the search
(a first vctrl nearer the lock point, or a faster first gear that still steps down without
overshoot), not a larger tracking current.
