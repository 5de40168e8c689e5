# pd bench above its cost budget

**Seen:** pd bench at tt took 8.4 CPU-minutes (commit 4eef768) against a budget of 4 a corner. CI runs it at five corners and again at five corners with the planted fault.

**Cause:** The four sweeps take about 88 % of the time points. In a 12-cycle cut of the 150 MHz, 50 % sweep at tt, run outside the project, the step stayed near 30 ps through the whole cycle, because the five stages' slow edges and the detector's fast nodes leave no quiet part. About a quarter of the time points were rejected, and the PSP evaluations took 92 % of the analysis time. The step is set by the truncation error at reltol 1e-4, not by the step limit.

**Fix:** Partial. `ibias` is left out of every transient after the operating point that reads v_mid, so 203 MOS devices are evaluated instead of 226, and every figure stays exactly as it was (tt, commit c98b08a). A step limit of T/80 in the sweeps saved about 5 % of the time points but moved the set delay of a 2 ps tie at 75 MHz by 14 ps at ss_hot, and with it the assertion margin (70.5 to 84.4 ps), so it was dropped. Looser truncation control (trtol 14 or 28, reltol 1e-3) saved 24 to 57 % of the Newton iterations in the cut and moved the set by 5 to 42 ps, against 1.2 ps of assertion margin at sf_hot. The bench still costs 4.6 to 7.3 CPU-minutes a corner (commit c98b08a). Meeting the budget needs fewer devices per time point or fewer cycles, and neither is possible without losing a case or a load that the specification asks for.

**Shown by:** pd bench run time at each corner, on the detector page under "Run time".
