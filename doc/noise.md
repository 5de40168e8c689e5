# Random jitter from device noise

The random jitter of the 600 MHz output is an estimate. ngspice has no periodic noise analysis and
its devices are silent in a transient, so the noise bench measures two things separately and
combines them. Charge kicks in one transient give each node's impulse sensitivity, the shift of
the output edge per unit charge injected at the node at a given phase. A `.noise` analysis at the
node's bias point at the instant it switches gives the node's noise current. The jitter of a
noiseless transient is never used as random jitter, and every figure the bench prints says that it
is an estimate.

The row is the specification's rj: at most 8 ps rms at 600 MHz, from device noise integrated from
10 kHz to f_ref/2 at f_ref = 150 MHz, with the worst corner binding.

## What reaches a rising output edge
Each rising edge of the 600 MHz output starts at an even tap (0, 2, 4 or 6). The odd taps end the
output pulses, so they set only the falling edges and the duty, and their noise reaches the rising
edges only through the loop. The sources are grouped as follows.

| group | nodes | path to the edge |
|---|---|---|
| receiver | rx's two inverter outputs | every edge of its cycle, and the detector through tap0 |
| line | the two ramps of each stage (m1 and m2) and its tap, replica and eight stages | directly the edges at or after the stage, and the detector through tap8 |
| combiner | the even tap inputs (tb), the output node o, its buffer ob and c600 | one edge (tb) or every edge |
| select and buffer | omux's buffer mb and output, obuf's a and clk_out | every edge |
| vctrl | dlbias's devices (on vcn and vcp), the pump's tracking current | every stage at once, then through the loop |

The receiver is kept apart from the line because its noise passes to the output the way reference
jitter does. The dividers load c600 but are not in the /1 path. The detector's own noise and the
reference's 1 kOhm source are left out.

## Impulse sensitivity
The kick transient holds three copies at the 150 MHz lock point. Copy r is the reference: the
receiver, the line and the whole output path into 100 fF. Copy p is a second output path on r's
taps. Copy k is a second receiver and line. Every tap carries three standard tap inputs in each
copy (r's taps the two combiners and a tload, k's taps three tloads), as in the core. Copies r and
p see the same taps, so their output edges differ only by p's kicks. The lines r and k differ
slightly in their loads, and their offset from the last quiet cycle is taken out.

Each kick is a triangular current pulse of 0.1 to 1 fC, about 6 to 20 ps wide. In every one of the
15 kicked cycles, copy k takes one kick on a receiver node and one on each of stages 1, 3, 5 and 7
(m1, m2 or the tap in turn). A stage's shift is the change of tap j+1 less that of tap j-1, and the
receiver's is the change of tap0. Copy p takes one kick on each of its four rising edges. The
phases of each class sweep a window from 2.5 transition times (20 to 80 %) plus 200 ps ahead of
the node's crossing to the edge on which the kick is read. That gives 135 kicks in one transient,
20 for each stage node, 7 or 8 for each receiver and output-path node. All stages are taken to share one
sensitivity, which holds because every tap has one driver, one slew and one load. This includes the
replica, although its input comes from the receiver.

The sensitivity of node n is

    Gamma_n(tau) = (t_edge,kicked - t_edge,reference) / q        (s/C)

with tau the kick's phase from the node's instant in copy r. A ramp's instant is the one at which
the sharpener it drives crosses VDD/2 (a1 for m1, a3 for m2), so the ramp then sits at that
inverter's switching level. Every other node's instant is its own VDD/2 crossing. The sharp
nodes a1, a2 and a3 inside the stage are not kicked, because their slopes are several times the
ramps' and the model's estimate gives them about a tenth of a stage's variance. Between kicks it is
interpolated linearly, and outside the window it is zero.

## Noise at the cycle's bias points
A short reference run of copy r gives the voltage of every gate output in the line (in each stage
m1, a1, a2, m2, a3 and the tap) and the output path at each node class's instant. In the noise decks every one of those nodes is
held by a voltage source at that value, and a unit transresistance reads the current that the
probed node's source takes. Its `.noise` spectrum is the node's short-circuit noise current S_i(f),
from the devices on the node and those stacked behind it. Series-stack nodes and the select's
pass-gate outputs are left free for this reason. In the held state the source carries what the
node capacitance carries in the transient, so the drivers sit at their crossing bias. The pump is
held at the lock point with vctrl on a source, in its tracking gear, with up on, dn on and idle.

The line's bias devices (dlbias, xbias) reach the stage nodes through the starving devices. Their
part of S_i is read per device from the noise file and treated as one common source for all nine
stages. Each device's parts on m1, m2 and the tap are added in phase, which is right for the devices that
move vcn and vcp together and an upper bound for the two that set vcp alone. The devices add as
independent sources.

