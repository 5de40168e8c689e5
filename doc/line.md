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
The figures below come from `signoff sim signoff/megdel.toml bands` on commit d50bc29, on the
schematic with estimated wire loads, one run at a time. The rows lock_low, lock_high,
band_overlap, band0_mid_below_t, tap_sys_150 and tap_sys_75 are met at every corner and both
temperatures. Note that tap_sys_150 at ss_hot, -40 C has little margin (0.994 against 1). It
was 0.99 before the bench was made cheaper, and its error comes from stage 1 (section "Known
limits").

| corner, temperature | f_low (MHz) | f_high (MHz) | least overlap (%) | D_mid(0) (ns) | D_min(0) (ns) | D_max(7) (ns) | band at 150 / 75 MHz | tap_sys 150 / 75 MHz (% of T/8) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 50.5 | 243.1 | 86.0 | 4.91 | 4.11 | 19.79 | 1 / 7 | 0.957 / 0.810 | 100 |
| tt, 125 C | 59.0 | 216.7 | 62.5 | 5.08 | 4.61 | 16.95 | 1 / 7 | 0.785 / 0.564 | 107 |
| ss_hot, -40 C | 41.3 | 195.5 | 89.2 | 6.25 | 5.11 | 24.23 | 0 / 7 | 0.994 / 0.853 | 130 |
| ss_hot, 125 C | 51.9 | 179.1 | 69.6 | 6.10 | 5.58 | 19.28 | 0 / 6 | 0.633 / 0.547 | 124 |
| ff_cold, -40 C | 57.8 | 292.9 | 82.2 | 4.08 | 3.41 | 17.30 | 3 / 7 | 0.806 / 0.810 | 119 |
| ff_cold, 125 C | 64.7 | 250.7 | 56.5 | 4.39 | 3.99 | 15.45 | 2 / 7 | 0.675 / 0.624 | 112 |
| sf_hot, -40 C | 43.9 | 227.4 | 86.8 | 5.44 | 4.40 | 22.79 | 1 / 7 | 0.948 / 0.853 | 115 |
| sf_hot, 125 C | 53.9 | 204.0 | 65.0 | 5.45 | 4.90 | 18.57 | 1 / 7 | 0.724 / 0.514 | 109 |
| fs_hot, -40 C | 53.9 | 234.0 | 84.7 | 4.94 | 4.27 | 18.55 | 2 / 7 | 0.720 / 0.786 | 110 |
| fs_hot, 125 C | 62.9 | 204.2 | 58.1 | 5.32 | 4.90 | 15.90 | 1 / 7 | 0.600 / 0.516 | 123 |

At tt, 27 C, the line locks at 150 MHz in band 1 at vctrl 0.527 V and draws 943 uW (limit
800 uW, not met). rx draws 17 uW. That run took 115 CPU-seconds.

CPU is the ngspice process's own time, read while the runs went one after another on a
machine whose eight cores were all busy. signoff sim also ran each corner once at its own
temperature, which repeats one of the two runs above at the four corners other than tt. The
bench before these changes (commit 4eef768) took 250 CPU-seconds at tt, -40 C. At that corner
the two versions differ by at most 0.12 ns in a single-edge delay, 1.2 MHz in f_high, 1.2
points of overlap, 0.013 and 0.022 points of T/8 in tap_sys_150 and tap_sys_75, 0.4 mV in the
lock vctrl and 0.5 uW in the line's power.

## Crossing corners
The bands bench was also run once, outside CI, at four corners that the specification's ranges
allow, each at its own temperature (signoff sim with a configuration not kept in the project,
commit 49a4807, 14.5 CPU-minutes). Every band row and both tap_sys rows are met there too.

| corner | process, supply, temperature, passives | f_low (MHz) | f_high (MHz) | least overlap (%) | D_mid(0) (ns) | tap_sys 150 / 75 MHz (% of T/8) |
|---|---|---|---|---|---|---|
| ss_cold | ss, 1.14 V, -40 C, wcs | 41.3 | 195.6 | 88.9 | 6.31 | 0.99 / 0.83 |
| ff_hot | ff, 1.14 V, 125 C, bcs | 64.9 | 235.2 | 50.8 | 4.60 | 0.58 / 0.54 |
| ss_bcs | ss, 1.14 V, 125 C, bcs | 57.4 | 190.9 | 61.9 | 5.66 | 0.64 / 0.46 |
| ff_wcs | ff, 1.26 V, -40 C, wcs | 49.8 | 259.7 | 82.4 | 4.69 | 0.96 / 0.78 |

## Tap edges at lock
The 10-90 % times of tap4 at D = T, from the same runs, for the benches that drive a block with
the line's own edges:

| corner, temperature | band, reference | rise (ps) | fall (ps) |
|---|---|---|---|
| tt, 27 C | 1, 150 MHz | 1165 | 706 |
| tt, 27 C | 7, 75 MHz | 2162 | 1305 |
| ss_hot, 125 C | 0, 150 MHz | 1185 | 744 |
| ss_hot, 125 C | 6, 75 MHz | 2171 | 1295 |

## Known limits
- The line's power at tt is above the plan's 0.8 mW budget (failure note "Line power over the
  0.8 mW budget").
- The systematic spacing error comes almost entirely from stage 1 (tap0 to tap1), which runs
  short by up to 1 % of T/8 when cold. At D = T the edges of tap0 and tap8 coincide, so the
  replica and stage 8, and then stage 1 and the dummy, kick the shared bias lines together.
  With ideal 200 pF capacitors added on each bias line (a diagnostic run at tt, not kept) the
  stage-1 error vanished. Half as much again on vcn (3.75 pF) with the diodes at seven times
  the branch current did not help.
- The band units are 3 um long PMOS devices, and the kit's PSP runs quasi-static here. The
  channel's own RC is not simulated, so the band capacitance on fast edges may be slightly
  smaller in silicon.
- The stage's delay mismatch was not rerun after this change. The larger starving devices
  lower their share, and the inverter devices are unchanged (failure note "dstage: the inverter
  devices, not the starving devices, set the delay mismatch").
