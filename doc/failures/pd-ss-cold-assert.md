# pd: assertion margin negative at ss_cold
**Seen:** pd bench at the ss_cold crossing (ss, 1.14 V, -40 C, worst passives), outside CI: the
assertion margin at 2 ps was -47 ps at 150 MHz and -83 ps at 75 MHz, and the shortest pulse was
48.98 % of T (150 MHz, 2 ps). From 5 ps up the margin was positive. Every decision was right.
**Cause:** the set delay at small offsets and the assertion delay move apart with temperature.
Cold, slow silicon at low supply raises the threshold of the core's PMOS stack, so the tie
regenerates slowly (set delay 933 to 1021 ps at 2 ps), while the long-channel assertion chain
speeds up with the higher mobility.
**Fix:** not mended. A longer chain is bounded by the 60 % duty case at ss_hot, where the reset
is 331 ps long. The chain needs a stage that slows with the core, for example one built like
the core's PMOS stack, or the core needs more overdrive at the metastable point.
**Shown by:** pd bench at ss_cold, width_min_pct and reset_assert_margin_ps (rows pd_width_min
and dr5_reset_assert).
