# Taps bench: no operating point with the bias levels in the deck

**Seen:** the first taps bench instantiated ibias to read v_mid, beside the line, the combiner
and the output path, with gmin stepping skipped (`noopiter`). At tt its operating point failed
after every homotopy (singular matrix at the start-up device's gate in ibias) and the run lost
2.4 CPU-minutes before it went on with v_mid read as 0 V.

**Cause:** not traced. The detector bench reads v_mid from ibias with the plain Newton start,
and the combiner's and dividers' dynamic nodes had no DC path here.

**Fix:** the taps benches search the band at v_mid = 0.63 V, the bias level at tt, and hold no
ibias.

**Shown by:** the taps bench, lock_band (band 1 at tt without mismatch).
