# Output duty below 46 % in the locked loop

**Seen:** loop bench, sign-off run of commit a637317: duty_min_pct was 45.9 % at ss_hot (limit 46 %) and 46 to 47.4 % at the other corners, while the cells bench had given 48.5 to 49.6 % from its ideal taps.

**Cause:** The comb matches its two paths by loading the even taps' input inverter heavily, in place of the odd path's NMOS stack, and how much later a loaded inverter switches depends on its input's slope. The line's taps rise in 1.0 ns and fall in 0.64 ns (10 to 90 %, tt, band 1), while the cells bench drove 0.625 ns ramps both ways, so in the loop the even path fell 30 to 40 ps behind (about 2 % of duty). The omux pass gates and obuf took about 1 % more. A chain deck with tap-like edges reproduced the loop's duty, which showed it was the slope and not the line.

**Fix:** The cells bench drives the comb with tap-like edges (rise 1.25 ns, fall 0.8 ns, 0 to 100 %). XNoff went from 1.5 to 1.2 um for a lighter even-tap load, and obuf XA2p from 8.6 to 11.5 um to give back the omux's 0.5 %.

**Shown by:** loop bench, duty_min_pct and duty_max_pct (48.48 % at ss_hot to 50.18 % at fs_hot in the sign-off run of commit bccb1dd), and cells bench, out_duty_min_pct and out_duty_max_pct.
