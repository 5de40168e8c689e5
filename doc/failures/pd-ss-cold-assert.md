# pd: assertion margin negative at ss_cold
**Seen:** pd bench at the ss_cold crossing (ss, 1.14 V, -40 C, worst passives) on the schematic
of commit 47e55a1, outside CI: the assertion margin at 2 ps was -47 ps at 150 MHz and -83 ps at
75 MHz, and the shortest pulse was 48.98 % of T (150 MHz, 2 ps). From 5 ps up the margin was
positive. Every decision was right.

**Cause:** the set delay at small offsets and the assertion delay move apart with temperature.
Cold, slow silicon at low supply raises the threshold of the core's PMOS stack, so the tie
regenerates slowly, while the assertion chain speeds up with the higher mobility. On the drawn
cell, under the system configuration's drive, the core's time constant near a tie is about 85 ps at ss_cold against 45 to 50 ps at
ss_hot (set delay 752 ps at 2 ns, 934 ps at 2 ps and 1138 ps at 0.1 ps, 150 MHz), while the
assertion delay from the later fall is about 1030 ps at ss_cold against 1130 ps at ss_hot.

**Fix:** not mended in the circuit, and the rows are met on the drawn cell by a thin margin.
The drawn cell's wire loads slowed the chain more than the core (see the layout notes), and
at ss_cold the extracted detector gives an assertion margin of 34.8 ps (75 MHz, -1.9 ps) and
68.2 ps (150 MHz), and a shortest pulse of 50.56 % of T, against 30 ps and 50 %. Under the
system configuration's drive the same figures are 44.2 ps, 54.6 ps and 50.02 % of T.

A replica of the core's regeneration in place of the chain was drawn and dropped. The pair is
built like the core (two PMOS over a cross-coupled NMOS, 2:1, released when both inputs are
low, one side 30 % weaker so it always resolves one way), followed by a high-threshold inverter
and a gate that raises `s` when either node is high. In ramp-driven transients of the detector
alone it lengthens the assertion delay by 40 to 90 ps more at ss_cold than at ss_hot, as
intended. It failed on two counts:
- The pair delays the reset by the same amount at every offset, so it also shortens the reset
  at 60 % duty with a 2 ns offset, where the core sets without regenerating. A sizing that gave
  113 ps of assertion margin at ss_cold (75 MHz) carried a pulse there (reset low 0 and
  212 ps, against 326 ps now under the same drive).
- Its 9 to 12 more devices and one or two more channel tracks added 2.6 to 3.2 fF to rb and
  db, 2.3 to 2.5 fF to da and 4.6 to 5.3 fF to nr, which slowed the set by 24 ps (sf_hot) to 57 ps (ss_cold).
  With the sizes that kept ss_hot's reset low at 258 ps, the sf_hot margin fell from 52.7 to
  38.3 ps and the ff_cold release margin from 40.3 to 34.3 ps.

The window between the tie's set at ss_cold and the reset at 60 % duty at ss_hot and ss_cold is
therefore narrower than any delay element that follows the core's regeneration can hit across
the corners. Mending it needs more overdrive in the core at its metastable point, so the set
itself moves less with temperature, and the same need stands in the note on the near tie undecided at ss_cold.

**Shown by:** pd bench at ss_cold on signoff/pd.toml (corner ss_cold, rows
pd_drawn_reset_assert, pd_drawn_reset_release and pd_drawn_width_min, commit 1d5d51f), and
on signoff/megdel.toml with `--corner ss_hot --at temp=-40` (rows dr5_reset_assert and
pd_width_min). The replica's figures come from cuts of the pd bench and ramp-driven transients
run outside the project on drawn variants that are not kept.