`.noise` needs the Sparse solver, because KLU gives wrong noise. The noise decks set
`.option sparse`, the bench fails if the corner's header or netlist mentions KLU, and it checks
that every noise run's log reports the Sparse solver.

## Combination
The timing of one node's edge is the noise current filtered by its sensitivity (Hajimiri and Lee,
"A General Theory of Phase Noise in Electrical Oscillators", with the noise at the crossing's bias):

    G_n(f)   = integral Gamma_n(tau) exp(-j 2 pi f tau) dtau
    S_y,n(f) = S_i,n(f) |G_n(f)|^2,        sigma_n^2 = integral S_y,n(f) df

For white noise this is sigma^2 = (S_i/2) integral Gamma^2 dtau. Each edge samples that process
once a cycle, so its spectrum folds into (0, f_s/2):

    S_eps(f) = sum over m >= 0 of [S_y(m f_s + f) + S_y((m + 1) f_s - f)]

with f_s = f_ref for a node that serves one edge a cycle, and f_s = 4 f_ref for o, ob, c600 and
the nodes after them. A per-cycle error eps reaches the four rising edges k = 0..3 (taps 2k) with
weights a_k, and the 600 MHz edge train then has the timing spectrum

    S_z(f) = |sum_k a_k(f) exp(-j 2 pi f k T/4)|^2 / 16 * S_eps(f)

The loop is the model's linearised relay, with z = exp(j 2 pi f / f_ref) and K the gain a cycle of
model/bandwidth.py at 150 MHz (f_bw = -ln(1 - K) f_ref / 2 pi):

    H_L(z) = K / (z - 1 + K),     controlled delay D_c = -H_L E,  tap m moves by (m + 1)/8 of D_c

| source | detector error E | weight a_k on the edge at tap 2k |
|---|---|---|
| stage j (1 to 8) | eps | [j <= 2k] - (2k + 1)/8 H_L |
| replica and receiver | (1 - z) eps | 1 - (2k + 1)/8 H_L (1 - z) |
| bias, common to every stage | (9 - z) eps | (2k + 1) (1 - H_L (9 - z)/8) |
| pump charge q in a cycle | | (2k + 1)/8 (Kdl/C) / (z - 1 + K) |
| combiner tap input | | 1 on its own edge |
| shared output-path node | | 1 on every edge (sampled at 4 f_ref) |

The pump delivers noise to vctrl only while a pulse is on (W0 of each cycle, up and dn in turn), so
S_i,pump = (W0/T)(S_up + S_dn)/2 + (1 - W0/T) S_idle, integrated over a cycle (a box of length T)
before folding. The stage and bias weights vanish at DC, because the loop takes back whatever
moves tap8. The receiver's weight stays 1, because its noise moves tap0 and tap8 together.

Finally

    rj^2 = integral from 10 kHz to f_ref/2 of S_z(f) df        (all groups, independent)
    L(f) = 10 log10((2 pi 600 MHz)^2 S_z(f) / 2)                (dBc/Hz)

## Testbench
`python3 benches/noise.py` is the command bench `noise`, with the leaves it instantiates in its
cells. It runs at every corner. It takes the search's band, the lock point, K, Kdl, C and W0 at
150 MHz from the corner's parameter set in tests/cases (model_<corner>.json, written by the model
bench, whose run the model guide names), because the model bench's block runs would take more
than the whole budget of this bench. The runs are the reference cycles, then the kick transient
beside the three noise decks, so at most two ngspice processes run at once (one with
MEGDEL_SIM_JOBS=1). The bench fails when the running line's D at the lock point lies more than
5 % from T, because the parameter set then does not fit the line. It writes noise_spectra.json in
its run folder, and `python3 benches/plot_noise.py SPECTRA PNG RUN` draws the plot below from it.

| figure | meaning |
|---|---|
| rj_ps | rms jitter of the 600 MHz rising edges, 10 kHz to f_ref/2, estimate |
| rj_rx_ps, rj_line_ps, rj_comb_ps, rj_obuf_ps, rj_vctrl_ps | the same from each group alone (receiver, line, combiner, select and buffer, vctrl) |
| loop_bw_mhz | the loop bandwidth at 150 MHz used for the transfers |

The tests in tests/test_noise.py hold the arithmetic to known answers. Two circuits are checked
against a hand result: a step through R into C, whose crossing jitter is sqrt(kT/C)/slew, and one
starved stage, whose white-noise jitter on m1 is sqrt(S_i t_fall/2)/(C slew) with C from an AC run
and t_fall the ramp's time from VDD to its level at the instant.

## Results

Noise bench by `signoff sim signoff/megdel.toml noise --corner NAME`, one corner at a time with
MEGDEL_SIM_JOBS=1, schematic blocks. tt, ss_hot and fs_hot ran at commit 2b019d0, ff_cold and
sf_hot at 20b6a66, whose bench differs only in the printed bias devices. Figures in ps rms, 10 kHz
to 75 MHz at 600 MHz, every one an estimate.

