# Delay line

The line delays the reference by one period T and gives nine taps T/8 apart. The receiver (rx)
squares up the reference and drives a replica stage, whose output is tap0. Eight stages follow
(tap1 to tap8), and a dummy stage loads tap8. Every stage shares one bias (dlbias) and one band
code, so the nine taps see one driver, one edge and one load (DR3). Each tap also carries three
standard tap inputs, real ones in the core or tload elsewhere, and 12 fF of estimated wire.

## Stage
A stage (dstage) is six inverters in a row, so the tap is not inverted. The first and fourth are
current-starved (starving devices PMOS 5.6/0.52 um on vcp, NMOS 2.8/0.52 um on vcn) and drive
the inner nodes m1 and m2, which carry the band capacitors. Each starved ramp is cut by an
unstarved sharpener (1.2/3 um at 0.13 um), and an unstarved inverter (3/8.5 um) follows each
sharpener: the second drives the next starved inverter, and the last one drives the tap. The
tap's edge is therefore sharp (about 6 mV/ps at VDD/2), whatever the band and vctrl, and the
threshold mismatch of the inputs that a tap drives moves their crossing by well under a
picosecond (DR22).

A rising tap edge passes one NMOS-starved ramp (m1 falls) and one PMOS-starved ramp (m2 rises),
and a falling edge passes the same two ramps the other way round. Both edges therefore take the
same time whatever the ratio of the NMOS and PMOS currents and whatever the sharpeners'
threshold, as long as m1 and m2 match. The second inverter is as large as the tap driver, so that
the two sharpeners see one load and cut their ramps at one level. The tap driver's P/N ratio sets
the small remainder (a few picoseconds a stage at tt), so every tap keeps the reference's duty
within about 1.5 % in the locked loop (DR23).

The starving devices keep L = 0.52 um because the current mismatch of a starving device falls
with L at a given current (DR9). The unstarved inverters add a fixed delay of about 300 ps a
stage, which vctrl does not move, so the always-on branch of dlbias was halved to keep the band
overlap when hot (failure note "Sharpened stage lost the band overlap when hot").

The band is a binary set of PMOS capacitors (0.8/1.5 um units, 1, 2 and 4 units for b0, b1 and
b2) on m1 and on m2. Each unit has its source and drain on the node, its well on vdd and its gate
on a local bit line nb. The stage makes nb from its band bit with its own small inverter on the
line's supply, so the charge that the capacitors move returns inside the stage (DR11). A bit at
1 pulls nb low, and the channel then inverts whenever the node is above the PMOS threshold. A bit
at 0 leaves only overlap and junction capacitance. m1 and m2 switch in opposite directions on
every edge, so the tap's rising and falling edges carry the same band charge.

Band b (b2 b1 b0 binary) switches b units onto each node, so band 0 is the fastest and band 7
the slowest. The ports keep their meaning from the block interfaces page, so the logic drives
the bits directly, and its output cell only charges the gates of ten small inverters.

## Bias
dlbias turns vctrl into a current (XM1 with about 24 kOhm of rppd in its source) and adds an
always-on branch (about 305 kOhm), so the line keeps running for any vctrl down to 0 V (DR6).
The sum is mirrored into the vcn diode and from there into the vcp diode. The diodes and their
branches run at five times the V-to-I current, and each line has about 2.5 pF of MOS
decoupling to its own rail. With the stages' gates the lines settle in about 10 to 16 ns,
which the loop's dither and lock windows were sized on (failure note "Systematic tap spacing
1.7 % of T/8").
Higher vctrl is faster. The window is v_slow = 0.35 V to v_fast = 0.80 V, and v_mid = 0.63 V.

Note that the wider starving devices put about 1.0 pF of gate on each bias line, against about
0.7 pF before, so the lines settle about 10 % more slowly (estimated from the capacitance, not
measured in the loop).

