# model bench: one stepped line read a third of the line gain

**Seen:** model bench, lag run at tt (150 MHz, band 1, vctrl 0.57 V): a single line whose vctrl
stepped by 5 mV after 2.5 reference cycles gave a line gain of 3.3 ns/V and a 22 ns lag, where
one-edge runs of the same line gave 8.8 ns/V.

**Cause:** after the operating point the bias lines settle to the switching load of the running
reference, which lengthens D by about 50 ps over the first six cycles with a time constant close
to the lag's own. The step's response and that settling overlapped with opposite signs.

**Fix:** two copies of the line on one reference, one of them stepped; the step response is the
difference of their delays, which removes the settling (8.4 ns/V, a lag fitted from the
difference alone).

**Shown by:** model bench, kdl_running_ns_per_v against kdl_ns_per_v at every corner.
