# Crossings

The sign-off corners pair slow silicon with heat and fast silicon with cold. Each block's shortest
bench was also run once, outside CI, at the crossings that the supply and temperature ranges allow,
with the passives set against the transistors. Where a block missed a row there, the miss is
listed in signoff/pending under a key of its own, with its figure.

## Corners
| name | process | supply | temperature | resistors, capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.14 V | -40 C | wcs |
| ff_hot | ff | 1.14 V | 125 C | bcs |
| ss_bcs | ss | 1.14 V | 125 C | bcs |
| ff_wcs | ff | 1.26 V | -40 C | wcs |

You can rerun a bench there with a configuration of your own that includes
signoff/megdel.limits.toml, the project's cells and the bench, and adds these four corners.

## Delay line (bands bench, line commit 49a4807)
Every band row and both systematic tap-spacing rows are met at the four crossings.

| corner | f_low (MHz) | f_high (MHz) | least overlap (%) | D(v_mid) of band 0 (ns) | tap spacing at 150 / 75 MHz (% of T/8) |
|---|---|---|---|---|---|
| ss_cold | 41.3 | 195.6 | 88.9 | 6.31 | 0.99 / 0.83 |
| ff_hot | 64.9 | 235.2 | 50.8 | 4.60 | 0.58 / 0.54 |
| ss_bcs | 57.4 | 190.9 | 61.9 | 5.66 | 0.64 / 0.46 |
| ff_wcs | 49.8 | 259.7 | 82.4 | 4.69 | 0.96 / 0.78 |

The operating point of the line failed at ss and -40 C until the bands bench set
`.option noopiter` (doc/failures/dstage-operating-point.md).

## Combiner, dividers, samplers and clock-loss cell (cells bench, cells commit 2f13e25)
Every cells row is met at the four crossings. The closest margin is the 600 MHz duty at ss_cold,
51.89 % against 52.3 %.

| corner | combiner skew (ps) | output duty (%) | samplers' clock to output (ps) | clock-loss time, low / high (ns) |
|---|---|---|---|---|
| ss_cold | 19.6 | 50.29-51.89 | 318-427 | 1326 / 1325 |
| ff_hot | 0.4 | 49.66-50.21 | 191-268 | 972 / 970 |
| ss_bcs | 8.3 | 49.30-50.57 | 305-417 | 941 / 940 |
| ff_wcs | 2.1 | 50.17-50.57 | 161-225 | 1274 / 1272 |

## Detector (pd bench, pd commit 47e55a1)
There are no wrong decisions, lost resets or carried pulses at any crossing. At ss_cold the
shortest pulse is 48.98 % of T and the reset's assertion margin is -83 ps, because the assertion
chain speeds up in the cold while the core's regeneration slows (doc/failures/pd-ss-cold-assert.md).
This miss is listed as pd_crossings.

| corner | shortest / longest pulse (% of T) | release / assertion margin (ps) | decision offset at 150 / 75 MHz (ps) |
|---|---|---|---|
| ss_cold | 48.98 / 82.3 | 76.9 / -82.8 | -0.045 / -0.015 |
| ff_hot | 51.5 / 83.8 | 44.2 / 103 | 0.028 / 0.016 |
| ss_bcs | 52.2 / 84.4 | 79.7 / 77.4 | -0.093 / 0.009 |
| ff_wcs | 51.0 / 82.9 | 37.3 / 133 | 0.009 / 0.007 |

## Pump and bias (cp bench, pump commit 46f6d0f)
The pump itself works at every crossing: the up and dn currents stay within 7.5 % of each other,
the clamps stop within 15 mV of their levels and the idle leakage stays below 2.9 nA. The misses
come from the bias reference, whose levels and unit current follow the supply and the resistor
corner. They are listed as cp_crossings.

| corner | what misses |
|---|---|
| ss_cold | levels 5-8 % low (v_slow 0.323 V, v_fast 0.740 V); tracking current of band 0 316 nA and band 7 81.9 nA; gear 8 2.14 uA; icp x4 696 nA |
| ff_hot | tracking current of band 0 444 nA and band 7 127 nA; gear 32 12.25 uA; gear 8 3.0 uA |
| ff_wcs | tracking current of band 0 350 nA and band 7 88.2 nA; gear 2 0.534 uA; charge per tracking cycle 28.2 % of the relay charge |
| ss_bcs | only the preset rows, which miss at the sign-off corners too, and the power of gear 32 |

The bias reference's unit current spans 4.85 uA (ss_cold) to 6.75 uA (ff_hot). A
supply-independent reference is the next step (doc/pump.md).
