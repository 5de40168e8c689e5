# model bench: the lag fit splits its two time constants differently from run to run

**Seen:** model bench, lag run at tt (150 MHz, band 1): with the lock vctrl at 0.5235 V the fit
gave 26.6 ns and 1.3 ns and a running line's gain of 10.18 ns/V, with the lock vctrl at
0.5243 V (the line on four vctrl points) it gave 17.3 ns and 5.0 ns and 10.50 ns/V.

**Cause:** the run ends 12 reference cycles after the step, about three of the longer time
constants. Over that span two poles and the final value trade against each other in the fit, so
a response that moves by a picosecond can move the split between the poles by several
nanoseconds and the final value by a few percent.

**Fix:** open. A longer run after the step would pin the final value, at about 0.06 CPU-minutes
a cycle. The model's figures moved little (tt: bandwidth 3.27 to 4.86 % and 3.29 to 5.01 %,
step count 119 and 116, lock cycles 142 both times).

**Shown by:** model bench, bias_lag_ns, bias_lag2_ns and kdl_running_ns_per_v at tt.
