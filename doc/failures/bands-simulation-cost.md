# Bands bench took four CPU-minutes a run

**Seen:** The bands bench took 250 CPU-seconds at tt, -40 C (commit 4eef768, run by hand with
one thread). CI runs it at -40 and 125 C at five corners and once more at tt, 27 C, which made
about 45 CPU-minutes for one bench of short rows.

**Cause:** The 24 single edges were limited to 50 ps steps, so a band-7 edge at vctrl 0.35 V
took 513 time points for 20 ns. Each clocked run also went on 1.5 periods past the last cycle it
measured, and the secant search needed a third clocked run at both references, because the
second landed 1.1 and 2.5 ps from D = T against a 1 ps tolerance.

**Fix:** The 24 single edges of the band table are capped at 200 ps steps. This moved the
single-edge delays by -50 to +120 ps (at most 1.3 %), and f_low, f_high and the overlap by less
than 1.3 MHz, 1.3 MHz and 1.3 points, against margins of 24, 93 and 74. A clocked run now stops
1.5 ns after tap8's last measured edge, and it measures three cycles at 150 MHz and two at 75
MHz instead of four and three. From the second clocked run on, two runs in a row within 100 ps
of D = T end the search, and every figure is taken at D = T on the line through them. At tt, -40
C the vctrl so found from runs at -12 and +7 ps (0.548627 V) was the one at which a third run
measured D - T = 0.06 ps, and at tt, 27 C from runs at +72 and -29 ps a third run measured +0.77
ps. The two single edges that refine the first guess keep 50 ps steps. With 200 ps there, their
error in D swamped the slope taken from two edges a few mV apart, and at ss_hot, -40 C the 75
MHz search stepped from -317 ps to -1474 ps before it turned. The KLU solver gave the same
figures to every printed digit and cut the run by a tenth. A run then took 100 to 130 CPU-
seconds, and at tt, -40 C tap_sys_150 and tap_sys_75 moved by +0.013 and +0.022 points of T/8
against margins of 0.056 and 0.212.

**Shown by:** The bands bench at every corner and both temperatures (the line page, section
"Results").