| corner | rj | receiver | line | combiner | select and buffer | vctrl (bias, pump) | loop bandwidth |
|---|---|---|---|---|---|---|---|
| tt | 2.08 | 0.26 | 0.76 | 0.28 | 0.14 | 1.89 (1.89, 0.02) | 10.3 MHz |
| ss_hot | 1.80 | 0.34 | 0.89 | 0.42 | 0.28 | 1.44 (1.44, 0.02) | 6.3 MHz |
| ff_cold | 2.24 | 0.18 | 0.53 | 0.19 | 0.08 | 2.16 (2.16, 0.02) | 6.1 MHz |
| sf_hot | 1.74 | 0.27 | 0.78 | 0.35 | 0.19 | 1.48 (1.48, 0.02) | 4.7 MHz |
| fs_hot | 1.77 | 0.28 | 0.77 | 0.42 | 0.21 | 1.49 (1.49, 0.01) | 4.3 MHz |

The table above was made on the earlier stage, with one starved inverter on each of its two
nodes (mid and the tap). The redesigned stage has been run at tt only, by the noise bench of
commit d04a312 with MEGDEL_SIM_JOBS=2, on the tt parameter set of the model bench of commit
b66ed40 (band 2, lock at 0.629 V).

| corner | rj | receiver | line | combiner | select and buffer | vctrl (bias, pump) | loop bandwidth |
|---|---|---|---|---|---|---|---|
| tt | 1.50 | 0.23 | 0.87 | 0.23 | 0.15 | 1.17 (1.17, 0.02) | 3.8 MHz |

The running line's D at the lock point lay 0.2 % above T. The ramps m1 and m2 have the largest
sensitivities of the stage (peaks of 9.1 and 11.7 ps/fC against 1.4 ps/fC at the tap), and the
bias devices give 91 % (m1) and 74 % (m2) of their noise current density at 10 MHz. The run took
3.0 CPU-minutes (reference run 0.2, kick transient 2.7, noise decks 0.1) and 3.0 minutes of wall
time. The plot below is still the earlier stage's.

The worst corner of the earlier stage is ff_cold at 2.24 ps, against the specification's 8 ps. The running line's D at
the lock point lay 0.3 to 0.5 % above T at every corner.

| corner | reference run | kick transient | noise decks | whole bench | wall time |
|---|---|---|---|---|---|
| tt | 0.4 | 3.7 | 0.1 | 4.2 | 4.3 |
| ss_hot | 0.4 | 3.6 | 0.1 | 4.1 | 4.2 |
| ff_cold | 0.2 | 3.8 | 0.2 | 4.2 | 4.4 |
| sf_hot | 0.3 | 4.1 | 0.2 | 4.6 | 4.7 |
| fs_hot | 0.2 | 3.4 | 0.2 | 3.8 | 3.9 |

The costs are CPU-minutes as the bench logs them and wall minutes, one ngspice run at a time on a
shared machine. The kick transient is most of the cost, and it varied with the machine's load. The
same tt run took 2.7 CPU-minutes on a quieter machine (commit acdd499, same figures).

![Phase noise by source at tt](plots/phase_noise_by_source.png)

The plot is the tt run's spectrum by group, drawn by `python3 benches/plot_noise.py
RUN/noise_spectra.json doc/plots/phase_noise_by_source.png "noise bench at tt, commit 2b019d0"`.
At low offsets the receiver and the combiner pass straight to the output. The loop takes back what
moves tap8, so the bias lines' flicker noise, which moves every stage together, is cancelled at low
offsets. The stages' own flicker noise is cancelled only in part, because each output edge sees its
own stages and not the mean of all eight. The bias lines peak near the loop bandwidth, where the
loop stops following them.

The bias lines set rj at every corner. At the stage nodes at tt, dlbias gives over 90 % of the
noise current density at 10 MHz, and most of it comes from the PMOS diode of its
voltage-to-current branch (XMPA, half to two thirds) and the mirror after it (XMPB). The vcn and
vcp mirrors copy that noise into all nine stages at once. The pump's share is below 0.03 ps.

## Known limits
- Each node's noise is taken at one bias point, its instant. The noise of a node away from its
  crossing is weighted by the same density.
- The sharp nodes inside a stage (a1, a2, a3) are left out. The model bench's estimate gives them
  about a tenth of a stage's variance at tt.
- The receiver and output-path nodes have 7 or 8 kicks each, so their sensitivity is coarse. The last node's window
  ends at its own edge.
- The loop's K, Kdl and lock point come from the committed parameter set, not from runs of this
  bench. The bench checks only that D stays within 5 % of T there.
- The bias part adds each device's contributions on m1, m2 and the tap in phase, which bounds it
  from above.
- Schematic only, with estimated wire loads and no mismatch.