## Standard tap input
Every block input that a tap drives is one inverter, NMOS 1/0.8 um and PMOS 4/0.5 um (2.8 um2,
about 14 times the old minimum inverter), with nothing else on the pin. tload is this inverter
with 2 fF on its output. Its threshold mismatch moves a tap crossing by a few picoseconds
instead of 12 to 27 ps (DR10). The figures below come from a DC sweep of the inverter alone (a
deck not kept in the project, run through signoff sim at the five corners and with 16 and 64
mismatch samples of the kit's models at tt). The picoseconds divide 2.0 mV by the slope of a tap
edge at lock (0.8 VDD over its 10-90 % rise time, bands bench at tt, 27 C, commit 49a4807).

| figure | value |
|---|---|
| switching threshold, tt / ss_hot / ff_cold / sf_hot / fs_hot | 586 / 571 / 613 / 603 / 550 mV (48.3 to 52.9 % of VDD) |
| threshold sigma, tt | 1.5 mV over 16 samples, 2.0 mV over 64 |
| crossing sigma, band-7 tap rising at 75 MHz (0.44 V/ns) | 4.5 ps |
| crossing sigma, band-1 tap rising at 150 MHz (0.82 V/ns) | 2.4 ps |

The P/N ratio is set by the threshold. At equal lengths of 0.6 um and P/N = 2 the threshold was
only 43 % of VDD, so the PMOS is shorter than the NMOS.

## Bands and lock
The band search holds vctrl at v_mid and keeps the slowest band whose delay there is below T
(band 0 if none). The loop then starts from v_mid and locks between v_mid and v_slow, at 12 %
or more from each end of the band. Band 0 at v_mid must stay below a 150 MHz period at every
corner, or the search would reject a legal reference (second review, case 4).

## Bands bench
benches/bands.sp runs the line alone. The reference comes through 1 kOhm with 1 ns edges into
rx (DR14), and each band bit comes from the logic's output cell (sg13g2_buf_2 on its own
supply) through 21 fF of wire (DR11). The bench works in three parts:
1. One edge for each band at vctrl 0.80, 0.35 and 0.63 V gives D_min, D_max and D_mid (tap0 to
   tap8 at VDD/2), and from them f_low, f_high and the least overlap of adjacent bands. These
   edges run with a 200 ps step cap, which moves each delay by at most about 1.3 % against
   50 ps steps (failure note "Bands bench took four CPU-minutes a run").
2. At 150 MHz and then 75 MHz, in the band the search keeps, vctrl is found so that D = T. A
   first guess comes from the three points of the band, two single edges refine it, and
   clocked runs take secant steps. Each clocked run skips the first cycles (three at 150 MHz,
   two at 75 MHz) and averages the next three or two. The search ends when a run is within
   1 ps of D = T, or when two runs in a row are within 100 ps. In the second case every figure
   is taken at D = T on the straight line through the last two runs, and lock_err_150_ps and
   lock_err_75_ps give the last run's own error.
3. It prints the largest |mean stage spacing - T/8| in % of T/8 (tap_sys_150_pct,
   tap_sys_75_pct), the 10-90 % rise and fall of tap4, and at 150 MHz the mean power of the
   line (replica, stages, dummy and dlbias) and of rx.

