# Output duty below 46 % in the locked loop: the comb balanced for the wrong tap slew

**What showed it.** The sign-off run of the loop bench (CI of commit a637317, every corner):
duty_min_pct 45.9 % at ss_hot (limit at least 46), the other corners 46 to 47.4 %, while
the cells bench had given 48.5 to 49.6 % at the 600 MHz output from its ideal taps.

**Where the duty went.** Scratch runs of the analog core at a fixed vctrl with D = T
(a scratch deck not kept in the project: the whole core, vctrl from a source, per-stage tap spacing and
the duty at c600 and clk_out): at tt the comb's output c600 read 47.3-48.3 % and clk_out
about 1 % less; at ss_hot 47.5-48.4 % and 45.2-46.9 %. The line's taps rise in 1.0 ns and fall
in 0.64 ns (10-90 %, tt, band 1; ss_hot band 0 alike), where the cells bench drove the comb with
0.625 ns (0-100 %) ramps both ways.

**Cause.** The comb matches its two paths by giving the even taps' input inverter a heavy load
(it stands in for the odd path's NMOS stack). How much later a heavily loaded inverter
switches depends on its input's slope: with the line's slower rising taps the even (rising
out) path fell 30-40 ps behind, about 2 % of duty. The omux pass gates and obuf took about 1 %
more. A scratch chain deck with tap-like edges (rise 1.25 ns, fall 0.8 ns, 0-100 %) gave the same
c600 duty as the core runs (47.95-48.01 % at tt), so it was the slope and not the line.

**Fix.** The cells bench now drives the comb with those tap-like edges (the figures of record).
XNoff 1.5 -> 1.2 um (lighter even-tap load, slower odd stack: c600 49.1-50.5 % over the five
corners in the chain deck) and obuf XA2p 8.6 -> 11.5 um (the buffer gives back the omux's
~0.5 %): clk_out 49.0-50.2 % over the corners in the chain deck. Against the old 0.625 ns ramps
the same comb reads ~2 % high; the comb's balance holds for the line's slope at 150 MHz, the
only reference at which the 600 MHz duty is specified.
Sign-off run of commit bccb1dd (clean clone): duty_min_pct 48.48 % (ss_hot) to duty_max_pct
50.18 % (fs_hot) in the locked loop; comb_skew at most 13.6 ps in the cells bench.
