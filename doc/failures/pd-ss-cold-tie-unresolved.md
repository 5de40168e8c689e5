# pd: near tie undecided within T/4 at ss_cold
**Seen:** pd bench on signoff/pd.toml at ss_cold (ss, 1.14 V, -40 C, worst passives), drawn
detector of commit 1d5d51f. All three 150 MHz bisections stopped with "no single decision in
the bisection": at the later pin's rise plus T/4 in the second cycle both outputs were below
VDD/2 (0.13 V at most). The 75 MHz bisections finished. The bench then
printed no figure, so every row of the configuration failed at ss_cold. The sweeps of the same
run found no wrong decision, lost reset or carried pulse.

With the redesigned delay stage (commit a7bd6d1, sharp and balanced tap edges) two of the six
bisections still stopped in the same way, with both outputs below 0.05 V at the read.

**Cause:** the bench's read point, not the circuit. The core regenerates with a time constant
of about 85 ps at ss_cold (about 45 to 50 ps at ss_hot), so within a few hundredths of a
picosecond of the flip the pulse comes later than T/4 after the later rise (1667 ps at
150 MHz). It still comes once, on one output, and long before the later fall, which is where a
tie that has not resolved would be lost. Attempt 2 (below) shows it.

**Fix:** the bisection reads the decision where the pump sees it (commit 9278a7d). Each step
watches the second cycle from the later pin's rise to the later pin's fall plus T/4. Exactly
one output must pulse in that window, and both must be low again at its end, or the bench
fails. The decision offset keeps its meaning, the pin offset at which the pulsing output
changes. Every bisection at ss_cold now ends, with the drawn stage of signoff/pd.toml and with
the redesigned stage, and every row of signoff/pd.toml is met at ss_cold with its drawn stage.
With the redesigned stage the release row fails there for another reason, a reset lost at
60 % duty (doc/failures/pd-reset-60-duty-sharp-taps.md).

## Attempt 1
The core was to resolve faster at ss_cold, with more overdrive at its metastable point (for
example a core PMOS with one device instead of a two-device stack, or lighter a and b nodes).
That was not tried, and the row stayed open. Under the system configuration's drive the
sweep's set delay at 150 MHz is 1138 ps at 0.1 ps from the earlier pin, and the bisection
narrows to 0.031 ps, about 100 ps later again.

## Attempt 2
The pd bench was first run unchanged at ss_cold with the redesigned stage (commit a7bd6d1),
then with the new read (commit 9278a7d). The drawn stage in signoff/pd.toml still predates the
redesign (its LVS fails), so both runs used a copy of that configuration, kept out of the
project, in which the stage has no layout and the bench simulates its schematic. The bias
cell `dlbias` is the drawn one, whose resistor is half as long as the schematic's since the
line's bias branch was halved (its LVS fails too). The band and vctrl searches set the edges
to T/8 all the same (band 0 and 0.484 V at 150 MHz, 0.630 V at 75 MHz).

Every one of the 34 bisection steps gave one pulse on one output, cleared by the window's end.
The latest pulse came 1730 ps after the later rise (150 MHz, 0.031 ps from the flip), against
1165 to 1335 ps at +-0.5 ps of source offset. The earliest later fall in a bisection comes
about 2667 ps after the later rise (150 MHz, 40 % duty), so the pulse comes at least 0.9 ns before a
tie would be lost. The pd bench at tt on signoff/pd.toml (commit 9278a7d) gives 1116 ps at
most. No change of the core was made, since the core resolves inside the cycle.

| figure (ss_cold, redesigned stage, commit 9278a7d) | value | row |
|---|---|---|
| decision offset, 150 MHz, 50 / 40 / 60 % (ps) | -0.355 / -0.34 / -0.3515 | within 1 ps, met |
| decision offset, 75 MHz, 50 / 40 / 60 % (ps) | -0.3 / -0.295 / -0.3 | within 1 ps, met |
| latest pulse after the later rise, bisection (ps) | 1729.7 | none |
| assertion margin, 150 MHz 50 %, 40 %, 60 % (ps) | 119.4, 119.4, 116.8 | min 30, met |
| assertion margin, 75 MHz 50 % (ps) | 130.0 | min 30, met |
| release margin, cycles that were armed (ps) | 85.4 | min 30 |
| release margin, 60 % duty, 2000 ps (ps) | -13283 | min 30, missed |
| shortest pulse (% of T) | 51.19 (75 MHz) | min 50, met |
| lost resets (carried or not armed), 60 % duty, 1 and 2 ns | 4 | max 0, missed |
| shortest reset (ps) | 104.6 (60 % duty, 2 ns) | none |
| wrong decisions, 2-2000 ps | 0 | max 0, met |
| pulses on both, lost or carried, 0.1-1 ps | 0 | max 0, met |
| assertion margin, 0.1-1 ps (ps) | -135.5 | stretch |

With the drawn stage of signoff/pd.toml (`signoff sim signoff/pd.toml pd --corner ss_cold`,
commit 9278a7d) every step also gave one pulse. The latest came 1776 ps after the later rise at
150 MHz and 2041 ps at 75 MHz, where T/4 is 3333 ps. The decision offsets are -0.3575 to
-0.25 ps, the assertion margin 68.2 ps (150 MHz) and 34.8 ps (75 MHz), the release margin
84.0 ps and the shortest pulse 50.56 % of T, so every row is met.

The bench with the new read gives every figure of the unchanged bench at tt on
signoff/pd.toml (commit 9278a7d against a7bd6d1, identical to the last digit), and the system
configuration's pd bench still runs at tt, where the bisection is left out.

**Shown by:** pd bench at ss_cold, commit 9278a7d (row dr10_decision_offset_low and _high; the
bench stops on any step without exactly one pulse).