Note that the clocked runs do not reach steady state. D still grows by 10 to 20 ps a
cycle in the measured window, so the lock vctrl figures are those of the window, and about
25 ps of D short of the settled line at tt (failure note "Bands bench clocked runs measure
before the line has settled"). The stage spacings scale with D, so the tap_sys figures are not
affected.

A run takes 100 to 130 CPU-seconds (table below). Signoff runs it at -40 and 125 C at every
corner and once more at tt, 27 C, for the power rows. Every operating point starts with gmin
stepping (`.option noopiter`), because the plain Newton start failed at ss, -40 C (failure note
"Operating point lost at ss, -40 C").

## Results
The figures below come from the bands bench of the whole sign-off run named in the table, on the
schematic with the drawn tap load. The drawn delay stage is slower than its schematic (8.01 fF on
m1 and 6.94 fF on m2 in its extraction, doc/layout.md, commit 1802673), so the highest reference
reached at the slow corners is lower than the table's f_high gives. Every band row, both tap_sys
rows and the tap edge row are met at every corner and both temperatures.

<!-- BANDS BEGIN (generated by scripts/run_tables.py from the run of commit b55d346; do not edit by hand) -->
| corner, temperature | f_low (MHz) | f_high (MHz) | least overlap (%) | D_mid(0) (ns) | D_min(0) (ns) | D_max(7) (ns) | band at 150 / 75 MHz | tap_sys 150 / 75 MHz (% of T/8) | tap edge at 75 MHz (mV/ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 40.6 | 253.1 | 75.8 | 4.47 | 3.95 | 24.65 | 1 / 7 | 0.440 / 0.310 | 6.74 |
| tt, 125 C | 57.1 | 243.3 | 31.8 | 4.35 | 4.11 | 17.52 | 2 / 7 | 0.700 / 0.391 | 6.61 |
| ss_hot, -40 C | 30.5 | 189.8 | 82.4 | 5.98 | 5.27 | 32.74 | 0 / 6 | 0.300 / 0.392 | 5.84 |
| ss_hot, 125 C | 47.3 | 182.0 | 45.0 | 5.79 | 5.49 | 21.13 | 0 / 6 | 0.678 / 0.248 | 5.55 |
| ff_cold, -40 C | 49.9 | 333.1 | 67.4 | 3.42 | 3.00 | 20.03 | 3 / 7 | 0.731 / 0.308 | 7.93 |
| ff_cold, 125 C | 67.0 | 310.9 | 23.3 | 3.42 | 3.22 | 14.93 | 3 / 7 | 0.367 / 0.358 | 7.38 |
| sf_hot, -40 C | 33.8 | 231.5 | 78.0 | 4.89 | 4.32 | 29.59 | 1 / 7 | 0.634 / 0.269 | 6.17 |
| sf_hot, 125 C | 52.3 | 225.1 | 32.3 | 4.70 | 4.44 | 19.12 | 1 / 7 | 0.304 / 0.238 | 5.94 |
| fs_hot, -40 C | 42.6 | 230.8 | 76.5 | 4.74 | 4.33 | 23.45 | 1 / 7 | 0.679 / 0.377 | 6.20 |
| fs_hot, 125 C | 59.8 | 220.5 | 24.4 | 4.76 | 4.53 | 16.72 | 1 / 7 | 0.247 / 0.300 | 5.81 |
<!-- BANDS END -->

At tt, 27 C, the line locks at 150 MHz in band 2 at vctrl 0.632 V and draws 743 uW (limit
800 uW, met), against 1090 uW for the former stage. rx draws 8 uW.

## Crossing corners
The crossing corners (ss_cold, ff_hot, ss_bcs, ff_wcs) were run on the former stage only (commit
49a4807, doc/crossings.md), and have not been rerun on the present one.

## Tap edges at lock
The tap edge rises at 5.5 to 7.9 mV/ps at VDD/2 at 75 MHz at every corner (table above). At tt,
27 C, at 150 MHz, tap4's 10-90 % rise and fall times are 148 and 136 ps, against 1165 and 706 ps
for the former stage (bands bench, commit e247b0f).

## Known limits
- The unstarved inverters add about 300 ps a stage that vctrl does not move, so the band
  overlap when hot depends on the halved always-on branch of dlbias (failure note "Sharpened
  stage lost the band overlap when hot").
- Near D = T the line's edges need a time step of 20 ps or less in ngspice to hold D within
  0.2 ps (failure note "Sharp tap edges on a free time step").
- The band units are PMOS devices, and the kit's PSP runs quasi-static here. The channel's own
  RC is not simulated, so the band capacitance on fast edges may be slightly smaller in silicon.
