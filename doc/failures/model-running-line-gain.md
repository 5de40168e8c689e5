# Model bench: the single-edge line curve overstates the running line's gain

**Seen:** model bench at the 150 MHz lock point. The slope of the single-edge curve D(v) was
9.17 ns/V at ff_cold, against 7.78 ns/V for a running line from the lag run (7.10 against
7.60 at ss_hot, 10.07 against 10.18 at tt). In the loop bench's step part the transistor line
moved 7.61 ns/V with vctrl at ss_hot and 10.62 ns/V at tt.

**Cause:** in a running line the bias lines carry the stages' switching load, which moves the
line's gain differently from one edge after an operating point. The model read its tracking step
from the single-edge slope, so at ff_cold it walked a period step about 18 % faster than a running
line can.

**Fix:** the model scales vctrl about the 150 MHz lock point by the measured ratio of the running
line's gain to the single-edge slope (`line.running_gain`, `line.running_pivot_v`), so D at the
lock point is unchanged and its slope there is the running line's. The ratio is measured at that
one lock point and applied to every band.

**Shown by:** model bench, figures kdl_ns_per_v, kdl_single_ns_per_v and kdl_running_ns_per_v;
loop bench, step part (vctrl and D - T a cycle in its step run).
