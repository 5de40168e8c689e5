# Small kicks read the two lines' drift as sensitivity

**Seen:** In the noise bench at tt, with 0.1 and 0.3 fC kicks on the receiver's nodes, their sensitivity stayed at 0.3 to 1 ps/fC for 600 ps after the node's edge, where no charge can still act.

**Cause:** The kicked line and the reference line carry the same number of tap inputs, but the reference line's are the two combiners' inputs, whose outputs are loaded differently from a tload's. Their offset is taken from the last quiet cycle, and it drifts by about 0.1 ps over the run while the bias lines settle. A kick that moves the edge by less than a picosecond reads that drift as its own.

**Fix:** The receiver's and the line's nodes take 0.3 to 1 fC, so the drift is a few percent of each kick's shift. The output path's kicks stay small, because its two copies sit on the same taps and have no drift.

**Shown by:** The noise bench's lines for rx_n1, rx_out, stage_mid and stage_tap, at every corner.
