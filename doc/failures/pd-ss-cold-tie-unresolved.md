# pd: near tie undecided within T/4 at ss_cold
**Seen:** pd bench on signoff/pd.toml at ss_cold (ss, 1.14 V, -40 C, worst passives), drawn
detector of commit 1d5d51f. All three 150 MHz bisections stopped with "no single decision in
the bisection": at the later pin's rise plus T/4 in the second cycle both outputs were below
VDD/2 (0.13 V at most). The 75 MHz bisections finished. The bench then
printed no figure, so every row of the configuration failed at ss_cold. The sweeps of the same
run found no wrong decision, lost reset or carried pulse.

**Cause:** The core regenerates with a time constant of about 85 ps at ss_cold (about 45 to
50 ps at ss_hot). Under the system configuration's drive the sweep's set delay at 150 MHz is
1138 ps at 0.1 ps from the earlier pin,
and the bisection narrows to 0.031 ps, about 100 ps later again. With the latch and its two
output inverters the output then crosses VDD/2 after the read at T/4 (1.67 ns). At 75 MHz T/4
is 3.33 ns.

**Fix:** not mended. The bench's read time is a rule of the decision, so the core must resolve
faster at ss_cold: more overdrive at its metastable point (for example a core PMOS with one
device instead of a two-device stack, or lighter a and b nodes). The row stays open.

**Shown by:** pd bench on signoff/pd.toml at ss_cold (every row: the bench prints no figure
while a bisection step fails).
